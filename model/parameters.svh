// parameter file reader, included in a testbench that holds `romslicer dut`

string parameter_names [0:8] = '{"squarer_gain", "squarer_knee", "squarer_pole", "shift_gain",
                                 "shift_offset", "trip_offset", "trip_step", "decision_time", "noise"};

task automatic read_parameters(input string path);
  int handle, matched, number, index;
  int seen [0:8];
  string line, name, rest;
  real value;
  bit known;

  handle = $fopen(path, "r");
  if (handle == 0) $fatal(1, "%s: cannot open the parameter file", path);
  for (index = 0; index < 9; index++) seen[index] = 0;

  number = 0;
  while ($fgets(line, handle) > 0) begin
    number++;
    name = "";
    matched = $sscanf(line, "%s %f %s", name, value, rest);
    if (name == "" || name.substr(0, 0) == "#") continue;
    if (matched != 2 || value != value || value * 0.0 != 0.0)
      $fatal(1, "%s:%0d: expected a name and one number", path, number);
    dut.set_parameter(name, value, known);
    if (!known) $fatal(1, "%s:%0d: unknown parameter %s", path, number, name);
    for (index = 0; index < 9; index++)
      if (parameter_names[index] == name) seen[index]++;
  end
  $fclose(handle);

  for (index = 0; index < 9; index++)
    if (seen[index] != 1)
      $fatal(1, "%s: %s is given %0d times, it must be given once", path, parameter_names[index], seen[index]);
endtask
