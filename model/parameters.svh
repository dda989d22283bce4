// parameter file reader, included in a testbench that holds `romslicer dut`

localparam int PARAMETER_COUNT = 19;

function automatic string parameter_name(input int index);
  case (index)
    0: return "squarer_gain";
    1: return "squarer_knee";
    2: return "squarer_pole";
    3: return "shift_gain";
    4: return "shift_offset";
    5: return "tail_gain";
    6: return "tail_time";
    7: return "trip_offset";
    8: return "trip_step";
    9: return "trip_memory";
    10: return "pedestal_offset";
    11: return "comparator_pole";
    12: return "preamp_limit";
    13: return "code_delay";
    14: return "bias_kick";
    15: return "bias_time";
    16: return "sample_delay";
    17: return "decision_time";
    default: return "noise";
  endcase
endfunction

task automatic read_parameters(input string path);
  int handle, matched, number, index;
  int seen [0:PARAMETER_COUNT - 1];
  reg [8 * 256 - 1:0] line;
  string name, rest;
  real value;
  bit known;

  handle = $fopen(path, "r");
  if (handle == 0) $fatal(1, "%s: cannot open the parameter file", path);
  for (index = 0; index < PARAMETER_COUNT; index++) seen[index] = 0;

  number = 0;
  while ($fgets(line, handle) > 0) begin
    number++;
    name = "";
    matched = $sscanf(line, "%s %f %s", name, value, rest);
    if (name != "" && name.substr(0, 0) != "#") begin
      if (matched != 2 || value != value || value * 0.0 != 0.0)
        $fatal(1, "%s:%0d: expected a name and one number", path, number);
      dut.set_parameter(name, value, known);
      if (!known) $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
      for (index = 0; index < PARAMETER_COUNT; index++)
        if (parameter_name(index) == name) seen[index]++;
    end
  end
  $fclose(handle);

  for (index = 0; index < PARAMETER_COUNT; index++)
    if (seen[index] != 1)
      $fatal(1, "%s: %s is given %0d times, it must be given once", path, parameter_name(index), seen[index]);
  if (!(dut.slicer.bias_time > 0.0)) $fatal(1, "%s: bias_time must be positive", path);
  if (!(dut.shift.tail_time > 0.0)) $fatal(1, "%s: tail_time must be positive", path);
  if (!(dut.slicer.limit > 0.0)) $fatal(1, "%s: preamp_limit must be positive", path);
endtask
