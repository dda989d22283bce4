`timescale 1ps/1fs

module squarer (
    input real envelope,
    output real out
);
  localparam real PI = 3.14159265358979323846;

  // coefficients, set through romslicer at time zero
  real gain;
  real knee;
  real pole;
  real phase;
  real step = 0.0;

  real target = 0.0;
  real level = 0.0;
  real since = 0.0;
  real rate;

  function real drive(input real amplitude);
    drive = gain * amplitude * amplitude / (1.0 + amplitude * amplitude / (knee * knee));
  endfunction

  // pole state brought to the present, in closed form
  task advance;
    real now;
    begin
      now = $realtime;
      level = target + (level - target) * $exp((since - now) * rate);
      since = now;
      out = level;
    end
  endtask

  always @(envelope) begin
    advance;
    target = drive(envelope);
  end

  // The output is also brought up to date on the grid phase + k step. The testbench
  // lays the grid on the clock edges, so the comparator reads the exact level there.
  initial begin
    wait (step > 0.0);
    if ($realtime != 0.0) $fatal(1, "the squarer grid must be set at time zero");
    rate = 2.0 * PI * pole * 1e-12;
    #(phase * 1e12);
    forever begin
      advance;
      #(step * 1e12);
    end
  end
endmodule
