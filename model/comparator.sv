`timescale 1ps/1fs

module comparator (
    input real in,
    input wire clk,
    input wire [3:0] code,
    output reg q,
    output reg qb
);
  // coefficients, set through romslicer before the first clock edge
  real trip_offset;
  real trip_step;
  real decision_time;
  real noise = 0.0;

  // input at the last decision, without its noise sample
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

  // The input is read one scheduling pass after the edge, because the squarer output
  // may be updated at the same instant and the level must be the one after that update.
  bit strobe = 0;
  always @(posedge clk) strobe <= ~strobe;

  reg decision;

  always @(strobe) begin
    sampled = in;
    if ($isunknown(code))
      decision = 1'bx;
    else if (noise > 0.0)
      decision = in + noise * gaussian() > trip_offset + trip_step * code;
    else
      decision = in > trip_offset + trip_step * code;
    q <= #(decision_time * 1e12) decision;
    qb <= #(decision_time * 1e12) ~decision;
  end
endmodule
