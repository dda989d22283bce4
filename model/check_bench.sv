`timescale 1ps/1fs

module check_bench;
  real envelope = 0.0;
  reg clk = 0;
  reg [3:0] code = 4'd8;
  reg pedestal = 0;
  wire q, qb;

  romslicer dut (.envelope(envelope), .clk(clk), .code(code), .pedestal(pedestal), .q(q), .qb(qb));

  `include "parameters.svh"
  `include "stimulus.svh"

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD = 4000.0;
  localparam real BURST = 2000.0;
  localparam real ABOVE = 0.040;
  localparam real BELOW = 0.010;


  bit watching = 0;
  always @(q or qb)
    if (watching && ($isunknown(q) || $isunknown(qb)))
      $fatal(1, "q or qb unknown at %0t after the first decision", $realtime);

  // time from the last edge to the last change of q
  real edge_time, q_delay;
  always @(posedge clk) edge_time = $realtime;
  always @(q) q_delay = $realtime - edge_time;

  // one bit period; decided is the bit of the previous edge, x where q and qb agree
  task automatic bit_period(input bit value, input real amplitude, output logic decided);
    send_burst(value, amplitude, BURST);
    decided = q !== qb ? q : 1'bx;
    clk = 1;
    clk <= #(PERIOD / 2) 0;
    #(PERIOD - BURST);
  endtask

  // the 16 bits of the level pattern after its lead-in zero, and one more edge to read the last
  task automatic pattern_errors(input real amplitude, output int errors, output real first_one);
    logic decided;
    errors = 0;
    for (int j = 0; j <= 17; j++) begin
      bit_period(j < 17 ? LEVEL_BITS[j] : 1'b0, amplitude, decided);
      if (j == 1) first_one = dut.slicer.sampled;
      if (j >= 2 && decided !== LEVEL_BITS[j - 1]) errors++;
    end
  endtask

  // level at the sampling instant after the first one of a pattern that starts from rest: the
  // two-pole step response of the envelope's rise, less that of its fall
  function automatic real step_response(input real time_ps);
    real first, second;
    first = 1.0 / (2.0 * PI * dut.front.pole * 1e-12);
    second = 1.0 / (2.0 * PI * dut.slicer.pole * 1e-12);
    return 1.0 - (first * $exp(-time_ps / first) - second * $exp(-time_ps / second)) / (first - second);
  endfunction

  // one quiet period; code and pedestal change with the edge, as a flip-flop output does
  task automatic quiet_edge(input logic [3:0] next_code, input logic next_pedestal);
    #(BURST);
    clk = 1;
    code = next_code;
    pedestal = next_pedestal;
    clk <= #(PERIOD / 2) 0;
    #(PERIOD - BURST);
  endtask

  // the comparator input moved to level, then left to settle
  task automatic hold_level(input real level);
    bit known;
    dut.set_parameter("shift_offset", level, known);
    repeat (12) quiet_edge(code, pedestal);
  endtask

  function automatic real trip_at(input int value, input bit switched);
    return dut.slicer.trip_offset + dut.slicer.trip_step * value + (switched ? dut.slicer.pedestal_offset : 0.0);
  endfunction

  task automatic expect_trip(input string what, input real expected);
    if ($abs(dut.slicer.trip - expected) > 1e-9 * $abs(expected) + 1e-15)
      $fatal(1, "%s: trip point %.12e V, expected %.12e V", what, dut.slicer.trip, expected);
  endtask

  task automatic expect_decision(input string what, input logic expected);
    if (q !== expected || qb !== ~expected) $fatal(1, "%s: q %b qb %b, expected q %b", what, q, qb, expected);
  endtask

  function automatic real first_one(input real amplitude);
    real target, delay;
    target = dut.front.gain * amplitude ** 2 / (1.0 + (amplitude / dut.front.knee) ** 2);
    delay = dut.slicer.sample_delay * 1e12;
    return dut.shift.gain * target * (step_response(BURST - EDGE / 2 + delay) - step_response(EDGE / 2 + delay))
           + dut.shift.offset;
  endfunction

  initial begin
    string path;
    int errors;
    real level, expected, noise;
    bit known;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameters(path);
    noise = dut.slicer.noise;
    dut.set_parameter("noise", 0.0, known);
    dut.seed_noise(1);

    // power-up: the latch holds no decision before the first edge
    #(BURST / 2);
    if (!$isunknown(q) || !$isunknown(qb)) $fatal(1, "q or qb known before the first decision");
    #(PERIOD - BURST / 2);
    watching = 1;

    // level at the sampling instant against the closed form; the first one starts from rest
    pattern_errors(ABOVE, errors, level);
    expected = first_one(ABOVE);
    if ($abs(level - expected) > 1e-9 * $abs(expected))
      $fatal(1, "level at the sampling instant %.12e V, closed form %.12e V", level, expected);
    $display("level at the sampling instant %.9f V, closed form %.9f V", level, expected);

    if (errors != 0) $fatal(1, "%0d errors at %g V, expected none", errors, ABOVE);
    $display("%g V: no errors", ABOVE);
    if ($abs(q_delay - dut.slicer.decision_time * 1e12) > 1e-3)
      $fatal(1, "q changes %g ps after the edge, decision_time is %g ps", q_delay, dut.slicer.decision_time * 1e12);
    $display("q changes %g ps after the edge", q_delay);

    // below the trip point every one is lost
    pattern_errors(BELOW, errors, level);
    if (errors != 8) $fatal(1, "%0d errors at %g V, expected the 8 ones", errors, BELOW);
    $display("%g V: the 8 ones lost", BELOW);

    // code path: a step starts code_delay after its edge and settles through the preamp pole
    begin
      real residual, low, offset;
      offset = dut.shift.offset;
      residual = $exp(-(PERIOD - dut.slicer.code_delay * 1e12 + dut.slicer.sample_delay * 1e12)
                      * 2.0 * PI * dut.slicer.pole * 1e-12);
      low = trip_at(4, 0);

      hold_level(low + 0.003);
      quiet_edge(4, 0);
      expect_trip("edge where the code falls from 8 to 4", trip_at(8, 0));
      expect_decision("edge where the code falls from 8 to 4", 0);
      quiet_edge(4, 0);
      expect_trip("next edge after the fall", low + (trip_at(8, 0) - low) * residual);
      expect_decision("next edge after the fall", 1);
      repeat (12) quiet_edge(4, 0);
      quiet_edge(8, 0);
      expect_trip("edge where the code rises from 4 to 8", low);
      expect_decision("edge where the code rises from 4 to 8", 1);
      quiet_edge(8, 0);
      expect_trip("next edge after the rise", trip_at(8, 0) + (low - trip_at(8, 0)) * residual);
      expect_decision("next edge after the rise", 0);
      $display("code step 8 to 4 and back: old code at its edge, residual %.4f of the step at the next", residual);

      // a fall still high by its residual at the next edge decides zero, one period later one
      hold_level(low + 0.5 * (trip_at(8, 0) - low) * residual);
      quiet_edge(4, 0);
      quiet_edge(4, 0);
      expect_decision("level under the residual, next edge", 0);
      quiet_edge(4, 0);
      expect_decision("level under the residual, one period later", 1);
      $display("level at half the residual above code 4: zero at the next edge, one after");

      // pedestal
      hold_level(low + 0.5 * dut.slicer.pedestal_offset);
      quiet_edge(4, 0);
      expect_decision("pedestal off", 0);
      quiet_edge(4, 1);
      expect_trip("edge where the pedestal turns on", low);
      expect_decision("edge where the pedestal turns on", 0);
      repeat (12) quiet_edge(4, 1);
      expect_trip("pedestal on, settled", trip_at(4, 1));
      expect_decision("pedestal on, settled", 1);
      $display("pedestal shifts the trip point by %g V", dut.slicer.trip - low);
      quiet_edge(8, 0);
      hold_level(offset);
    end

    dut.set_parameter("noise", noise, known);
    pattern_errors(ABOVE, errors, level);
    if (errors != 0) $fatal(1, "%0d errors at %g V with %g V rms noise, expected none", errors, ABOVE, noise);
    $display("%g V with %g V rms noise: no errors", ABOVE, noise);

    $display("PASS");
    $finish;
  end
endmodule
