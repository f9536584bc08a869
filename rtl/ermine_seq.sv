// Phase sequencer and winner-code capture for the Ermine-Rank channel.
`timescale 1ns / 1ps

module ermine_seq (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic       start,
    input  logic [1:0] h,           // rank count minus one, taken at start
    input  logic [3:0] vs,          // exclusion masters, analog levels
    input  logic       vt0,         // absolute flag from the rejection pair
    input  logic       vt1,         // relative flag from the rejection pair
    output logic       smp,
    output logic       smpd,
    output logic       rst,
    output logic       ckp,
    output logic       ckn,
    output logic [3:0] ck,
    output logic       r1en,        // held rank-1 copy into the relative compare
    output logic [1:0] code0,
    output logic [1:0] code1,
    output logic [1:0] code2,
    output logic [1:0] code3,
    output logic [3:0] valid,
    output logic       abs_reject,
    output logic       rel_reject,
    output logic       rel_valid,
    output logic       done
);

  // RESET SYNCHRONIZER
  // Removal is moved to a posedge so that a negedge always passes between
  // the release and the first accepted start.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // FRAME COUNTER
  // Cycle 0 and 1 are the reset, then two cycles per rank. With h = 2 one
  // spare cycle follows rank 1 so that the relative compare settles.
  logic       busy;
  logic [3:0] step;             // clock cycle within the frame
  logic [1:0] ranks;            // latched h
  logic [3:0] last_step;
  logic       next_busy;
  logic [3:0] next_step;
  logic       accept;

  assign last_step = (ranks == 2'd1) ? 4'd6 : {1'b0, ranks, 1'b1} + 4'd2;
  assign accept    = !busy && start;

  always_comb begin
    next_busy = busy;
    next_step = step;
    if (accept) begin
      next_busy = 1'b1;
      next_step = 4'd0;
    end else if (busy) begin
      if (step == last_step) begin
        next_busy = 1'b0;
        next_step = 4'd0;
      end else begin
        next_step = step + 4'd1;
      end
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy  <= 1'b0;
      step  <= 4'd0;
      ranks <= 2'd0;
    end else begin
      busy <= next_busy;
      step <= next_step;
      if (accept) ranks <= h;
    end

  // PHASE DECODE OF THE NEXT CYCLE
  logic [1:0] next_ranks;
  logic [2:0] next_rank;
  logic       next_in_ranks;

  assign next_ranks    = accept ? h : ranks;
  assign next_rank     = 3'(next_step - 4'd2) >> 1;
  assign next_in_ranks = next_busy && next_step >= 4'd2 && next_rank <= {1'b0, next_ranks};

  // POSEDGE PHASE FLOPS
  logic       rst_rise;
  logic       smpd_rise;
  logic       ckp_rise;
  logic       ckn_rise;
  logic [3:0] ck_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      rst_rise  <= 1'b0;
      smp       <= 1'b0;
      smpd_rise <= 1'b0;
      ckp_rise  <= 1'b0;
      ckn_rise  <= 1'b0;
      ck_rise   <= 4'b0000;
    end else begin
      rst_rise  <= next_busy && next_step == 4'd0;
      smp       <= next_busy && next_step == 4'd0;
      smpd_rise <= next_busy && next_step <= 4'd1;
      ckp_rise  <= next_in_ranks && !next_step[0];
      ckn_rise  <= next_in_ranks && next_step[0];
      for (int k = 0; k < 4; k++)
        ck_rise[k] <= next_in_ranks && !next_step[0] && next_rank == 3'(k);
    end

  // NEGEDGE ENABLES
  // Each enable holds the inverse of its posedge flop, delayed half a cycle,
  // so every output below is an AND of two inputs that never change at the
  // same edge. Reset to zero keeps the outputs low while rst_n falls.
  logic rst_open;
  logic smpd_open;
  logic ckp_open;
  logic ckn_open;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      rst_open  <= 1'b0;
      smpd_open <= 1'b0;
      ckp_open  <= 1'b0;
      ckn_open  <= 1'b0;
    end else begin
      rst_open  <= !rst_rise;
      smpd_open <= !(smpd_rise && busy && step == 4'd1);
      ckp_open  <= !ckp_rise;
      ckn_open  <= !ckn_rise;
    end

  assign rst  = rst_rise & rst_open;
  assign smpd = smpd_rise & smpd_open;
  assign ckp  = ckp_rise & ckp_open;
  assign ckn  = ckn_rise & ckn_open;
  assign ck   = ck_rise & {4{ckp_open}};

  // WINNER CAPTURE
  // vs is sampled only at the posedge that ends r3 or a rank's h3. The
  // masters set during ckn and are frozen from its fall, so the level has
  // been stable for half a cycle at that edge.
  logic [3:0] vs_last;          // masters at the end of the previous rank
  logic [3:0] fresh;
  logic [1:0] fresh_code;
  logic       fresh_single;
  logic [2:0] rank;
  logic       rank_end;

  assign rank     = 3'(step - 4'd3) >> 1;
  assign rank_end = busy && step >= 4'd3 && step[0] && rank <= {1'b0, ranks};
  assign fresh    = vs & ~vs_last;

  always_comb begin
    fresh_code = 2'd0;
    for (int i = 3; i >= 0; i--)
      if (fresh[i]) fresh_code = 2'(i);
  end

  assign fresh_single = fresh != 4'b0000 && (fresh & (fresh - 4'd1)) == 4'b0000;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      vs_last    <= 4'b0000;
      code0      <= 2'd0;
      code1      <= 2'd0;
      code2      <= 2'd0;
      code3      <= 2'd0;
      valid      <= 4'b0000;
      r1en       <= 1'b0;
      abs_reject <= 1'b0;
      rel_reject <= 1'b0;
      rel_valid  <= 1'b0;
      done       <= 1'b0;
    end else begin
      if (accept) begin
        valid     <= 4'b0000;
        r1en      <= 1'b0;
        rel_valid <= 1'b0;
        done      <= 1'b0;
      end

      if (busy && step == 4'd1) vs_last <= vs;

      if (rank_end) begin
        vs_last     <= vs;
        valid[rank] <= fresh_single;
        case (rank[1:0])
          2'd0: code0 <= fresh_code;
          2'd1: code1 <= fresh_code;
          2'd2: code2 <= fresh_code;
          2'd3: code3 <= fresh_code;
        endcase
        if (rank == 3'd0) abs_reject <= vt0;
        if (rank == 3'd1) r1en <= fresh_single;
      end

      // The relative flag is taken one cycle after r1en can change, so the
      // compare has 250 ns to settle with or without the rank-1 copy.
      if (busy && step == 4'd6 && ranks != 2'd0) begin
        rel_reject <= vt1;
        rel_valid  <= 1'b1;
      end

      if (busy && step == last_step) done <= 1'b1;
    end

endmodule
