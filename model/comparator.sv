`timescale 1ps/1fs

module comparator (
    input real in,
    input real in_target,
    input real in_rate,
    input real tail,
    input real tail_target,
    input real tail_rate,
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
  real limit;
  real sample_delay;
  real decision_time;
  real noise = 0.0;

  // filtered input, input and trip point, without the memory term, at the last decision
  real sampled;
  real sampled_input;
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
  //
  // Beyond limit the pair steers its whole tail current, so that part of the input enters the
  // pole held at plus or minus limit. limit is fitted to the memory that a strong burst leaves at
  // the next decision, not to the pair's own range, and lies well inside that range, partly
  // because the model's squarer overstates a strong burst. The level shift's tail, which settles
  // toward tail_target at tail_rate, is a few millivolts at most and enters the pole unlimited,
  // which keeps both parts in closed form.
  real start = 0.0, fast = 0.0, level = 0.0, toward = 0.0, speed = 0.0;
  real slow = 0.0, tail_level = 0.0, tail_toward = 0.0, tail_speed = 0.0;
  real last_start = 0.0, last_fast = 0.0, last_level = 0.0, last_toward = 0.0, last_speed = 0.0;
  real last_slow = 0.0, last_tail_level = 0.0, last_tail_toward = 0.0, last_tail_speed = 0.0;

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

  function automatic real limited(input real value);
    return value > limit ? limit : value < -limit ? -limit : value;
  endfunction

  // The pole over a piece whose input is held within the limit. The piece is split where its
  // input crosses a bound, which it does at most twice because it moves one way.
  function automatic real limited_at(input real now, input real from, input real state, input real value,
                                     input real target, input real rate);
    real at, next, own, bound;
    bit crossed;
    own = 2.0 * 3.14159265358979323846 * pole * 1e-12;
    at = from;
    for (int piece = 0; piece < 4 && at < now; piece++) begin
      if ((value >= limit && target >= limit) || (value <= -limit && target <= -limit)) begin
        bound = value > 0.0 ? limit : -limit;
        state = bound + (state - bound) * $exp(-own * (now - at));
        at = now;
      end
      else if (value > limit || value < -limit) begin
        bound = value > 0.0 ? limit : -limit;
        next = at + $ln((value - target) / (bound - target)) / rate;
        crossed = next <= now;
        if (!crossed) next = now;
        state = bound + (state - bound) * $exp(-own * (next - at));
        value = crossed ? bound : target + (value - target) * $exp(-rate * (next - at));
        at = next;
      end
      else begin
        bound = target > 0.0 ? limit : -limit;
        crossed = 0;
        next = now;
        if (target > limit || target < -limit) begin
          next = at + $ln((value - target) / (bound - target)) / rate;
          crossed = next <= now;
          if (!crossed) next = now;
        end
        state = filtered_at(next, at, state, value, target, rate);
        value = crossed ? bound : target + (value - target) * $exp(-rate * (next - at));
        at = next;
      end
    end
    return state;
  endfunction

  // A second change at the same instant only refreshes the piece, so that the piece before it is
  // kept for the sampling instant. The preamp starts settled at its first input.
  always @(in or in_target or in_rate or tail or tail_target or tail_rate or limit) begin
    if ($realtime == 0.0) begin
      fast = limited(in);
      slow = tail;
    end
    else if ($realtime > start) begin
      last_start = start;
      last_fast = fast;
      last_level = level;
      last_toward = toward;
      last_speed = speed;
      last_slow = slow;
      last_tail_level = tail_level;
      last_tail_toward = tail_toward;
      last_tail_speed = tail_speed;
      fast = limited_at($realtime, start, fast, level, toward, speed);
      slow = filtered_at($realtime, start, slow, tail_level, tail_toward, tail_speed);
    end
    start = $realtime;
    level = in;
    toward = in_target;
    speed = in_rate;
    tail_level = tail;
    tail_toward = tail_target;
    tail_speed = tail_rate;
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
    if (instant >= start) begin
      sampled = limited_at(instant, start, fast, level, toward, speed)
                + filtered_at(instant, start, slow, tail_level, tail_toward, tail_speed);
      sampled_input = toward + (level - toward) * $exp(-speed * (instant - start))
                      + tail_toward + (tail_level - tail_toward) * $exp(-tail_speed * (instant - start));
    end
    else if (instant >= last_start) begin
      sampled = limited_at(instant, last_start, last_fast, last_level, last_toward, last_speed)
                + filtered_at(instant, last_start, last_slow, last_tail_level, last_tail_toward, last_tail_speed);
      sampled_input = last_toward + (last_level - last_toward) * $exp(-last_speed * (instant - last_start))
                      + last_tail_toward
                      + (last_tail_level - last_tail_toward) * $exp(-last_tail_speed * (instant - last_start));
    end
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
