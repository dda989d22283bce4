`timescale 1ps/1fs

module pattern_bench;
  real envelope = 0.0;
  reg clk = 0;
  reg [3:0] code;
  reg pedestal = 1'b0;
  wire q, qb;

  romslicer dut (.envelope(envelope), .clk(clk), .code(code), .pedestal(pedestal), .q(q), .qb(qb));

  `include "parameters.svh"
  `include "stimulus.svh"

  string path, pattern;
  real amplitude, noise, period, burst, stretch_amplitude;
  int code_value, pedestal_value, bits, max_errors, seed, stretch;
  bit show_levels, known;

  bit watching = 0;
  always @(q or qb)
    if (watching && ($isunknown(q) || $isunknown(qb)))
      $fatal(1, "q or qb unknown at %0t after the first decision", $realtime);

  function automatic longint femtoseconds(input real seconds);
    return longint'(seconds * 1e15);
  endfunction

  initial begin
    int errors, checked, stretch_errors;
    bit current, previous, stretched;
    real burst_amplitude;
    bit [14:0] register;
    bit prbs;
    real period_ps, burst_ps;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=VOLTS");
    if (!$value$plusargs("code=%d", code_value)) code_value = 8;
    if (!$value$plusargs("pedestal=%d", pedestal_value)) pedestal_value = 0;
    if (!$value$plusargs("pattern=%s", pattern)) pattern = "level16";
    if (!$value$plusargs("bits=%d", bits)) bits = pattern == "level16" ? 16 : 32767;
    if (!$value$plusargs("max_errors=%d", max_errors)) max_errors = 0;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("period=%f", period)) period = 4e-9;
    if (!$value$plusargs("burst=%f", burst)) burst = 2e-9;
    if (!$value$plusargs("stretch=%d", stretch)) stretch = 0;
    if (!$value$plusargs("stretch_amplitude=%f", stretch_amplitude)) stretch_amplitude = 0.4;
    show_levels = $test$plusargs("levels");

    if (pattern != "level16" && pattern != "prbs15") $fatal(1, "unknown pattern %s", pattern);
    if (code_value < 0 || code_value > 15) $fatal(1, "code %0d is not a 4-bit code", code_value);
    if (pedestal_value != 0 && pedestal_value != 1) $fatal(1, "pedestal %0d is neither 0 nor 1", pedestal_value);
    if (bits < 1) $fatal(1, "need one bit or more");
    if (!(amplitude >= 0.0)) $fatal(1, "amplitude must not be negative");
    if (stretch < 0) $fatal(1, "stretch %0d is negative", stretch);
    if (!(stretch_amplitude >= 0.0)) $fatal(1, "stretch_amplitude must not be negative");
    if (!(burst > EDGE * 1e-12 && burst < period)) $fatal(1, "need 50 ps < burst < period");

    read_parameters(path);
    if ($value$plusargs("noise=%f", noise)) dut.set_parameter("noise", noise, known);
    if (!(dut.front.knee > 0.0 && dut.front.pole > 0.0 && dut.slicer.noise >= 0.0))
      $fatal(1, "squarer_knee and squarer_pole must be positive, noise must not be negative");
    if (!(dut.slicer.pole > 0.0)) $fatal(1, "comparator_pole must be positive");
    if (!(dut.slicer.code_delay >= 0.0)) $fatal(1, "code_delay must not be negative");
    if (!($abs(dut.slicer.sample_delay) < dut.slicer.decision_time))
      $fatal(1, "sample_delay must lie within decision_time of the clock edge");
    if (!(dut.slicer.decision_time > 0.0 && dut.slicer.decision_time < period))
      $fatal(1, "decision_time must lie between 0 and one bit period");

    period_ps = femtoseconds(period) * 1e-3;
    burst_ps = femtoseconds(burst) * 1e-3;
    dut.seed_noise(seed);
    code = code_value;
    pedestal = pedestal_value;
    $display("pattern %s amplitude %.6g V code %0d pedestal %0d seed %0d noise %.4g V period %.4g s burst %.4g s",
             pattern, amplitude, code_value, pedestal_value, seed, dut.slicer.noise, period, burst);
    if (stretch > 0) $display("stretch of %0d ones at %.6g V ahead of the pattern", stretch, stretch_amplitude);

    // Bit 0 is the lead-in zero, and a stretch of strong ones follows it. Bit j is decided at
    // edge j and read at edge j + 1, where q has settled because decision_time is shorter than
    // a period. Only the pattern's bits count in the summary.
    errors = 0;
    checked = 0;
    stretch_errors = 0;
    previous = 0;
    stretched = 0;
    register = 15'h7fff;
    prbs = pattern == "prbs15";
    for (int j = 0; j <= stretch + bits + 1 && !(max_errors > 0 && errors >= max_errors); j++) begin
      stretched = j >= 1 && j <= stretch;
      if (j == 0 || j > stretch + bits) current = 0;
      else if (stretched) current = 1;
      else if (!prbs) current = LEVEL_BITS[1 + (j - stretch - 1) % 16];
      else begin
        current = register[14];
        register = {register[13:0], register[14] ^ register[13]};
      end

      burst_amplitude = stretched ? stretch_amplitude : amplitude;
      send_burst(current, burst_amplitude, burst_ps);

      if (j >= 1) begin
        if (show_levels) begin
          $display("level %0d %.15e", j - 1, dut.slicer.sampled);
          $display("input %0d %.15e", j - 1, dut.slicer.sampled_input);
        end
        if ($isunknown(q) || $isunknown(qb)) $fatal(1, "q or qb unknown after the first decision");
        watching = 1;
      end
      if (j >= 2) begin
        if (j - 1 <= stretch) begin
          if (q == qb || q != previous) stretch_errors++;
        end
        else begin
          checked++;
          if (q == qb || q != previous) errors++;
        end
      end
      clk = 1;
      clk <= #(period_ps / 2) 0;
      previous = current;
      #(period_ps - burst_ps);
    end

    if (stretch > 0) $display("stretch errors = %0d", stretch_errors);
    $display("bits = %0d errors = %0d", checked, errors);
    $finish;
  end
endmodule
