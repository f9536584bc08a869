// Phase sequencer, winner choice and exclusion state of one Ermine-Rank channel.
`timescale 1ns / 1ps

module ermine_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [1:0] h,
    input  logic [3:0] dhi,
    input  logic [3:0] dlo,
    input  logic       vt0,
    input  logic       vt1,
    output logic       smp,
    output logic       smpd,
    output logic       ckp,
    output logic       ckn,
    output logic [3:0] ck,
    output logic [3:0] ex,
    output logic       r1en,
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

  // RESET RELEASE
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // FRAME COUNTER
  // Cycles 0 to 2 hold r0 to r5, and rank k takes cycles 3 + 2k (h0, h1) and
  // 4 + 2k (h2, h3). The sample spans r0 to r3, since a 2 uA column taken
  // after a 20 uA frame does not settle in 250 ns at fast_hot. The held copies
  // reach the rejection pair only once rank 0 holds, and the absolute compare
  // needs about 350 ns at slow_cold to settle from there, so vt0 is taken one
  // cycle after the end of rank 0; with h = 1 one spare cycle follows rank 0.
  // vt1 is taken two cycles after r1en, because the relative compare needs
  // about 450 ns at slow_cold once the rank-1 copy joins it; with h = 2 two
  // spare cycles follow rank 1.
  logic       busy;
  logic [3:0] cycle;
  logic [1:0] ranks;
  logic [3:0] last_cycle;
  logic       accept;
  logic       frame_end;
  logic       next_busy;
  logic [3:0] next_cycle;
  logic [1:0] next_ranks;

  assign last_cycle = (ranks == 2'd1) ? 4'd8 : (ranks == 2'd0) ? 4'd5 : {1'b0, ranks, 1'b0} + 4'd4;
  assign accept     = !busy && start;
  assign frame_end  = busy && cycle == last_cycle;

  always_comb begin
    next_busy  = busy;
    next_cycle = cycle;
    next_ranks = ranks;
    if (accept) begin
      next_busy  = 1'b1;
      next_cycle = 4'd0;
      next_ranks = h;
    end else if (frame_end) begin
      next_busy  = 1'b0;
      next_cycle = 4'd0;
    end else if (busy) begin
      next_cycle = cycle + 4'd1;
    end
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      busy  <= 1'b0;
      cycle <= 4'd0;
      ranks <= 2'd0;
    end else begin
      busy  <= next_busy;
      cycle <= next_cycle;
      ranks <= next_ranks;
    end

  // RANK OF EACH CYCLE
  // step counts the cycles of the ranks; its low bit marks h2 and h3.
  logic [3:0] step;
  logic [3:0] next_step;
  logic [2:0] rank;
  logic       rank_cycle;
  logic [2:0] next_rank;
  logic       next_rank_cycle;

  assign step            = cycle - 4'd3;
  assign next_step       = next_cycle - 4'd3;
  assign rank            = 3'(step >> 1);
  assign rank_cycle      = busy && cycle >= 4'd3 && rank <= {1'b0, ranks};
  assign next_rank       = 3'(next_step >> 1);
  assign next_rank_cycle = next_busy && next_cycle >= 4'd3 && next_rank <= {1'b0, next_ranks};

  // PHASES
  // Each phase is a rising-edge flop that opens it and a falling-edge flop
  // that closes it; only one of the two changes at any edge, so no output
  // glitches. ck[k] is held by its rising-edge flop alone for the whole of
  // h0 and h1, so the output mirror tracks for 250 ns and holds as ckn rises,
  // still 125 ns before ex can change.
  logic       smpd_open;
  logic       ckp_open;
  logic       ckn_open;
  logic [3:0] ck_open;
  logic       smpd_shut;
  logic       ckp_shut;
  logic       ckn_shut;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      smp       <= 1'b0;
      smpd_open <= 1'b0;
      ckp_open  <= 1'b0;
      ckn_open  <= 1'b0;
      ck_open   <= 4'b0000;
    end else begin
      smp       <= next_busy && next_cycle <= 4'd1;
      smpd_open <= next_busy && next_cycle <= 4'd2;
      ckp_open  <= next_rank_cycle && !next_step[0];
      ckn_open  <= next_rank_cycle && next_step[0];
      for (int k = 0; k < 4; k++)
        ck_open[k] <= next_rank_cycle && !next_step[0] && next_rank == 3'(k);
    end

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      smpd_shut <= 1'b0;
      ckp_shut  <= 1'b0;
      ckn_shut  <= 1'b0;
    end else begin
      smpd_shut <= smpd_open && cycle == 4'd2;
      ckp_shut  <= ckp_open;
      ckn_shut  <= ckn_open;
    end

  assign smpd = smpd_open & ~smpd_shut;
  assign ckp  = ckp_open & ~ckp_shut;
  assign ckn  = ckn_open & ~ckn_shut;
  assign ck   = ck_open;

  // WINNER CHOICE
  // dhi and dlo are taken at the edge that raises ckn; any free column above
  // the high threshold beats every column that passes only the low one.
  logic [3:0] excluded;
  logic [3:0] high_free;
  logic [3:0] low_free;
  logic [3:0] candidates;
  logic [3:0] pick;
  logic [1:0] pick_code;
  logic       decision;
  logic       decide_edge;
  logic [3:0] chosen;

  assign high_free = dhi & ~excluded;
  assign low_free  = dlo & ~excluded;

  assign candidates = (high_free != 4'b0000) ? high_free : low_free;
  assign pick       = candidates & ~(candidates - 4'd1);
  assign pick_code  = {pick[3] | pick[2], pick[3] | pick[1]};

  assign decision    = pick != 4'b0000;
  assign decide_edge = rank_cycle && !step[0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      chosen <= 4'b0000;
      code0  <= 2'd0;
      code1  <= 2'd0;
      code2  <= 2'd0;
      code3  <= 2'd0;
      valid  <= 4'b0000;
    end else begin
      chosen <= decide_edge ? pick : 4'b0000;
      if (accept) valid <= 4'b0000;
      if (decide_edge) begin
        valid[rank[1:0]] <= decision;
        if (decision)
          case (rank[1:0])
            2'd0: code0 <= pick_code;
            2'd1: code1 <= pick_code;
            2'd2: code2 <= pick_code;
            2'd3: code3 <= pick_code;
          endcase
      end
    end

  // EXCLUSIONS
  // The chosen column is excluded at the fall of ckn. The state clears at the
  // end of r0, and smp masks it from the rise of r0 so the columns are
  // released as sampling starts.
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n)      excluded <= 4'b0000;
    else if (smp)      excluded <= 4'b0000;
    else if (ckn_open) excluded <= excluded | chosen;

  assign ex = excluded & ~{4{smp}};

  // FLAGS AND FRAME END
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      r1en       <= 1'b0;
      abs_reject <= 1'b0;
      rel_reject <= 1'b0;
      rel_valid  <= 1'b0;
      done       <= 1'b0;
    end else begin
      if (accept) begin
        r1en      <= 1'b0;
        rel_valid <= 1'b0;
        done      <= 1'b0;
      end
      if (busy && cycle == 4'd5) abs_reject <= vt0;
      if (busy && cycle == 4'd6) r1en <= valid[1];
      if (busy && cycle == 4'd8 && ranks != 2'd0) begin
        rel_reject <= vt1;
        rel_valid  <= 1'b1;
      end
      if (frame_end) done <= 1'b1;
    end

endmodule
