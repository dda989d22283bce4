`timescale 1ps/1fs

module comparator (
    input real in,
    input real in_target,
    input real in_rate,
    input wire clk,
    input wire [3:0] code,
    output reg q,
    output reg qb
);
  // coefficients, set through romslicer before the first clock edge
  real trip_offset;
  real trip_step;
  real trip_memory;
  real pole;
  real sample_delay;
  real decision_time;
  real noise = 0.0;

  // filtered input at the last decision, without its noise sample
  real sampled;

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

  real edge_time;
  bit strobe = 0;
  always @(posedge clk) begin
    edge_time = $realtime;
    strobe <= #((sample_delay > 0.0 ? sample_delay : 0.0) * 1e12) ~strobe;
  end

  reg decision;

  always @(strobe) begin
    real instant, threshold;
    instant = edge_time + sample_delay * 1e12;
    if (instant >= start) sampled = filtered_at(instant, start, filtered, level, toward, speed);
    else if (instant >= last_start)
      sampled = filtered_at(instant, last_start, last_filtered, last_level, last_toward, last_speed);
    else $fatal(1, "two input steps between the sampling instant and %0t", $realtime);

    // a decided one leaves the next trip point higher by trip_memory
    threshold = trip_offset + trip_step * code + (q === 1'b1 ? trip_memory : 0.0);
    if ($isunknown(code))
      decision = 1'bx;
    else if (noise > 0.0)
      decision = sampled + noise * gaussian() > threshold;
    else
      decision = sampled > threshold;
    q <= #((edge_time + decision_time * 1e12) - $realtime) decision;
    qb <= #((edge_time + decision_time * 1e12) - $realtime) ~decision;
  end
endmodule
