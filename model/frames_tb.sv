// Frame runner: ermine_seq and the channel model on frames read from a file, timed as the channel benches.
`timescale 1ns / 1ps

module frames_tb;

  localparam int HALF = 125;
  localparam int FIRST_FRAME_NS = 1000;
  localparam int FRAME_NS = 3000;
  localparam int INPUT_LEAD_NS = 400;
  localparam int START_LEAD_NS = 100;
  localparam int START_HOLD_NS = 100;
  localparam int READ_NS = 2800;
  localparam int RESET_RELEASE_NS = 301;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [1:0] h = 2'd0;
  real        i_ua [4] = '{0.0, 0.0, 0.0, 0.0};
  real        it0_ua = 0.0;
  real        it1_ua = 0.0;

  logic       smp, smpd, ckp, ckn, r1en, vt0, vt1;
  logic [3:0] ck, ex, dhi, dlo, valid;
  logic [1:0] code0, code1, code2, code3;
  logic       abs_reject, rel_reject, rel_valid, done;
  real        iout_ua [4];
  real        iout0_ua, iout1_ua, iout2_ua, iout3_ua;

  ermine_seq sequencer (.*);

  ermine_channel channel (
      .i0_ua(i_ua[0]), .i1_ua(i_ua[1]), .i2_ua(i_ua[2]), .i3_ua(i_ua[3]),
      .it0_ua, .it1_ua, .smp, .smpd, .ck, .ex, .r1en, .dhi, .dlo, .vt0, .vt1,
      .iout0_ua, .iout1_ua, .iout2_ua, .iout3_ua
  );

  // CLOCK
  // Rises at every multiple of 250 ns, as the benches' clock source.
  initial forever begin
    clk = 1'b1;
    #(HALF);
    clk = 1'b0;
    #(HALF);
  end

  // FRAME LIST
  int  ranks [$];
  real columns [$];
  real thresholds [$];

  task automatic read_frames();
    string path, line, rest;
    int fd, fields, line_number, h_ranks;
    real c0, c1, c2, c3, t0, t1;

    if (!$value$plusargs("frames=%s", path)) $fatal(1, "frames_tb: no +frames=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "frames_tb: cannot open frame list %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      fields = $sscanf(line, "%d %f %f %f %f %f %f %s", h_ranks, c0, c1, c2, c3, t0, t1, rest);
      if (fields <= 0) continue;
      if (fields != 7)
        $fatal(1, "frames_tb: %s line %0d not read as 'h_ranks i0 i1 i2 i3 it0 it1'", path, line_number);
      if (h_ranks < 1 || h_ranks > 4)
        $fatal(1, "frames_tb: %s line %0d: h_ranks %0d outside 1 to 4", path, line_number, h_ranks);
      ranks.push_back(h_ranks);
      columns.push_back(c0);
      columns.push_back(c1);
      columns.push_back(c2);
      columns.push_back(c3);
      thresholds.push_back(t0);
      thresholds.push_back(t1);
    end
    $fclose(fd);
    if (ranks.size() == 0) $fatal(1, "frames_tb: %s holds no frame", path);
  endtask

  task automatic wait_until(input longint t);
    if (t < $time) $fatal(1, "frames_tb: schedule late at %0t", $time);
    #(t - $time);
  endtask

  function automatic longint frame_start(input int n);
    return FIRST_FRAME_NS + longint'(FRAME_NS) * n;
  endfunction

  task automatic print_frame(input int n);
    iout_ua = '{iout0_ua, iout1_ua, iout2_ua, iout3_ua};
    $display("frame %0d codes %0d %0d %0d %0d valid %b %b %b %b out_ua %.4f %.4f %.4f %.4f abs_reject %b rel_reject %b rel_valid %b",
             n, code0, code1, code2, code3, valid[0], valid[1], valid[2], valid[3],
             iout_ua[0], iout_ua[1], iout_ua[2], iout_ua[3], abs_reject, rel_reject, rel_valid);
  endtask

  // FRAMES
  initial begin
    read_frames();
    wait_until(RESET_RELEASE_NS);
    rst_n = 1'b1;
    for (int n = 0; n < ranks.size(); n++) begin
      wait_until(frame_start(n) - INPUT_LEAD_NS);
      for (int k = 0; k < 4; k++) i_ua[k] = columns[4 * n + k];
      it0_ua = thresholds[2 * n];
      it1_ua = thresholds[2 * n + 1];
      if (n > 0) begin
        wait_until(frame_start(n - 1) + READ_NS);
        print_frame(n - 1);
      end
      wait_until(frame_start(n) - START_LEAD_NS);
      start = 1'b1;
      h = 2'(ranks[n] - 1);
      wait_until(frame_start(n) + START_HOLD_NS);
      start = 1'b0;
    end
    wait_until(frame_start(ranks.size() - 1) + READ_NS);
    print_frame(ranks.size() - 1);
    $finish;
  end

endmodule
