current_design threshold_search
source /opt/signoff/sdc.tcl

set clk_period 4.0
create_clock -name clk -period $clk_period [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rstn search code[*]}]
# q leaves the SR latch through a 1 um / 0.5 um inverter, about the size of inv_1
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports q]

# Each code output is loaded by the gates of its preamp switch and of the dummy copy,
# 1.49 fF per um of width at l = 0.13 um, with 4 fF of wire on top.
set_load 0.0100 [get_ports {trim[3]}]
set_load 0.0070 [get_ports {trim[2]}]
set_load 0.0055 [get_ports {trim[1]}]
set_load 0.0055 [get_ports {trim[0]}]
set_load 0.0085 [get_ports pedestal]
set_load 0.0100 [get_ports ready]

# The comparator's clock and this block's registers are taken to be balanced by the tree
# above, so port delays count from the mean clock arrival at the registers once the
# tree is built (before it, from the ideal clock).
set outside [at_mean_arrival clk]

# comparator decision: q rises 0.26 ns after the edge at fast_hot with an overdriven burst, and
# falls 1.09 ns after it at slow_cold with 1 mV of overdrive
set_input_delay {*}$outside -min 0.25 [get_ports q]
set_input_delay {*}$outside -max 1.10 [get_ports q]

# The new code must be at the preamp within 0.5 ns of the edge, and never before the
# comparator has sampled with the old one. A flip-flop and a buffer span 0.15 ns at the
# fast corner to 0.42 ns at the slow one, so the early end is held at 0.1 ns, not 0.2 ns:
# padding the fast corner to 0.2 ns would push the slow one past 0.5 ns.
set code_outputs [get_ports {trim[*] pedestal}]
set_output_delay {*}$outside -max [expr {$clk_period - 0.5}] $code_outputs
set_output_delay {*}$outside -min -0.1 $code_outputs

# ready is read by the system on the same clock, which keeps half the period for itself
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports ready]
set_output_delay {*}$outside -min 0.0 [get_ports ready]

# search and code are static pins, set before rstn is released and not changed while it is
# high. They keep a bound of one period and have no hold check.
set static_inputs [get_ports {search code[*]}]
set_max_delay $clk_period -ignore_clock_latency -from $static_inputs
set_false_path -hold -from $static_inputs

# rstn clears every register asynchronously, and its release is not timed against clk.
# Each register holds its reset value until the resynchronised release reaches it, so the
# port has no removal check, and its recovery paths keep a bound of one period.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]
