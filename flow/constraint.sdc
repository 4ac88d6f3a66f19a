current_design cal
source /opt/signoff/sdc.tcl

set period 976.5625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# port budgets from the mean register clock
set outside [at_mean_arrival clk]

# en, ready and cmp have no phase relation to clk. The input delay only gives each a
# clock, and the 10 ns bound from port to register replaces the setup and recovery
# checks, while hold and removal are cut. ready feeds a two-stage synchroniser, cmp
# has settled nearly half a cycle before the edge that samples it, and while en
# releases every register but the synchroniser's first stage holds its reset value.
set asynchronous [get_ports {en ready cmp}]
set_input_delay -clock clk 0.0 $asynchronous
set_max_delay -ignore_clock_latency -from $asynchronous 10.0
set_false_path -hold -from $asynchronous

# every output is a register that the analog part uses in the phase after the clock
# edge, at least 6 ns later at ff, so each must settle within 5 ns of the edge
set_output_delay {*}$outside -max [expr {$period - 5.0}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
