`timescale 1ps/1fs

module comparator (
    input real in,
    input real in_target,
    input real in_rate,
    input wire clk,
    input wire [3:0] code,
    input wire pedestal,
    output reg q,
    output reg qb
);
  // coefficients, set through romslicer before the first clock edge
  real trip_offset;
  real trip_step;
  real trip_memory;
  real pedestal_offset;
  real code_delay;
  real bias_kick;
  real bias_time;
  real pole;
  real sample_delay;
  real decision_time;
  real noise = 0.0;

  // filtered input and trip point, without the memory term, at the last decision
  real sampled;
  real trip;

  // Gaussian samples by Box-Muller on a 64-bit linear congruential generator (Knuth's
  // MMIX constants). Only its upper 53 bits are used, whose pairs are fine enough for
  // the tails that set a bit error ratio near 1e-7.
  bit [63:0] state = 64'd1;
  bit spare_ready = 0;
  real spare;

  task automatic seed_noise(input longint seed);
    state = seed;
    spare_ready = 0;
  endtask

  // in (0, 1], so the logarithm below stays finite
  function real uniform();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(state[63:11]) + 1.0) * 2.0 ** -53;
  endfunction

  function real gaussian();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * 3.14159265358979323846 * uniform();
    spare = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  // The preamp is one pole on the input, and the latch decides on its output sample_delay
  // after the clock edge, which may be slightly negative. The input settles toward
  // in_target at in_rate between its steps, so the pole is solved exactly over each piece,
  // and the piece before the last step is kept for a sampling instant that falls in it.
  real start = 0.0, filtered = 0.0, level = 0.0, toward = 0.0, speed = 0.0;
  real last_start = 0.0, last_filtered = 0.0, last_level = 0.0, last_toward = 0.0, last_speed = 0.0;

  function automatic real filtered_at(input real now, input real from, input real state, input real value,
                                      input real target, input real rate);
    real span, own, ratio, input_decay, state_decay;
    span = now - from;
    own = 2.0 * 3.14159265358979323846 * pole * 1e-12;
    input_decay = $exp(-rate * span);
    state_decay = $exp(-own * span);
    if ($abs(own - rate) < 1e-9 * own)
      return target + (state - target) * state_decay + (value - target) * own * span * state_decay;
    ratio = own / (own - rate);
    return target + (value - target) * ratio * input_decay + (state - target - (value - target) * ratio) * state_decay;
  endfunction

  // the preamp starts settled at its first input
  always @(in or in_target or in_rate) begin
    last_start = start;
    last_filtered = filtered;
    last_level = level;
    last_toward = toward;
    last_speed = speed;
    filtered = $realtime == 0.0 ? in : filtered_at($realtime, start, filtered, level, toward, speed);
    start = $realtime;
    level = in;
    toward = in_target;
    speed = in_rate;
  end

  // The threshold term trip_step code + pedestal_offset pedestal starts to move code_delay
  // after its inputs change (the flip-flop and buffer ahead of the switches) and settles through
  // the preamp pole. Each change is a step of its own, summed in closed form. A step older
  // than SETTLED time constants is folded into the base, which holds a settled code.
  //
  // Every unit source of the term shares the bias line, which a switch kicks as it opens or
  // closes. The term is scaled by 1 - b, where b steps by bias_kick for each unit switched off,
  // less each unit switched on (the pedestal is six units), and decays with bias_time. The
  // product of the piecewise term and b is a sum of exponentials, each of which enters the pole
  // at a step, so it is summed in closed form as well.
  localparam int STEPS = 64;
  localparam real SETTLED = 40.0;
  localparam int PEDESTAL_UNITS = 6;
  real step_start [STEPS];
  logic [3:0] step_code [STEPS];
  logic step_pedestal [STEPS];
  int steps = 0;
  logic [3:0] base_code = 4'bx;
  logic base_pedestal = 1'bx;
  real base_since = 0.0;
  logic [3:0] noted_code = 4'bx;
  logic noted_pedestal = 1'bx;
  bit noted = 0;

  // tested signal by signal, because Icarus 13 gave a wrong $isunknown of a concatenation
  function automatic bit unknown(input logic [3:0] value, input logic switched);
    return $isunknown(value) || $isunknown(switched);
  endfunction

  function automatic real goal(input logic [3:0] value, input logic switched);
    return trip_step * value + (switched ? pedestal_offset : 0.0);
  endfunction

  function automatic int units(input logic [3:0] value, input logic switched);
    return value + (switched ? PEDESTAL_UNITS : 0);
  endfunction

  // the pole's response, age ps after its start, to a unit exponential of the bias line
  function automatic real bias_response(input real age);
    real own, decay;
    own = 2.0 * 3.14159265358979323846 * pole * 1e-12;
    decay = 1.0 / (bias_time * 1e12);
    if ($abs(own - decay) < 1e-9 * own) return own * age * $exp(-own * age);
    return own / (own - decay) * ($exp(-decay * age) - $exp(-own * age));
  endfunction

  // Called on every change and again at each decision, because a value given at time zero by
  // a declaration raises no event. An unknown code leaves the term unknown; the first known
  // code is taken as settled.
  task automatic note_code(input bit changed);
    real now;
    if (noted && code === noted_code && pedestal === noted_pedestal) return;
    now = changed || noted ? $realtime : 0.0;
    noted = 1;
    noted_code = code;
    noted_pedestal = pedestal;
    if (steps == 0 && unknown(base_code, base_pedestal)) begin
      base_code = code;
      base_pedestal = pedestal;
      base_since = now + code_delay * 1e12;
    end
    else begin
      if (steps == STEPS) $fatal(1, "more than %0d code steps within %0g time constants", STEPS, SETTLED);
      step_start[steps] = now + code_delay * 1e12;
      step_code[steps] = code;
      step_pedestal[steps] = pedestal;
      steps++;
    end
  endtask

  always @(code or pedestal) note_code(1);

  task automatic term_at(input real instant, output real total, output bit known);
    real own, longest, previous, next, bias, kicked, since;
    int previous_units;
    own = 2.0 * 3.14159265358979323846 * pole * 1e-12;
    longest = bias_time * 1e12 > 1.0 / own ? bias_time * 1e12 : 1.0 / own;
    while (steps > 0 && instant - step_start[0] > SETTLED * longest) begin
      base_code = step_code[0];
      base_pedestal = step_pedestal[0];
      base_since = step_start[0];
      for (int k = 1; k < steps; k++) begin
        step_start[k - 1] = step_start[k];
        step_code[k - 1] = step_code[k];
        step_pedestal[k - 1] = step_pedestal[k];
      end
      steps--;
    end
    known = !unknown(base_code, base_pedestal) && instant >= base_since;
    total = known ? goal(base_code, base_pedestal) : 0.0;
    previous = total;
    previous_units = known ? units(base_code, base_pedestal) : 0;
    bias = 0.0;
    since = base_since;
    for (int k = 0; k < steps && step_start[k] <= instant; k++) begin
      if (unknown(step_code[k], step_pedestal[k])) known = 0;
      if (known) begin
        next = goal(step_code[k], step_pedestal[k]);
        bias *= $exp(-(step_start[k] - since) / (bias_time * 1e12));
        kicked = bias + bias_kick * (previous_units - units(step_code[k], step_pedestal[k]));
        total += (next - previous) * (1.0 - $exp(-own * (instant - step_start[k])))
                 - (next * kicked - previous * bias) * bias_response(instant - step_start[k]);
        previous = next;
        previous_units = units(step_code[k], step_pedestal[k]);
        bias = kicked;
        since = step_start[k];
      end
    end
  endtask

  real edge_time;
  bit strobe = 0;
  always @(posedge clk) begin
    edge_time = $realtime;
    strobe <= #((sample_delay > 0.0 ? sample_delay : 0.0) * 1e12) ~strobe;
  end

  reg decision;

  always @(strobe) begin
    real instant, threshold, term;
    bit known;
    instant = edge_time + sample_delay * 1e12;
    if (instant >= start) sampled = filtered_at(instant, start, filtered, level, toward, speed);
    else if (instant >= last_start)
      sampled = filtered_at(instant, last_start, last_filtered, last_level, last_toward, last_speed);
    else $fatal(1, "two input steps between the sampling instant and %0t", $realtime);

    note_code(0);
    term_at(instant, term, known);
    trip = trip_offset + term;

    // a decided one leaves the next trip point higher by trip_memory
    threshold = trip + (q === 1'b1 ? trip_memory : 0.0);
    if (!known)
      decision = 1'bx;
    else if (noise > 0.0)
      decision = sampled + noise * gaussian() > threshold;
    else
      decision = sampled > threshold;
    q <= #((edge_time + decision_time * 1e12) - $realtime) decision;
    qb <= #((edge_time + decision_time * 1e12) - $realtime) ~decision;
  end
endmodule
