`timescale 1ps/1fs

module levelshift (
    input real in,
    input real in_target,
    output real out,
    output real out_target,
    output real tail,
    output real tail_target,
    output real tail_rate
);
  real gain;
  real offset;
  real tail_gain;
  real tail_time;

  // The tail is tail_gain times the squarer's drive through one pole of time constant tail_time.
  // It is handed on as its value now, its target and its rate, so that the comparator can follow
  // it in closed form. A change of tail_time is taken from the instant it is made.
  real memory = 0.0, memory_target = 0.0, memory_rate = 0.0, since = 0.0;

  always @(in or in_target or gain or offset or tail_gain or tail_time) begin
    memory = memory_target + (memory - memory_target) * $exp(-($realtime - since) * memory_rate);
    since = $realtime;
    memory_target = in_target;
    memory_rate = tail_time > 0.0 ? 1e-12 / tail_time : 0.0;

    out = gain * in + offset;
    out_target = gain * in_target + offset;
    tail = gain * tail_gain * memory;
    tail_target = gain * tail_gain * memory_target;
    tail_rate = memory_rate;
  end
endmodule
