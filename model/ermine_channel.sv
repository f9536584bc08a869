// Real-number model of one Ermine-Rank channel, with the pins of the transistor channel.
`timescale 1ns / 1ps

module ermine_channel #(
    parameter real TICK_NS = 1.0
) (
    input  real        i0_ua,
    input  real        i1_ua,
    input  real        i2_ua,
    input  real        i3_ua,
    input  real        it0_ua,
    input  real        it1_ua,
    input  logic       smp,     // pin only; the columns follow smpd
    input  logic       smpd,
    input  logic [3:0] ck,
    input  logic [3:0] ex,
    input  logic       r1en,
    output logic [3:0] dhi,
    output logic [3:0] dlo,
    output logic       vt0,
    output logic       vt1,
    output real        iout0_ua,
    output real        iout1_ua,
    output real        iout2_ua,
    output real        iout3_ua
);

  // PARAMETERS
  localparam int COUNT = 27;

  real mem_gain [4];
  real mem_offset_ua [4];
  real tau_sample_ns;
  real droop_ua_per_us;
  real floor_ua;
  real band_frac;
  real hi_share;
  real lo_share;
  real tau_wta_ns;
  real out_gain [4];
  real out_offset_ua [4];
  real tau_out_ns;
  real abs_gain;
  real abs_offset_ua;
  real rel_offset_ua;

  function automatic string param_name(input int index);
    if (index < 4)  return $sformatf("mem_gain%0d", index);
    if (index < 8)  return $sformatf("mem_offset%0d_ua", index - 4);
    if (index < 15)
      case (index)
        8:  return "tau_sample_ns";
        9:  return "droop_ua_per_us";
        10: return "floor_ua";
        11: return "band_frac";
        12: return "hi_share";
        13: return "lo_share";
        default: return "tau_wta_ns";
      endcase
    if (index < 19) return $sformatf("out_gain%0d", index - 15);
    if (index < 23) return $sformatf("out_offset%0d_ua", index - 19);
    case (index)
      23: return "tau_out_ns";
      24: return "abs_gain";
      25: return "abs_offset_ua";
      default: return "rel_offset_ua";
    endcase
  endfunction

  function automatic int param_index(input string name);
    for (int i = 0; i < COUNT; i++)
      if (param_name(i) == name) return i;
    return -1;
  endfunction

  bit ready = 0;

  initial begin
    string path, line, name, rest;
    real value [COUNT];
    bit given [COUNT];
    real number;
    int fd, fields, index, line_number;

    for (int i = 0; i < COUNT; i++) given[i] = 0;
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "ermine_channel: no +params=PATH given");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ermine_channel: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          line = line.substr(0, i - 1);
          break;
        end
      fields = $sscanf(line, "%s %f %s", name, number, rest);
      if (fields <= 0) continue;
      if (fields != 2)
        $fatal(1, "ermine_channel: %s line %0d not read as 'name value'", path, line_number);
      index = param_index(name);
      if (index < 0) $fatal(1, "ermine_channel: %s line %0d: unknown parameter %s", path, line_number, name);
      if (given[index]) $fatal(1, "ermine_channel: %s line %0d: %s given twice", path, line_number, name);
      value[index] = number;
      given[index] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < COUNT; i++)
      if (!given[i]) $fatal(1, "ermine_channel: %s does not give %s", path, param_name(i));

    for (int k = 0; k < 4; k++) begin
      mem_gain[k]      = value[k];
      mem_offset_ua[k] = value[4 + k];
      out_gain[k]      = value[15 + k];
      out_offset_ua[k] = value[19 + k];
    end
    tau_sample_ns   = value[8];
    droop_ua_per_us = value[9];
    floor_ua        = value[10];
    band_frac       = value[11];
    hi_share        = value[12];
    lo_share        = value[13];
    tau_wta_ns      = value[14];
    tau_out_ns      = value[23];
    abs_gain        = value[24];
    abs_offset_ua   = value[25];
    rel_offset_ua   = value[26];

    if (tau_sample_ns <= 0.0 || tau_wta_ns <= 0.0 || tau_out_ns <= 0.0)
      $fatal(1, "ermine_channel: %s: time constants must be above 0", path);
    if (band_frac <= 0.0 || floor_ua <= 0.0)
      $fatal(1, "ermine_channel: %s: band_frac and floor_ua must be above 0", path);
    ready = 1;
    evaluate();
  end

  // STATE
  // Inputs are latched at each evaluation, so a step from the previous
  // evaluation integrates with the inputs that held during it.
  real        held_ua [4] = '{0.0, 0.0, 0.0, 0.0};
  real        share [4] = '{0.0, 0.0, 0.0, 0.0};
  real        iout_ua [4] = '{0.0, 0.0, 0.0, 0.0};
  real        iwout_ua = 0.0;
  real        input_ua [4] = '{0.0, 0.0, 0.0, 0.0};
  logic       sampling = 1'b0;
  logic [3:0] tracking = 4'b0000;
  logic [3:0] excluded = 4'b0000;
  realtime    last_time = 0.0;

  initial begin
    dhi = 4'b0000;
    dlo = 4'b0000;
    vt0 = 1'b0;
    vt1 = 1'b0;
    iout0_ua = 0.0;
    iout1_ua = 0.0;
    iout2_ua = 0.0;
    iout3_ua = 0.0;
  end

  function automatic real settle(input real from, input real to, input real dt_ns, input real tau_ns);
    return to + (from - to) * $exp(-dt_ns / tau_ns);
  endfunction

  function automatic real max_real(input real a, input real b);
    return (a > b) ? a : b;
  endfunction

  task automatic step(input real dt_ns);
    real target, largest, band, sum;
    real weight [4];

    // COLUMN MEMORY
    for (int k = 0; k < 4; k++)
      if (sampling) begin
        target = (input_ua[k] > 0.0) ? max_real(0.0, mem_gain[k] * input_ua[k] + mem_offset_ua[k]) : 0.0;
        held_ua[k] = settle(held_ua[k], target, dt_ns, tau_sample_ns);
      end else begin
        held_ua[k] = max_real(0.0, held_ua[k] + droop_ua_per_us * dt_ns * 1e-3);
      end

    // WTA
    largest = floor_ua;
    for (int k = 0; k < 4; k++)
      if (!excluded[k]) largest = max_real(largest, held_ua[k]);
    iwout_ua = largest;
    band = band_frac * largest;
    sum = $exp(-(largest - floor_ua) / band);
    for (int k = 0; k < 4; k++) begin
      weight[k] = excluded[k] ? 0.0 : $exp(-(largest - held_ua[k]) / band);
      sum += weight[k];
    end
    for (int k = 0; k < 4; k++)
      share[k] = settle(share[k], weight[k] / sum, dt_ns, tau_wta_ns);

    // OUTPUT MIRROR
    for (int r = 0; r < 4; r++)
      if (tracking[r])
        iout_ua[r] = settle(iout_ua[r], max_real(0.0, out_gain[r] * iwout_ua + out_offset_ua[r]), dt_ns, tau_out_ns);
  endtask

  task automatic evaluate();
    real dt_ns;
    if (!ready) return;
    dt_ns = $realtime - last_time;
    if (dt_ns > 0.0) step(dt_ns);
    last_time = $realtime;
    input_ua = '{i0_ua, i1_ua, i2_ua, i3_ua};
    sampling = smpd;
    tracking = ck;
    excluded = ex;

    // DECISIONS
    for (int k = 0; k < 4; k++) begin
      dhi[k] = share[k] > hi_share;
      dlo[k] = share[k] > lo_share;
    end
    iout0_ua = iout_ua[0];
    iout1_ua = iout_ua[1];
    iout2_ua = iout_ua[2];
    iout3_ua = iout_ua[3];

    // FLAGS
    vt0 = iout_ua[0] * abs_gain + abs_offset_ua < it0_ua;
    vt1 = iout_ua[0] - (r1en ? iout_ua[1] : 0.0) + rel_offset_ua < it1_ua;
  endtask

  // TIME STEP
  // The tick runs half a tick off the clock edges, so no decision changes in
  // the time step in which the sequencer registers it.
  initial begin
    #(TICK_NS / 2.0);
    forever begin
      evaluate();
      #(TICK_NS);
    end
  end

  always @(i0_ua or i1_ua or i2_ua or i3_ua or it0_ua or it1_ua or smpd or ck or ex or r1en)
    evaluate();

endmodule
