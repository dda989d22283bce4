`timescale 1ps/1fs

module romslicer (
    input real envelope,
    input wire clk,
    input wire [3:0] code,
    input wire pedestal,
    output wire q,
    output wire qb
);
  real square, square_target, square_rate;
  real shifted, shifted_target;
  real tail, tail_target, tail_rate;

  squarer front (.envelope(envelope), .out(square), .target(square_target), .rate(square_rate));
  levelshift shift (.in(square), .in_target(square_target), .out(shifted), .out_target(shifted_target),
                    .tail(tail), .tail_target(tail_target), .tail_rate(tail_rate));
  comparator slicer (.in(shifted), .in_target(shifted_target), .in_rate(square_rate), .tail(tail),
                     .tail_target(tail_target), .tail_rate(tail_rate), .clk(clk), .code(code), .pedestal(pedestal),
                     .q(q), .qb(qb));

  // one entry of the parameter file; known is cleared for a name the chain does not have
  task automatic set_parameter(input string name, input real value, output bit known);
    known = 1;
    if (name == "squarer_gain") front.gain = value;
    else if (name == "squarer_knee") front.knee = value;
    else if (name == "squarer_pole") front.pole = value;
    else if (name == "shift_gain") shift.gain = value;
    else if (name == "shift_offset") shift.offset = value;
    else if (name == "tail_gain") shift.tail_gain = value;
    else if (name == "tail_time") shift.tail_time = value;
    else if (name == "trip_offset") slicer.trip_offset = value;
    else if (name == "trip_step") slicer.trip_step = value;
    else if (name == "trip_memory") slicer.trip_memory = value;
    else if (name == "pedestal_offset") slicer.pedestal_offset = value;
    else if (name == "comparator_pole") slicer.pole = value;
    else if (name == "preamp_limit") slicer.limit = value;
    else if (name == "code_delay") slicer.code_delay = value;
    else if (name == "bias_kick") slicer.bias_kick = value;
    else if (name == "bias_time") slicer.bias_time = value;
    else if (name == "sample_delay") slicer.sample_delay = value;
    else if (name == "decision_time") slicer.decision_time = value;
    else if (name == "noise") slicer.noise = value;
    else known = 0;
  endtask

  task automatic seed_noise(input longint seed);
    slicer.seed_noise(seed);
  endtask
endmodule
