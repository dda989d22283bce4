`timescale 1ps/1fs

module levelshift (
    input real in,
    input real in_target,
    output real out,
    output real out_target
);
  real gain;
  real offset;

  assign out = gain * in + offset;
  assign out_target = gain * in_target + offset;
endmodule
