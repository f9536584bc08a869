// Self-checking bench of ermine_seq driving the real-number channel model.
`timescale 1ns / 1ps

module seq_bench;

  localparam int HALF = 125;
  localparam int CYCLE = 2 * HALF;
  localparam int INPUT_LEAD_NS = 400;
  localparam int START_LEAD_NS = 100;
  localparam int READ_NS = 2800;
  localparam real OUTPUT_TOLERANCE_UA = 0.02;
  localparam real TIE_SHARE = 0.01;  // a column with this share of the tail is inside the band

  localparam int NORMAL = 0;
  localparam int SCRIPT = 1;
  localparam int TIE = 2;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start;
  logic [1:0] h;
  real        i_ua [4] = '{0.0, 0.0, 0.0, 0.0};
  real        it0_ua = 0.0;
  real        it1_ua = 0.0;

  logic       smp, smpd, ckp, ckn, r1en, vt0, vt1;
  logic [3:0] ck, ex, valid;
  logic [3:0] dhi_model, dlo_model, dhi, dlo;
  logic [1:0] code0, code1, code2, code3;
  logic       abs_reject, rel_reject, rel_valid, done;
  real        iout0_ua, iout1_ua, iout2_ua, iout3_ua;

  ermine_seq sequencer (.*);

  ermine_channel channel (
      .i0_ua(i_ua[0]), .i1_ua(i_ua[1]), .i2_ua(i_ua[2]), .i3_ua(i_ua[3]),
      .it0_ua, .it1_ua, .smp, .smpd, .ck, .ex, .r1en, .dhi(dhi_model), .dlo(dlo_model),
      .vt0, .vt1, .iout0_ua, .iout1_ua, .iout2_ua, .iout3_ua
  );

  // CHECKS
  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic logic [28:0] outputs();
    return {smp, smpd, ckp, ckn, ck, ex, r1en, code0, code1, code2, code3, valid,
            abs_reject, rel_reject, rel_valid, done};
  endfunction

  function automatic int unknown_bits();
    logic [28:0] bits = outputs();
    int count = 0;
    for (int i = 0; i < 29; i++)
      if ($isunknown(bits[i])) count++;
    return count;
  endfunction

  task automatic check_known(input string when);
    int count = unknown_bits();
    unknown_outputs += count;
    checks++;
    if (count != 0) $display("UNKNOWN at %0t ns: %0d output bits X or Z %s: %b", $time, count, when, outputs());
  endtask

  function automatic bit idle();
    return {smp, smpd, ckp, ckn, ck, ex, valid, done, r1en, rel_valid} === 17'b0;
  endfunction

  // CLOCK
  initial forever begin
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(HALF);
  end

  // DECISION OVERRIDE
  // Rank k of a scripted or tied frame takes the dhi and dlo of the columns in
  // its mask from the script in place of the model, from the fall of ckn in
  // rank k - 1 to the fall of ckn in rank k.
  bit         overriding = 0;
  int         live_rank = 0;
  logic [15:0] override_mask = '0;
  logic [15:0] override_hi = '0;
  logic [15:0] override_lo = '0;
  logic [3:0] mask;

  always @(posedge smp) live_rank = 0;
  always @(negedge ckn) live_rank++;

  always @* begin
    mask = (overriding && live_rank < 4) ? override_mask[4 * live_rank +: 4] : 4'b0000;
    dhi = (dhi_model & ~mask) | (override_hi[4 * live_rank +: 4] & mask);
    dlo = (dlo_model & ~mask) | (override_lo[4 * live_rank +: 4] & mask);
  end

  // RANDOM NUMBERS
  int seed = 2718;

  function automatic int random_int(input int low, input int high);
    return low + int'($unsigned($random(seed)) % (high - low + 1));
  endfunction

  function automatic real random_real(input real low, input real high);
    return low + (high - low) * ($unsigned($random(seed)) % 100000) / 100000.0;
  endfunction

  // REFERENCE
  // Computed here from the currents and the model's parameters: the columns'
  // shares of the tail, the choice of each rank, its exclusions and outputs.
  real        frame_ua [4];
  logic [3:0] script_hi [4];
  logic [3:0] script_lo [4];
  logic [3:0] ref_pick [4];
  logic [3:0] ref_valid;
  logic [3:0] tied_first;
  real        ref_out_ua [4];
  logic [1:0] ref_code [4] = '{2'd0, 2'd0, 2'd0, 2'd0};
  logic       ref_abs_reject = 1'b0;
  logic       ref_rel_reject = 1'b0;

  function automatic real held_ua(input int k);
    real held = channel.mem_gain[k] * frame_ua[k] + channel.mem_offset_ua[k];
    return (frame_ua[k] > 0.0 && held > 0.0) ? held : 0.0;
  endfunction

  function automatic real winner_ua(input logic [3:0] excluded);
    real largest = channel.floor_ua;
    for (int k = 0; k < 4; k++)
      if (!excluded[k] && held_ua(k) > largest) largest = held_ua(k);
    return largest;
  endfunction

  function automatic real reference_share(input logic [3:0] excluded, input int column);
    real largest = winner_ua(excluded);
    real band = channel.band_frac * largest;
    real sum = $exp(-(largest - channel.floor_ua) / band);
    real own = 0.0;
    real weight;
    for (int k = 0; k < 4; k++)
      if (!excluded[k]) begin
        weight = $exp(-(largest - held_ua(k)) / band);
        sum += weight;
        if (k == column) own = weight;
      end
    return own / sum;
  endfunction

  function automatic logic [3:0] first_column(input logic [3:0] set);
    for (int k = 0; k < 4; k++)
      if (set[k]) return 4'(1 << k);
    return 4'b0000;
  endfunction

  function automatic logic [1:0] column_code(input logic [3:0] one_hot);
    for (int k = 0; k < 4; k++)
      if (one_hot[k]) return 2'(k);
    return 2'd0;
  endfunction

  // A tied rank draws its columns' shares within 75% either side of their
  // nominal value and sets dhi and dlo from the drawn shares, as a decision
  // that lands mid-rail at the ckn edge may resolve either way in the register.
  task automatic plan_frame(input int mode, input int ranks);
    logic [3:0] excluded = 4'b0000;
    logic [3:0] hi, lo, tied, candidates;
    real share [4];
    real drawn [4];
    real total, drawn_total;

    override_mask = '0;
    override_hi = '0;
    override_lo = '0;
    tied_first = 4'b0000;
    ref_valid = 4'b0000;
    for (int r = 0; r < 4; r++) begin
      ref_pick[r] = 4'b0000;
      ref_out_ua[r] = 0.0;
      if (r >= ranks) continue;
      tied = 4'b0000;
      total = 0.0;
      for (int k = 0; k < 4; k++) begin
        share[k] = reference_share(excluded, k);
        hi[k] = share[k] > channel.hi_share;
        lo[k] = share[k] > channel.lo_share;
        if (share[k] > TIE_SHARE) begin
          tied[k] = 1'b1;
          total += share[k];
        end
      end
      if (mode == SCRIPT) begin
        override_mask[4 * r +: 4] = 4'b1111;
        override_hi[4 * r +: 4] = script_hi[r];
        override_lo[4 * r +: 4] = script_lo[r];
        hi = script_hi[r];
        lo = script_lo[r];
      end else if (mode == TIE && $countones(tied) >= 2) begin
        if (r == 0) tied_first = tied;
        drawn_total = 0.0;
        for (int k = 0; k < 4; k++) begin
          drawn[k] = tied[k] ? share[k] * random_real(0.25, 1.75) : 0.0;
          drawn_total += drawn[k];
        end
        for (int k = 0; k < 4; k++)
          if (tied[k]) begin
            hi[k] = drawn[k] * total / drawn_total > channel.hi_share;
            lo[k] = drawn[k] * total / drawn_total > channel.lo_share;
          end
        override_mask[4 * r +: 4] = tied;
        override_hi[4 * r +: 4] = hi & tied;
        override_lo[4 * r +: 4] = lo & tied;
      end
      ref_out_ua[r] = channel.out_gain[r] * winner_ua(excluded) + channel.out_offset_ua[r];
      candidates = ((hi & ~excluded) != 4'b0000) ? hi & ~excluded : lo & ~excluded;
      ref_pick[r] = first_column(candidates);
      ref_valid[r] = ref_pick[r] != 4'b0000;
      if (ref_valid[r]) ref_code[r] = column_code(ref_pick[r]);
      excluded |= ref_pick[r];
    end
  endtask

  function automatic real abs_compared_ua();
    return ref_out_ua[0] * channel.abs_gain + channel.abs_offset_ua;
  endfunction

  function automatic real rel_compared_ua();
    return ref_out_ua[0] - (ref_valid[1] ? ref_out_ua[1] : 0.0) + channel.rel_offset_ua;
  endfunction

  // FRAME
  int frames = 0;
  int rises [6];

  always @(posedge smp) rises[5]++;
  always @(posedge ckn) rises[4]++;
  for (genvar k = 0; k < 4; k++) begin : g_rise
    always @(posedge ck[k]) rises[k]++;
  end

  task automatic wait_until(input longint t);
    if (t >= $time) #(t - $time);
    else check(0, "bench schedule late");
  endtask

  function automatic int frame_cycles(input int ranks);
    return (ranks == 2) ? 9 : (ranks == 1) ? 6 : 3 + 2 * ranks;
  endfunction

  // Thresholds closer than 0.3 uA to the value a flag compares are moved away,
  // so that no expected flag rests on the model's settling.
  function automatic real clear_of(input real threshold, input real compared);
    if (threshold > compared - 0.3 && threshold < compared + 0.3) return compared + 0.5;
    return threshold;
  endfunction

  task automatic run_frame(input string name, input int mode, input int ranks, input real c0,
                           input real c1, input real c2, input real c3, input real abs_ua,
                           input real rel_ua);
    longint t0;
    int cycles = frame_cycles(ranks);
    logic [3:0] ref_ex, captured;
    logic [1:0] codes [4];
    real outputs_ua [4];
    bit distinct;
    string label;

    label = $sformatf("frame %0d (%s, h=%0d, %.3f %.3f %.3f %.3f uA)", frames, name, ranks, c0, c1, c2, c3);
    frame_ua = '{c0, c1, c2, c3};
    t0 = (($time + INPUT_LEAD_NS + CYCLE) / CYCLE + 1) * CYCLE;
    wait_until(t0 - INPUT_LEAD_NS);
    overriding = 0;
    plan_frame(mode, ranks);
    it0_ua = clear_of(abs_ua, abs_compared_ua());
    it1_ua = clear_of(rel_ua, rel_compared_ua());
    ref_abs_reject = abs_compared_ua() < it0_ua;
    if (ranks >= 2) ref_rel_reject = rel_compared_ua() < it1_ua;
    i_ua = '{c0, c1, c2, c3};
    wait_until(t0 - START_LEAD_NS);
    start = 1'b1;
    h = 2'(ranks - 1);
    frames++;
    for (int i = 0; i < 6; i++) rises[i] = 0;

    fork
      begin
        wait_until(t0 + START_LEAD_NS);
        start = 1'b0;
      end
      begin
        wait_until(t0 + 1);
        overriding = mode != NORMAL;
        check(smp && !done && valid == 4'b0000 && !rel_valid && !r1en && ex == 4'b0000,
              {label, ": start taken, done, valid, rel_valid, r1en and ex cleared"});
        for (int j = 0; j < 2 * cycles; j++) begin
          wait_until(t0 + HALF * j + HALF / 2);
          ref_ex = 4'b0000;
          for (int r = 0; r < ranks; r++)
            if (j >= 2 * (4 + 2 * r) + 1) ref_ex |= ref_pick[r];
          check(ex === ref_ex, $sformatf("%s: half-cycle %0d ex %b expected %b", label, j, ex, ref_ex));
          check(done === 1'b0, $sformatf("%s: half-cycle %0d done low inside the frame", label, j));
          check(unknown_bits() == 0, $sformatf("%s: half-cycle %0d outputs known", label, j));
        end
      end
    join

    wait_until(t0 + READ_NS);
    overriding = 0;
    codes = '{code0, code1, code2, code3};
    outputs_ua = '{iout0_ua, iout1_ua, iout2_ua, iout3_ua};
    check(done === 1'b1, {label, ": done"});
    check(valid === ref_valid, $sformatf("%s: valid %b expected %b", label, valid, ref_valid));
    for (int r = 0; r < 4; r++)
      check(codes[r] === ref_code[r], $sformatf("%s: code%0d %0d expected %0d", label, r, codes[r], ref_code[r]));
    for (int r = 0; r < ranks; r++)
      check(outputs_ua[r] > ref_out_ua[r] - OUTPUT_TOLERANCE_UA && outputs_ua[r] < ref_out_ua[r] + OUTPUT_TOLERANCE_UA,
            $sformatf("%s: iout%0d %.4f uA expected %.4f uA", label, r, outputs_ua[r], ref_out_ua[r]));
    check(abs_reject === ref_abs_reject, $sformatf("%s: abs_reject %b expected %b", label, abs_reject, ref_abs_reject));
    check(rel_valid === (ranks >= 2), $sformatf("%s: rel_valid %b", label, rel_valid));
    check(rel_reject === ref_rel_reject, $sformatf("%s: rel_reject %b expected %b", label, rel_reject, ref_rel_reject));
    check(r1en === (ranks >= 2 && ref_valid[1]), $sformatf("%s: r1en %b kept to the frame end", label, r1en));
    check(rises[5] == 1 && rises[4] == ranks, $sformatf("%s: %0d smp and %0d ckn pulses", label, rises[5], rises[4]));
    for (int k = 0; k < 4; k++)
      check(rises[k] == (k < ranks), $sformatf("%s: %0d ck[%0d] pulses", label, rises[k], k));

    // CAPTURES
    // Each valid rank excludes exactly one column and no two ranks share one.
    captured = 4'b0000;
    distinct = 1;
    for (int r = 0; r < ranks; r++)
      if (valid[r]) begin
        if (captured[codes[r]]) distinct = 0;
        captured[codes[r]] = 1'b1;
      end
    check(distinct, $sformatf("%s: codes of the valid ranks differ", label));
    check(ex === captured, $sformatf("%s: ex %b holds one capture a valid rank (%b)", label, ex, captured));
    if (mode == TIE) begin
      for (int r = 0; r < ranks; r++)
        check(valid[r] || winner_ua(captured) <= channel.floor_ua,
              $sformatf("%s: rank %0d lit but not captured", label, r));
      if (ranks >= $countones(tied_first))
        check((captured & tied_first) == tied_first,
              $sformatf("%s: tied columns %b all ranked (%b)", label, tied_first, captured));
    end
  endtask

  task automatic normal(input int ranks, input real c0, input real c1, input real c2, input real c3,
                        input real abs_ua, input real rel_ua, input string name = "order");
    run_frame(name, NORMAL, ranks, c0, c1, c2, c3, abs_ua, rel_ua);
  endtask

  task automatic tie(input int ranks, input real c0, input real c1, input real c2, input real c3,
                     input string name);
    run_frame(name, TIE, ranks, c0, c1, c2, c3, 5.0, 2.0);
  endtask

  task automatic scripted(input string name, input int ranks, input logic [3:0] hi0, input logic [3:0] lo0,
                          input logic [3:0] hi1, input logic [3:0] lo1, input logic [3:0] hi2,
                          input logic [3:0] lo2, input logic [3:0] hi3, input logic [3:0] lo3);
    script_hi = '{hi0, hi1, hi2, hi3};
    script_lo = '{lo0, lo1, lo2, lo3};
    run_frame(name, SCRIPT, ranks, 10.5, 9.0, 10.0, 9.5, 5.0, 2.0);
  endtask

  // WATCHDOG
  initial begin
    #20ms;
    $fatal(1, "seq_bench: watchdog after %0d frames", frames);
  end

  initial begin
    real levels [4];
    real c [4];
    int order [4];
    int swap, other, held;

    // RESET FROM POWER-UP
    // start and h stay unknown while rst_n is low.
    start = 1'bx;
    h = 2'bxx;
    rst_n = 1'b0;
    #1 check_known("with rst_n low from power-up");
    check(idle(), "outputs low in reset from power-up");
    for (int j = 0; j < 4; j++) begin
      #(HALF) check_known("with rst_n low and a running clock");
    end
    start = 1'b0;
    h = 2'b00;
    #(HALF) rst_n = 1'b1;
    for (int j = 0; j < 6; j++) begin
      #(HALF) check_known("after the release of rst_n, before any start");
      check(idle() && !smp, "idle after the release of rst_n");
    end

    // RANK ORDER, EVERY ORDER OF FOUR LEVELS
    levels = '{12.0, 9.0, 6.0, 3.0};
    for (int p = 0; p < 24; p++) begin
      order = '{0, 1, 2, 3};
      other = p;
      for (int k = 0; k < 3; k++) begin
        swap = k + other % (4 - k);
        other /= 4 - k;
        held = order[k];
        order[k] = order[swap];
        order[swap] = held;
      end
      for (int k = 0; k < 4; k++) c[order[k]] = levels[k];
      normal(p % 4 + 1, c[0], c[1], c[2], c[3], (p % 3 == 0) ? 14.0 : 8.0, (p % 2 == 0) ? 2.0 : 4.0);
    end
    normal(4, 2.0, 19.0, 8.0, 14.0, 5.0, 2.0);
    normal(4, 15.0, 7.0, 20.0, 3.0, 5.0, 2.0);
    normal(4, 12.5, 2.0, 12.0, 11.5, 5.0, 2.0);
    normal(4, 10.5, 9.0, 10.0, 9.5, 5.0, 2.0);
    normal(2, 10.0, 10.5, 2.0, 14.0, 16.0, 5.0);

    // CHOICE RULES
    // Bit k of each pattern is column k.
    scripted("high beats low", 4, 4'b0100, 4'b1011, 4'b0000, 4'b1010, 4'b1000, 4'b0001, 4'b0000, 4'b1111);
    scripted("lowest first", 4, 4'b0110, 4'b0111, 4'b0000, 4'b1100, 4'b1111, 4'b1111, 4'b0000, 4'b1111);
    scripted("excluded high ignored", 4, 4'b0001, 4'b0011, 4'b0001, 4'b0010, 4'b0011, 4'b1100, 4'b0111, 4'b1111);
    scripted("no decision", 4, 4'b0000, 4'b0000, 4'b0000, 4'b0100, 4'b0000, 4'b0000, 4'b1000, 4'b0000);
    scripted("no decision mid-frame", 4, 4'b1000, 4'b1000, 4'b0000, 4'b0000, 4'b0010, 4'b0000, 4'b0000, 4'b0001);
    scripted("low only", 3, 4'b0000, 4'b1010, 4'b0000, 4'b1010, 4'b0000, 4'b1111, 4'b0000, 4'b0000);
    scripted("short frame", 2, 4'b1001, 4'b0000, 4'b0000, 4'b1111, 4'b0000, 4'b0000, 4'b0000, 4'b0000);
    scripted("one rank", 1, 4'b0000, 4'b0100, 4'b1111, 4'b1111, 4'b1111, 4'b1111, 4'b1111, 4'b1111);

    // TIES
    for (int repeat_index = 0; repeat_index < 6; repeat_index++) begin
      tie(4, 10.0, 10.0, 5.0, 3.0, "two-way tie");
      tie(4, 3.0, 12.0, 5.0, 12.0, "two-way tie");
      tie(4, 8.0, 8.0, 8.0, 2.0, "three-way tie");
      tie(4, 0.0, 9.0, 9.0, 9.0, "three-way tie");
      tie(4, 10.0, 10.0, 10.0, 10.0, "four-way tie");
      tie(4, 20.0, 20.0, 20.0, 20.0, "four-way tie");
      tie(4, 10.0, 10.01, 6.0, 2.0, "two-way near tie");
      tie(4, 9.99, 10.0, 10.005, 4.0, "three-way near tie");
      tie(4, 10.0, 10.01, 9.995, 10.005, "four-way near tie");
      tie(2, 14.0, 7.0, 14.0, 14.0, "three-way tie, two ranks");
      tie(3, 6.0, 6.0, 6.0, 6.0, "four-way tie, three ranks");
    end

    // DARK RANKS
    normal(2, 0.0, 0.0, 2.5, 0.0, 1.0, 2.0, "dark");
    normal(4, 0.0, 0.0, 0.0, 0.0, 5.0, 2.0, "dark");
    normal(4, 0.0, 0.0, 5.0, 0.0, 5.0, 2.0, "dark");
    normal(4, 0.5, 14.0, 0.0, 6.0, 5.0, 2.0, "dark");
    normal(3, 8.0, 0.0, 0.0, 3.0, 5.0, 7.0, "dark");
    normal(1, 0.0, 0.0, 0.0, 0.0, 1.0, 2.0, "dark");
    normal(4, 20.0, 0.0, 0.0, 0.0, 5.0, 25.0, "dark");

    // RANDOM FRAMES
    // Lit columns at least 0.3 uA apart, so none falls inside the band.
    for (int n = 0; n < 40; n++) begin
      for (int k = 0; k < 4; k++) c[k] = (random_int(0, 4) == 0) ? 0.0 : 0.3 * random_int(6, 66);
      for (int k = 0; k < 4; k++)
        for (int m = 0; m < k; m++)
          if (c[k] != 0.0 && c[k] == c[m]) c[k] = 0.0;
      normal(random_int(1, 4), c[0], c[1], c[2], c[3], random_real(1.0, 20.0), random_real(0.5, 10.0), "random");
    end
    for (int n = 0; n < 40; n++) begin
      script_hi = '{4'(random_int(0, 15)), 4'(random_int(0, 15)), 4'(random_int(0, 15)), 4'(random_int(0, 15))};
      script_lo = '{4'(random_int(0, 15)), 4'(random_int(0, 15)), 4'(random_int(0, 15)), 4'(random_int(0, 15))};
      for (int k = 0; k < 4; k++) c[k] = 0.3 * random_int(0, 66);
      run_frame("random script", SCRIPT, random_int(1, 4), c[0], c[1], c[2], c[3], random_real(1.0, 20.0),
                random_real(0.5, 10.0));
    end

    // RESET INSIDE A FRAME
    i_ua = '{10.5, 9.0, 10.0, 9.5};
    @(negedge clk);
    start = 1'b1;
    h = 2'd3;
    @(posedge ckn);
    @(posedge ckp);
    #10 rst_n = 1'b0;
    start = 1'b0;
    #1 check_known("just after rst_n falls inside a frame");
    check(idle() && {code0, code1, code2, code3, abs_reject, rel_reject} === 10'b0,
          "reset inside a frame clears every output");
    for (int j = 0; j < 4; j++) begin
      #(HALF) check_known("with rst_n low after a frame was cut");
    end
    rst_n = 1'b1;
    for (int j = 0; j < 6; j++) begin
      #(HALF) check_known("after the release of rst_n, after a cut frame");
      check(idle() && !smp, "idle after the release of rst_n, after a cut frame");
    end
    ref_code = '{2'd0, 2'd0, 2'd0, 2'd0};
    ref_abs_reject = 1'b0;
    ref_rel_reject = 1'b0;
    normal(4, 10.5, 9.0, 10.0, 9.5, 5.0, 2.0, "after a cut frame");
    normal(2, 3.0, 12.0, 2.5, 11.5, 13.0, 2.0, "after a cut frame");

    $display("frames = %0d", frames);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
