`timescale 1ns / 1ps

module seq_directed_tb;

  localparam real HALF = 125.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic [1:0] h = 2'd0;
  logic [3:0] vs = 4'b0000;
  logic       vt0 = 1'b0;
  logic       vt1 = 1'b0;

  logic       smp, smpd, rst, ckp, ckn, r1en;
  logic [3:0] ck, valid;
  logic [1:0] code0, code1, code2, code3;
  logic       abs_reject, rel_reject, rel_valid, done;

  ermine_seq dut (.*);

  always #(HALF) clk = ~clk;

  int passed = 0;
  int failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  // MASTER MODEL
  // Each column master sets 20 ns into a ckn pulse and clears on rst, as
  // the colmem exclusion latch does.
  logic [15:0] pattern;         // new masters per rank, four bits each
  int          ckn_count;

  always @(posedge rst) begin
    #5 vs = 4'b0000;
    ckn_count = 0;
  end

  always @(posedge ckn) begin
    #20 vs = vs | pattern[4*ckn_count +: 4];
    ckn_count++;
  end

  // EDGE ALIGNMENT AND RISING-EDGE COUNTS
  logic [8:0] phases;
  bit         armed = 0;
  int         rises [9];

  assign phases = {rst, smp, smpd, ckp, ckn, ck};

  always @(phases)
    if (armed) check($time % 125 == 0, $sformatf("phase change off a clock edge (%b)", phases));

  for (genvar i = 0; i < 9; i++) begin : g_rise
    always @(posedge phases[i]) rises[i]++;
  end

  // UNKNOWN OUTPUTS
  function automatic bit any_unknown();
    // XOR reduction gives x when any bit is x or z
    return (^{smp, smpd, rst, ckp, ckn, ck, r1en, code0, code1, code2, code3,
              valid, abs_reject, rel_reject, rel_valid, done}) === 1'bx;
  endfunction

  always @(clk) begin
    #60;
    if (armed) check(!any_unknown(), "unknown output");
  end

  task automatic wait_until(input realtime t);
    if (t > $realtime) #(t - $realtime);
    else check(0, "testbench schedule late");
  endtask

  initial begin
    #100us;
    check(0, "watchdog");
    $display("%0d passed, %0d failed", passed, failed);
    $fatal(1);
  end

  // EXPECTED PHASES
  // Order {rst, smp, smpd, ckp, ckn, ck[3:0]}, half-cycle j of the frame.
  function automatic logic [8:0] expected_phases(input int j, input int ranks);
    int cycle = j / 2;
    bit high = (j % 2) == 0;
    int k = (cycle - 2) / 2;
    if (cycle == 0) return high ? 9'b111_00_0000 : 9'b011_00_0000;
    if (cycle == 1) return high ? 9'b001_00_0000 : 9'b000_00_0000;
    if (!high || k >= ranks) return 9'b0;
    if (cycle % 2 == 0) return {5'b000_10, 4'(1 << k)};
    return 9'b000_01_0000;
  endfunction

  // REFERENCE RESULTS
  logic [1:0] ref_code [4] = '{2'd0, 2'd0, 2'd0, 2'd0};
  logic       ref_rel_reject = 1'b0;
  realtime    last_done = 0;

  task automatic run_frame(input int ranks, input logic [15:0] masters,
                           input logic abs_in, input logic rel_in, input bit hold,
                           input bit chained);
    realtime t0;
    int cycles;
    logic [3:0] prior, fresh, ref_valid;
    bit ref_r1en;

    pattern = masters;
    h = 2'(ranks - 1);
    cycles = (ranks == 2) ? 7 : 2 + 2 * ranks;
    if (!start) begin
      @(negedge clk);
      start = 1'b1;
    end
    @(posedge smp);
    t0 = $time;
    for (int i = 0; i < 9; i++) rises[i] = 0;
    if (chained) begin
      check(t0 == last_done + 2 * HALF, "chained frame starts one cycle after done");
    end
    #1 check(!done, "done low at frame start");
    check(valid == 4'b0000 && !rel_valid && !r1en, "valid, rel_valid and r1en cleared at frame start");

    fork
      begin
        // h changes after start must be ignored
        @(negedge clk);
        h = ~h;
      end
      begin
        for (int j = 0; j < 2 * cycles; j++) begin
          wait_until(t0 + HALF * j + 60);
          check(phases == expected_phases(j, ranks),
                $sformatf("h=%0d half %0d phases %b expected %b", ranks, j, phases,
                          expected_phases(j, ranks)));
          check(!done, "done low inside the frame");
        end
      end
      begin
        // vt0 is right only near the end of rank 0
        vt0 = !abs_in;
        wait_until(t0 + 1000 - 30);
        vt0 = abs_in;
        #60 vt0 = !abs_in;
      end
      begin
        // vt1 is right only one cycle after the end of rank 1
        vt1 = !rel_in;
        if (ranks >= 2) begin
          wait_until(t0 + 1750 - 30);
          vt1 = rel_in;
          #60 vt1 = !rel_in;
        end
      end
      if (ranks >= 2) begin
        wait_until(t0 + 1500 - 60);
        check(!r1en, "r1en low before the end of rank 1");
      end
      if (!hold) begin
        @(negedge clk);
        @(negedge clk);
        start = 1'b0;
      end
    join

    // frame end
    wait_until(t0 + 250 * cycles + 60);
    last_done = t0 + 250 * cycles;
    check(done, $sformatf("h=%0d done after %0d cycles", ranks, cycles));
    check(phases == 9'b0, "phases low after the frame");

    prior = 4'b0000;
    ref_valid = 4'b0000;
    for (int k = 0; k < ranks; k++) begin
      fresh = masters[4*k +: 4] & ~prior;
      prior = prior | masters[4*k +: 4];
      ref_valid[k] = $countones(fresh) == 1;
      ref_code[k] = fresh[0] ? 2'd0 : fresh[1] ? 2'd1 : fresh[2] ? 2'd2 : fresh[3] ? 2'd3 : 2'd0;
    end
    ref_r1en = ranks >= 2 && ref_valid[1];
    if (ranks >= 2) ref_rel_reject = rel_in;

    check(valid == ref_valid, $sformatf("h=%0d valid %b expected %b", ranks, valid, ref_valid));
    check({code3, code2, code1, code0} == {ref_code[3], ref_code[2], ref_code[1], ref_code[0]},
          $sformatf("h=%0d codes %0d %0d %0d %0d expected %0d %0d %0d %0d", ranks,
                    code0, code1, code2, code3, ref_code[0], ref_code[1], ref_code[2], ref_code[3]));
    check(abs_reject == abs_in, "abs_reject sampled at the end of rank 0");
    check(rel_valid == (ranks >= 2), "rel_valid only for h >= 2");
    check(rel_reject == ref_rel_reject, "rel_reject sampled one cycle after rank 1");
    check(r1en == ref_r1en, $sformatf("h=%0d r1en %b expected %b", ranks, r1en, ref_r1en));
    check(rises[8] == 1 && rises[7] == 1 && rises[6] == 1, "one rst, smp and smpd pulse");
    check(rises[5] == ranks && rises[4] == ranks, "one ckp and one ckn pulse per rank");
    for (int k = 0; k < 4; k++)
      check(rises[k] == (k < ranks), $sformatf("ck[%0d] pulse count %0d", k, rises[k]));
  endtask

  initial begin
    $timeformat(-9, 0, "", 0);

    // reset holds every output known
    #1 rst_n = 1'b0;
    #1 check(!any_unknown(), "outputs known while rst_n is low");
    check(phases == 9'b0 && !done, "outputs low in reset");
    #400 rst_n = 1'b1;
    armed = 1;

    // start before the synchronizer releases must wait
    @(negedge clk);
    check(!smp, "idle after reset");

    // one winner per rank
    run_frame(4, 16'h2_8_1_4, 1'b1, 1'b0, 0, 0);

    // dark rank 1, two masters at rank 2
    run_frame(4, 16'h4_9_0_2, 1'b0, 1'b1, 0, 0);

    // stale code3 kept
    run_frame(3, 16'h0_1_2_8, 1'b1, 1'b0, 0, 0);

    // frame grows by one cycle, dark rank 1 in the next frame
    run_frame(2, 16'h0_0_4_1, 1'b0, 1'b1, 0, 0);
    run_frame(2, 16'h0_0_0_8, 1'b1, 1'b0, 0, 0);

    // no relative flag with one rank
    run_frame(1, 16'h0_0_0_2, 1'b1, 1'b0, 0, 0);

    // start held high repeats frames
    run_frame(4, 16'h8_4_2_1, 1'b0, 1'b0, 1, 0);
    run_frame(2, 16'h0_0_1_2, 1'b1, 1'b1, 1, 1);
    run_frame(1, 16'h0_0_0_4, 1'b0, 1'b1, 1, 1);
    run_frame(3, 16'h0_4_2_8, 1'b1, 1'b1, 1, 1);
    @(negedge clk);
    start = 1'b0;
    #1000;
    check(done && phases == 9'b0, "idle after start falls");

    // reset inside a frame
    @(negedge clk);
    start = 1'b1;
    @(posedge ckp);
    #10 rst_n = 1'b0;
    armed = 0;
    #1 check(!any_unknown() && phases == 9'b0 && valid == 4'b0 && !done, "reset inside a frame");
    start = 1'b0;
    #500 rst_n = 1'b1;
    armed = 1;
    run_frame(4, 16'h2_1_8_4, 1'b1, 1'b1, 0, 0);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1);
    $finish;
  end

endmodule
