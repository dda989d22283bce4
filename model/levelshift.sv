`timescale 1ps/1fs

module levelshift (
    input real in,
    output real out
);
  real gain;
  real offset;

  assign out = gain * in + offset;
endmodule
