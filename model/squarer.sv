`timescale 1ps/1fs

module squarer (
    input real envelope,
    output real out,
    output real target,
    output real rate
);
  localparam real PI = 3.14159265358979323846;

  real gain;
  real knee;
  real pole;
  real since = 0.0;

  initial begin
    out = 0.0;
    target = 0.0;
  end

  // per picosecond
  always @(pole) rate = 2.0 * PI * pole * 1e-12;

  function real drive(input real amplitude);
    drive = gain * amplitude * amplitude / (1.0 + amplitude * amplitude / (knee * knee));
  endfunction

  // Between envelope steps the output settles toward target at rate, so the blocks
  // after it can follow it in closed form without a time step.
  always @(envelope) begin
    out = target + (out - target) * $exp((since - $realtime) * rate);
    since = $realtime;
    target = drive(envelope);
  end
endmodule
