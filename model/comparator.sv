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
  // after the clock edge. The input settles toward in_target at in_rate between its
  // steps, so the pole is solved exactly over each piece.
  real filtered = 0.0;
  real since = 0.0;
  real level = 0.0;
  real toward = 0.0;
  real speed = 0.0;

  task advance;
    real span, own, ratio, input_decay, state_decay;
    begin
      span = $realtime - since;
      own = 2.0 * 3.14159265358979323846 * pole * 1e-12;
      input_decay = $exp(-speed * span);
      state_decay = $exp(-own * span);
      if ($abs(own - speed) < 1e-9 * own)
        filtered = toward + (filtered - toward) * state_decay + (level - toward) * own * span * state_decay;
      else begin
        ratio = own / (own - speed);
        filtered = toward + (level - toward) * ratio * input_decay
                + (filtered - toward - (level - toward) * ratio) * state_decay;
      end
      level = toward + (level - toward) * input_decay;
      since = $realtime;
    end
  endtask

  // the preamp starts settled at its first input
  always @(in or in_target or in_rate) begin
    advance;
    if ($realtime == 0.0) filtered = in;
    level = in;
    toward = in_target;
    speed = in_rate;
  end

  bit strobe = 0;
  always @(posedge clk) strobe <= #(sample_delay * 1e12) ~strobe;

  reg decision;

  always @(strobe) begin
    advance;
    sampled = filtered;
    if ($isunknown(code))
      decision = 1'bx;
    else if (noise > 0.0)
      decision = filtered + noise * gaussian() > trip_offset + trip_step * code;
    else
      decision = filtered > trip_offset + trip_step * code;
    q <= #((decision_time - sample_delay) * 1e12) decision;
    qb <= #((decision_time - sample_delay) * 1e12) ~decision;
  end
endmodule
