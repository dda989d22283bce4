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
  localparam real STRONG = 0.400;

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

  // quiet edges until the model has folded every step into its settled base
  task automatic settle();
    real longest;
    longest = dut.slicer.bias_time > 1.0 / (2.0 * PI * dut.slicer.pole) ? dut.slicer.bias_time
                                                                        : 1.0 / (2.0 * PI * dut.slicer.pole);
    repeat ($rtoi(dut.slicer.SETTLED * longest * 1e12 / PERIOD) + 2) quiet_edge(code, pedestal);
  endtask

  // the comparator input moved to level, then left to settle
  task automatic hold_level(input real level);
    bit known;
    dut.set_parameter("shift_offset", level, known);
    settle();
  endtask

  // units on the bias line, the pedestal being six
  function automatic int units(input int value, input bit switched);
    return value + (switched ? 6 : 0);
  endfunction

  function automatic real trip_at(input int value, input bit switched);
    return dut.slicer.trip_offset + dut.slicer.trip_step * value + (switched ? dut.slicer.pedestal_offset : 0.0);
  endfunction

  task automatic expect_trip(input string what, input real expected);
    if ($abs(dut.slicer.trip - expected) > 1e-9 * $abs(expected) + 1e-15)
      $fatal(1, "%s: trip point %.12e V, expected %.12e V", what, dut.slicer.trip, expected);
  endtask

  // One step from a settled code, read periods edges after the edge that made it: the pole's
  // residual of the step, less the bias line's kick on the new term. The kick decays at rate
  // decay and enters the pole at rate own, so its share at the sampling instant is
  // own / (own - decay) (exp(-decay s) - exp(-own s)).
  function automatic real stepped_trip(input int from, input bit from_pedestal, input int to, input bit to_pedestal,
                                       input int periods);
    real age, own, decay, kick, after;
    age = periods * PERIOD - dut.slicer.code_delay * 1e12 + dut.slicer.sample_delay * 1e12;
    own = 2.0 * PI * dut.slicer.pole * 1e-12;
    decay = 1.0 / (dut.slicer.bias_time * 1e12);
    kick = dut.slicer.bias_kick * (units(from, from_pedestal) - units(to, to_pedestal));
    after = trip_at(to, to_pedestal) - dut.slicer.trip_offset;
    return trip_at(to, to_pedestal) + (trip_at(from, from_pedestal) - trip_at(to, to_pedestal)) * $exp(-own * age)
           - kick * after * own / (own - decay) * ($exp(-decay * age) - $exp(-own * age));
  endfunction

  // The threshold term by numerical integration of the pole, from a settled code through steps
  // at the given starts, as a check on the model's closed form: RK4 over each piece between
  // steps, at most 1 ps a step.
  localparam int MOST = 8;
  real path_start [MOST];
  int path_code [MOST];
  bit path_pedestal [MOST];
  int path_steps;

  // input of the pole after the steps up to last, at a time at or after the start of that step
  function automatic real driven(input real at, input int last, input int settled_code, input bit settled_pedestal);
    real bias, value;
    int previous;
    bias = 0.0;
    value = trip_at(settled_code, settled_pedestal) - dut.slicer.trip_offset;
    previous = units(settled_code, settled_pedestal);
    for (int k = 0; k <= last; k++) begin
      bias += dut.slicer.bias_kick * (previous - units(path_code[k], path_pedestal[k]))
              * $exp(-(at - path_start[k]) / (dut.slicer.bias_time * 1e12));
      previous = units(path_code[k], path_pedestal[k]);
      value = trip_at(path_code[k], path_pedestal[k]) - dut.slicer.trip_offset;
    end
    return dut.slicer.trip_offset + (1.0 - bias) * value;
  endfunction

  function automatic real integrated_trip(input real instant, input int settled_code, input bit settled_pedestal);
    real own, state, from, to, span, slope1, slope2, slope3, slope4, at, half;
    int pieces;
    own = 2.0 * PI * dut.slicer.pole * 1e-12;
    state = trip_at(settled_code, settled_pedestal);
    for (int k = 0; k < path_steps && path_start[k] < instant; k++) begin
      from = path_start[k];
      to = k + 1 < path_steps && path_start[k + 1] < instant ? path_start[k + 1] : instant;
      pieces = $rtoi(to - from) + 1;
      span = (to - from) / pieces;
      for (int n = 0; n < pieces; n++) begin
        at = from + n * span;
        half = driven(at + 0.5 * span, k, settled_code, settled_pedestal);
        slope1 = own * (driven(at, k, settled_code, settled_pedestal) - state);
        slope2 = own * (half - (state + 0.5 * span * slope1));
        slope3 = own * (half - (state + 0.5 * span * slope2));
        slope4 = own * (driven(at + span, k, settled_code, settled_pedestal) - (state + span * slope3));
        state += span * (slope1 + 2.0 * slope2 + 2.0 * slope3 + slope4) / 6.0;
      end
    end
    return state;
  endfunction

  task automatic expect_near(input string what, input real expected);
    if ($abs(dut.slicer.trip - expected) > 1e-9)
      $fatal(1, "%s: trip point %.12e V, integrated %.12e V", what, dut.slicer.trip, expected);
  endtask

  task automatic expect_decision(input string what, input logic expected);
    if (q !== expected || qb !== ~expected) $fatal(1, "%s: q %b qb %b, expected q %b", what, q, qb, expected);
  endtask

  // The chain by numerical integration of its three poles (the squarer's, the tail's and the
  // preamp's), with the preamp input held within the limit, as a check on the closed form: RK4 at
  // 0.25 ps a step at most, between instants at which the drive steps.
  real square, memory, preamp;

  function automatic real limited(input real value);
    return value > dut.slicer.limit ? dut.slicer.limit : value < -dut.slicer.limit ? -dut.slicer.limit : value;
  endfunction

  function automatic real preamp_input(input real square_value, input real memory_value);
    return dut.shift.gain * (square_value + dut.shift.tail_gain * memory_value) + dut.shift.offset;
  endfunction

  task automatic slopes(input real drive, input real square_value, input real memory_value, input real preamp_value,
                        output real square_slope, output real memory_slope, output real preamp_slope);
    square_slope = 2.0 * PI * dut.front.pole * 1e-12 * (drive - square_value);
    memory_slope = 1e-12 / dut.shift.tail_time * (drive - memory_value);
    preamp_slope = 2.0 * PI * dut.slicer.pole * 1e-12
                   * (limited(dut.shift.gain * square_value + dut.shift.offset)
                      + dut.shift.gain * dut.shift.tail_gain * memory_value - preamp_value);
  endtask

  task automatic integrate(input real from, input real to, input real drive);
    real span, s1, m1, p1, s2, m2, p2, s3, m3, p3, s4, m4, p4;
    int pieces;
    pieces = $rtoi((to - from) / 0.25) + 1;
    span = (to - from) / pieces;
    repeat (pieces) begin
      slopes(drive, square, memory, preamp, s1, m1, p1);
      slopes(drive, square + 0.5 * span * s1, memory + 0.5 * span * m1, preamp + 0.5 * span * p1, s2, m2, p2);
      slopes(drive, square + 0.5 * span * s2, memory + 0.5 * span * m2, preamp + 0.5 * span * p2, s3, m3, p3);
      slopes(drive, square + span * s3, memory + span * m3, preamp + span * p3, s4, m4, p4);
      square += span * (s1 + 2.0 * s2 + 2.0 * s3 + s4) / 6.0;
      memory += span * (m1 + 2.0 * m2 + 2.0 * m3 + m4) / 6.0;
      preamp += span * (p1 + 2.0 * p2 + 2.0 * p3 + p4) / 6.0;
    end
  endtask

  // One burst from a settled quiet input, then quiet edges, each sampled level and preamp input
  // against the integration. Returns the level at the first edge after the burst.
  task automatic strong_burst(input string what, input real amplitude, input int edges, output real after);
    real start, drive, instant, since, settling;
    logic decided;
    settling = 40.0 * dut.shift.tail_time * 1e12;
    if (settling < 40.0 * 1e12 / (2.0 * PI * dut.front.pole)) settling = 40.0 * 1e12 / (2.0 * PI * dut.front.pole);
    repeat ($rtoi(settling / PERIOD) + 2) quiet_edge(code, pedestal);
    settle();
    square = 0.0;
    memory = 0.0;
    preamp = limited(dut.shift.offset);
    drive = dut.front.gain * amplitude ** 2 / (1.0 + (amplitude / dut.front.knee) ** 2);
    start = $realtime;
    integrate(start, start + EDGE / 2, 0.0);
    integrate(start + EDGE / 2, start + BURST - EDGE / 2, drive);
    since = start + BURST - EDGE / 2;
    for (int k = 0; k <= edges; k++) begin
      bit_period(k == 0, amplitude, decided);
      instant = edge_time + dut.slicer.sample_delay * 1e12;
      integrate(since, instant, 0.0);
      since = instant;
      if ($abs(dut.slicer.sampled - preamp) > 1e-9)
        $fatal(1, "%s, edge %0d after the burst: level %.12e V, integrated %.12e V", what, k, dut.slicer.sampled,
               preamp);
      if ($abs(dut.slicer.sampled_input - preamp_input(square, memory)) > 1e-9)
        $fatal(1, "%s, edge %0d after the burst: preamp input %.12e V, integrated %.12e V", what, k,
               dut.slicer.sampled_input, preamp_input(square, memory));
      if (k == 1) after = preamp - limited(dut.shift.offset);
    end
    $display("%s: %.4f mV left at the next edge, closed form within 1 nV of the integration", what, after * 1e3);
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
    real level, expected, noise, limit, tail_gain, tail_time;
    bit known;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params=FILE");
    read_parameters(path);
    noise = dut.slicer.noise;
    limit = dut.slicer.limit;
    tail_gain = dut.shift.tail_gain;
    tail_time = dut.shift.tail_time;
    dut.set_parameter("noise", 0.0, known);
    dut.seed_noise(1);

    // the closed forms of the first checks hold the two poles alone
    dut.set_parameter("preamp_limit", 10.0, known);
    dut.set_parameter("tail_gain", 0.0, known);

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
    dut.set_parameter("preamp_limit", limit, known);
    dut.set_parameter("tail_gain", tail_gain, known);

    if (errors != 0) $fatal(1, "%0d errors at %g V, expected none", errors, ABOVE);
    $display("%g V: no errors", ABOVE);
    if ($abs(q_delay - dut.slicer.decision_time * 1e12) > 1e-3)
      $fatal(1, "q changes %g ps after the edge, decision_time is %g ps", q_delay, dut.slicer.decision_time * 1e12);
    $display("q changes %g ps after the edge", q_delay);

    // below the trip point every one is lost
    pattern_errors(BELOW, errors, level);
    if (errors != 8) $fatal(1, "%0d errors at %g V, expected the 8 ones", errors, BELOW);
    $display("%g V: the 8 ones lost", BELOW);

    // code path: a step starts code_delay after its edge, settles through the preamp pole and
    // kicks the bias line by the units it switches
    begin
      real low, offset, level, first, second;
      offset = dut.shift.offset;
      low = trip_at(4, 0);

      hold_level(low + 0.003);
      quiet_edge(4, 0);
      expect_trip("edge where the code falls from 8 to 4", trip_at(8, 0));
      expect_decision("edge where the code falls from 8 to 4", 0);
      quiet_edge(4, 0);
      expect_trip("next edge after the fall", stepped_trip(8, 0, 4, 0, 1));
      expect_decision("next edge after the fall", 1);
      quiet_edge(4, 0);
      expect_trip("second edge after the fall", stepped_trip(8, 0, 4, 0, 2));
      settle();
      quiet_edge(8, 0);
      expect_trip("edge where the code rises from 4 to 8", low);
      expect_decision("edge where the code rises from 4 to 8", 1);
      quiet_edge(8, 0);
      expect_trip("next edge after the rise", stepped_trip(4, 0, 8, 0, 1));
      expect_decision("next edge after the rise", 0);
      quiet_edge(8, 0);
      expect_trip("second edge after the rise", stepped_trip(4, 0, 8, 0, 2));
      $display("code step 8 to 4 and back: old code at its edge, %.4f and %.4f mV from the settled trip point after the rise",
               (stepped_trip(4, 0, 8, 0, 1) - trip_at(8, 0)) * 1e3, (stepped_trip(4, 0, 8, 0, 2) - trip_at(8, 0)) * 1e3);

      // a level between the trip points of the next two edges after a fall, read after a zero
      first = stepped_trip(8, 0, 4, 0, 1);
      second = stepped_trip(8, 0, 4, 0, 2);
      if ($abs(first - second) < 1e-5) $fatal(1, "the next two edges after a fall are within 10 uV");
      level = 0.5 * (first + second);
      hold_level(level);
      quiet_edge(4, 0);
      expect_decision("level between the next two trip points, edge of the fall", 0);
      quiet_edge(4, 0);
      expect_decision("level between the next two trip points, next edge", level > first);
      quiet_edge(4, 0);
      expect_decision("level between the next two trip points, second edge",
                      level > second + (level > first ? dut.slicer.trip_memory : 0.0));
      $display("level between the next two trip points after a fall: %0d, then %0d", level > first,
               level > second + (level > first ? dut.slicer.trip_memory : 0.0));

      // pedestal, six units
      hold_level(low + 0.5 * dut.slicer.pedestal_offset);
      quiet_edge(4, 0);
      settle();
      expect_decision("pedestal off", 0);
      quiet_edge(4, 1);
      expect_trip("edge where the pedestal turns on", low);
      expect_decision("edge where the pedestal turns on", 0);
      quiet_edge(4, 1);
      expect_trip("next edge after the pedestal turns on", stepped_trip(4, 0, 4, 1, 1));
      settle();
      expect_trip("pedestal on, settled", trip_at(4, 1));
      expect_decision("pedestal on, settled", 1);
      $display("pedestal shifts the trip point by %g V", dut.slicer.trip - low);

      // steps within the bias line's decay, against a numerical integration of the pole
      hold_level(offset);
      quiet_edge(4, 0);
      settle();
      path_steps = 0;
      foreach (path_code[k]) path_code[k] = 0;
      begin
        int codes [3];
        bit pedestals [3];
        codes = '{12, 3, 3};
        pedestals = '{1, 1, 0};
        for (int k = 0; k < 3; k++) begin
          quiet_edge(codes[k], pedestals[k]);
          path_start[k] = edge_time + dut.slicer.code_delay * 1e12;
          path_code[k] = codes[k];
          path_pedestal[k] = pedestals[k];
          path_steps = k + 1;
          if (k > 0) expect_near($sformatf("edge of step %0d of three", k + 1),
                                 integrated_trip(edge_time + dut.slicer.sample_delay * 1e12, 4, 0));
        end
        repeat (2) begin
          quiet_edge(3, 0);
          expect_near("edge after three steps", integrated_trip(edge_time + dut.slicer.sample_delay * 1e12, 4, 0));
        end
      end
      $display("steps 4 to 12 and 3 with the pedestal, then 3 without: closed form within 1 nV of the integration");
      quiet_edge(8, 0);
      hold_level(offset);
    end

    // strong bursts through the limit and the tail
    begin
      real offset, left, linear, lowered;
      offset = dut.shift.offset;
      strong_burst("400 mV burst", STRONG, 3, left);
      dut.set_parameter("preamp_limit", 10.0, known);
      strong_burst("400 mV burst, no limit", STRONG, 1, linear);
      if (!(linear > left + 1e-3)) $fatal(1, "the limit takes %g V from the memory of a strong burst", linear - left);
      dut.set_parameter("preamp_limit", limit, known);
      dut.set_parameter("tail_gain", -0.07, known);
      dut.set_parameter("tail_time", 20e-9, known);
      strong_burst("400 mV burst, tail of -7 percent over 20 ns", STRONG, 3, lowered);
      if (!(lowered < left - 1e-3)) $fatal(1, "a negative tail raises the level after a strong burst");
      dut.set_parameter("tail_gain", 0.05, known);
      dut.set_parameter("tail_time", 3e-9, known);
      strong_burst("400 mV burst, tail of 5 percent over 3 ns", STRONG, 3, level);
      dut.set_parameter("tail_gain", tail_gain, known);
      dut.set_parameter("tail_time", tail_time, known);
      hold_level(-1.5 * limit);
      strong_burst("400 mV burst from below the lower bound", STRONG, 2, level);
      hold_level(offset);
      strong_burst("burst within the limit", $sqrt(0.5 * limit / (dut.shift.gain * dut.front.gain)), 2, level);
    end

    dut.set_parameter("noise", noise, known);
    pattern_errors(ABOVE, errors, level);
    if (errors != 0) $fatal(1, "%0d errors at %g V with %g V rms noise, expected none", errors, ABOVE, noise);
    $display("%g V with %g V rms noise: no errors", ABOVE, noise);

    $display("PASS");
    $finish;
  end
endmodule
