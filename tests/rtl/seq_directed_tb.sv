// Directed self-checking test of ermine_seq against a behavioural column model.
`timescale 1ns / 1ps

module seq_directed_tb;

  localparam int HALF = 125;
  localparam int CYCLE = 2 * HALF;
  localparam real FLOOR_UA = 1.0;
  localparam real TIE_UA = 0.02;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [1:0] h = 2'd0;
  logic [3:0] dhi = 4'b0000;
  logic [3:0] dlo = 4'b0000;
  logic       vt0 = 1'b0;
  logic       vt1 = 1'b0;

  logic       smp, smpd, ckp, ckn, r1en;
  logic [3:0] ck, ex, valid;
  logic [1:0] code0, code1, code2, code3;
  logic       abs_reject, rel_reject, rel_valid, done;

  ermine_seq dut (.*);

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 30) $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // CLOCK
  bit clock_on = 0;

  initial forever begin
    #(HALF);
    if (clock_on) clk = ~clk;
  end

  // OUTPUT GROUPS
  logic [7:0] phases;
  logic [1:0] codes [4];

  assign phases = {smp, smpd, ckp, ckn, ck};
  assign codes = '{code0, code1, code2, code3};

  function automatic bit any_unknown();
    // the XOR of all bits is x when any bit is x or z
    return (^{smp, smpd, ckp, ckn, ck, ex, r1en, code0, code1, code2, code3,
              valid, abs_reject, rel_reject, rel_valid, done}) === 1'bx;
  endfunction

  // EDGES, OVERLAP AND UNKNOWNS
  bit armed = 0;
  int rises [8];

  always @(phases or ex)
    if (armed) check($time % HALF == 0, $sformatf("phase or ex change off a clock edge (%b %b)", phases, ex));

  // Overlap is judged 1 ns after a change, once every flop of the edge has settled.
  always @(phases) begin
    #1;
    if (armed) begin
      check(!(ckp && ckn), "ckp overlaps ckn");
      check(!(smpd && (ckp || ckn)), "smpd overlaps a rank phase");
      check(!(ckp && ck == 4'b0000) && !(ckn && ck != 4'b0000) && $countones(ck) <= 1, "ck out of step with ckp or ckn");
    end
  end

  for (genvar i = 0; i < 8; i++) begin : g_rise
    always @(posedge phases[i]) rises[i]++;
  end

  always @(clk) begin
    #(HALF / 2);
    if (armed) check(!any_unknown(), $sformatf("unknown output %b %b %b %b %b%b%b%b %b%b%b%b%b", phases, ex, valid, r1en, code0, code1, code2, code3, abs_reject, rel_reject, rel_valid, done, 1'b0));
  end

  // COLUMN MODEL
  // In current mode the free lit columns within TIE_UA of the largest share
  // the WTA tail equally; a share above 0.40 raises dhi and above 0.15 dlo,
  // and dark columns lose to the floor cell. In script mode each rank gets a
  // fixed pair whatever the exclusions. The outputs are noise except from the
  // fall of ckp to just after the rise of ckn.
  bit          script_mode;
  real         current_ua [4];
  logic [7:0]  script [4];
  bit          settled = 0;
  int          model_rank = 0;

  function automatic logic [7:0] decisions(input logic [3:0] excluded, input int k);
    real top = 0.0;
    int tied = 0;
    logic [3:0] near = 4'b0000;
    if (script_mode) return script[k];
    for (int i = 0; i < 4; i++)
      if (!excluded[i] && current_ua[i] > top) top = current_ua[i];
    if (top <= FLOOR_UA) return 8'h00;
    for (int i = 0; i < 4; i++)
      if (!excluded[i] && current_ua[i] >= top - TIE_UA) near[i] = 1'b1;
    tied = $countones(near);
    return {(1.0 / tied > 0.40) ? near : 4'b0000, (1.0 / tied > 0.15) ? near : 4'b0000};
  endfunction

  always @(posedge smp) model_rank = 0;

  always @(posedge ckp) begin
    #2 settled = 0;
  end

  always @(negedge ckp) begin
    #1 settled = 1;
    {dhi, dlo} = decisions(ex, model_rank);
    model_rank++;
  end

  always @(posedge ckn) begin
    #2 settled = 0;
  end

  initial forever begin
    #7;
    if (!settled) {dhi, dlo} = 8'($urandom);
  end

  // EXPECTED PHASES
  // Half-cycle j counts from the rise of r0.
  function automatic int frame_cycles(input int ranks);
    return (ranks == 2) ? 9 : (ranks == 1) ? 6 : 3 + 2 * ranks;
  endfunction

  function automatic logic [7:0] expected_phases(input int j, input int ranks);
    int  c = j / 2;
    bit  high = (j % 2) == 0;
    logic [7:0] p = 8'h00;
    p[7] = c <= 1;
    p[6] = c <= 1 || (c == 2 && high);
    if (c >= 3 && c % 2 == 1 && (c - 3) / 2 < ranks) begin
      p[3:0] = 4'(1 << ((c - 3) / 2));
      p[5] = high;
    end
    if (high && c >= 4 && c % 2 == 0 && (c - 4) / 2 < ranks) p[4] = 1'b1;
    return p;
  endfunction

  task automatic wait_until(input longint t);
    if (t >= $time) #(t - $time);
    else check(0, "test schedule late");
  endtask

  // FRAME
  int           frames = 0;
  logic [1:0]   ref_code [4] = '{2'd0, 2'd0, 2'd0, 2'd0};
  logic         ref_rel_reject = 1'b0;
  int           last_done = 0;

  task automatic run_frame(input int ranks, input logic abs_in, input logic rel_in,
                           input bit hold, input bit chained);
    int t0;
    logic [3:0] excluded = 4'b0000;
    logic [3:0] pick [4];
    logic [3:0] ref_valid = 4'b0000;
    logic [7:0] d;
    logic [3:0] free_high, free_low, candidates, ref_ex;
    int cycles = frame_cycles(ranks);

    for (int k = 0; k < 4; k++) begin
      pick[k] = 4'b0000;
      if (k < ranks) begin
        d = decisions(excluded, k);
        free_high = d[7:4] & ~excluded;
        free_low = d[3:0] & ~excluded;
        candidates = (free_high != 4'b0000) ? free_high : free_low;
        pick[k] = candidates & -candidates;
        excluded |= pick[k];
        ref_valid[k] = pick[k] != 4'b0000;
        if (ref_valid[k]) ref_code[k] = pick[k][1] ? 2'd1 : pick[k][2] ? 2'd2 : pick[k][3] ? 2'd3 : 2'd0;
      end
    end
    if (ranks >= 2) ref_rel_reject = rel_in;

    h = 2'(ranks - 1);
    if (!start) begin
      @(negedge clk);
      start = 1'b1;
    end
    @(posedge smp);
    t0 = $time;
    frames++;
    for (int i = 0; i < 8; i++) rises[i] = 0;
    if (chained) check(t0 == last_done + CYCLE, "a held start begins the next frame one cycle after done");
    #1 check(!done && valid == 4'b0000 && !rel_valid && !r1en && ex == 4'b0000,
             "done, valid, rel_valid, r1en and ex cleared at r0");

    fork
      begin
        @(negedge clk);
        h = ~h;
      end
      begin
        for (int j = 0; j < 2 * cycles; j++) begin
          wait_until(t0 + HALF * j + HALF / 2);
          check(phases == expected_phases(j, ranks),
                $sformatf("h=%0d half-cycle %0d phases %b expected %b", ranks, j, phases,
                          expected_phases(j, ranks)));
          ref_ex = 4'b0000;
          for (int k = 0; k < ranks; k++)
            if (j >= 2 * (4 + 2 * k) + 1) ref_ex |= pick[k];
          check(ex == ref_ex, $sformatf("h=%0d half-cycle %0d ex %b expected %b", ranks, j, ex, ref_ex));
          check(!done, "done low inside the frame");
        end
      end
      begin
        vt0 = !abs_in;
        wait_until(t0 + 6 * CYCLE - 30);
        vt0 = abs_in;
        #60 vt0 = !abs_in;
      end
      begin
        vt1 = !rel_in;
        if (ranks >= 2) begin
          wait_until(t0 + 7 * CYCLE - 20);
          check(!r1en, "r1en low before the end of rank 1");
          #40 check(r1en == ref_valid[1], "r1en follows the rank-1 capture at the end of rank 1");
          wait_until(t0 + 9 * CYCLE - 30);
          vt1 = rel_in;
          #60 vt1 = !rel_in;
        end
      end
      if (!hold) begin
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;
      end
    join

    wait_until(t0 + CYCLE * cycles + 40);
    last_done = t0 + CYCLE * cycles;
    check(done, $sformatf("h=%0d done after %0d cycles", ranks, cycles));
    check(phases == 8'h00, "phases low after the frame");
    check(valid == ref_valid, $sformatf("h=%0d valid %b expected %b", ranks, valid, ref_valid));
    for (int k = 0; k < 4; k++)
      check(codes[k] == ref_code[k], $sformatf("h=%0d code%0d %0d expected %0d", ranks, k,
                                               codes[k], ref_code[k]));
    check(ex == excluded, $sformatf("ex %b held after the frame, expected %b", ex, excluded));
    check(abs_reject == abs_in, "abs_reject taken one cycle after the end of rank 0");
    check(rel_valid == (ranks >= 2), "rel_valid only for h of 2 or more");
    check(rel_reject == ref_rel_reject, "rel_reject taken two cycles after the end of rank 1");
    check(r1en == (ranks >= 2 && ref_valid[1]), "r1en kept to the frame end");
    check(rises[7] == 1 && rises[6] == 1, "one smp and one smpd pulse");
    check(rises[5] == ranks && rises[4] == ranks, "one ckp and one ckn pulse a rank");
    for (int k = 0; k < 4; k++)
      check(rises[k] == (k < ranks), $sformatf("ck[%0d] pulse count %0d", k, rises[k]));
  endtask

  task automatic currents(input real i0, input real i1, input real i2, input real i3);
    script_mode = 0;
    current_ua = '{i0, i1, i2, i3};
  endtask

  task automatic scripted(input logic [7:0] s0, input logic [7:0] s1, input logic [7:0] s2,
                          input logic [7:0] s3);
    script_mode = 1;
    script = '{s0, s1, s2, s3};
  endtask

  initial begin
    #5ms;
    check(0, $sformatf("watchdog after %0d frames", frames));
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    int seed;

    // RESET WITH UNKNOWN INPUTS
    {dhi, dlo, vt0, vt1, start, h} = 'x;
    rst_n = 1'b0;
    #1 check(!any_unknown(), "outputs known as soon as rst_n falls");
    check(phases == 8'h00 && ex == 4'b0000 && valid == 4'b0000 && !done && !r1en,
          "outputs low in reset");
    clock_on = 1;
    #600 check(!any_unknown() && phases == 8'h00, "outputs known and idle with a running clock");
    {vt0, vt1, start, h} = '0;
    #17 rst_n = 1'b1;
    armed = 1;
    @(negedge clk);
    check(!smp && !done, "idle after reset");

    // RANK ORDER
    currents(10.5, 9.0, 10.0, 9.5);
    run_frame(4, 1'b1, 1'b0, 0, 0);
    currents(9.0, 10.5, 9.5, 10.0);
    run_frame(4, 1'b0, 1'b1, 0, 0);

    // TIES
    currents(20.0, 20.0, 20.0, 20.0);
    run_frame(4, 1'b0, 1'b0, 0, 0);
    currents(9.0, 10.01, 10.0, 8.0);
    run_frame(4, 1'b1, 1'b1, 0, 0);
    currents(10.0, 20.0, 20.0, 20.0);
    run_frame(4, 1'b0, 1'b1, 0, 0);

    // DARK RANKS
    currents(0.0, 0.0, 2.5, 0.0);
    run_frame(2, 1'b0, 1'b0, 0, 0);
    currents(0.0, 0.0, 0.0, 0.0);
    run_frame(4, 1'b1, 1'b1, 0, 0);
    currents(0.5, 14.0, 0.0, 6.0);
    run_frame(4, 1'b0, 1'b1, 0, 0);

    // SHORT FRAMES KEEP STALE CODES
    currents(2.0, 20.0, 8.0, 14.0);
    run_frame(4, 1'b1, 1'b0, 0, 0);
    currents(14.0, 8.0, 20.0, 2.0);
    run_frame(1, 1'b0, 1'b1, 0, 0);
    run_frame(2, 1'b1, 1'b1, 0, 0);
    run_frame(3, 1'b0, 1'b0, 0, 0);

    // CHOICE RULES
    // 40% before 15%, an excluded column never chosen, lowest number first
    scripted(8'b0100_1011, 8'b0100_1000, 8'b1110_1111, 8'b1111_1111);
    run_frame(4, 1'b1, 1'b0, 0, 0);
    scripted(8'b0000_0110, 8'b0010_0010, 8'b1000_0001, 8'b0000_0000);
    run_frame(4, 1'b0, 1'b1, 0, 0);
    scripted(8'b0000_0000, 8'b0000_0000, 8'b0000_0000, 8'b0000_0000);
    run_frame(4, 1'b1, 1'b1, 0, 0);
    scripted(8'b1001_0000, 8'b0000_1111, 8'b1011_0000, 8'b0000_0000);
    run_frame(2, 1'b0, 1'b0, 0, 0);

    // HELD START
    scripted(8'b1000_0000, 8'b0100_0000, 8'b0010_0000, 8'b0001_0000);
    run_frame(4, 1'b0, 1'b0, 1, 0);
    currents(3.0, 0.0, 12.0, 12.5);
    run_frame(2, 1'b1, 1'b1, 1, 1);
    run_frame(1, 1'b0, 1'b1, 1, 1);
    run_frame(3, 1'b1, 1'b1, 1, 1);
    @(negedge clk);
    start = 1'b0;
    #1000 check(done && phases == 8'h00, "idle once start falls");

    // RANDOM FRAMES
    seed = 7;
    seed = $urandom(seed);
    repeat (200) begin
      if ($urandom_range(1, 0)) begin
        scripted(8'($urandom), 8'($urandom), 8'($urandom), 8'($urandom));
      end else begin
        current_ua = '{0.0, 0.0, 0.0, 0.0};
        foreach (current_ua[i])
          if ($urandom_range(3, 0) != 0) current_ua[i] = 0.01 * $urandom_range(2000, 0);
        script_mode = 0;
      end
      run_frame($urandom_range(4, 1), 1'($urandom), 1'($urandom), 0, 0);
    end

    // RESET INSIDE A FRAME
    currents(10.5, 9.0, 10.0, 9.5);
    @(negedge clk);
    start = 1'b1;
    @(posedge ckn);
    @(posedge ckp);
    #10 rst_n = 1'b0;
    armed = 0;
    #1 check(!any_unknown() && phases == 8'h00 && ex == 4'b0000 && valid == 4'b0000 && !done,
             "reset inside a frame clears everything");
    start = 1'b0;
    #500 rst_n = 1'b1;
    armed = 1;
    run_frame(4, 1'b1, 1'b1, 0, 0);

    $display("%0d frames", frames);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

endmodule
