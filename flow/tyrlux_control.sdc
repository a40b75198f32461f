# Tyrlux control logic at 100 MHz

source /opt/signoff/sdc.tcl

# The flow reads the period from the first clk_period line
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 $inputs
set_load 0.02 [all_outputs]

# We leave 20 % of the period outside the block on each side. The comparator
# latch that drives cmp and the analog input buffers on the outputs sit a short
# wire away, and start and pwr_dn are synchronised inside, so for them the
# delay is only a bound.
set outside [at_mean_arrival clk]
set io_delay [expr {0.2 * $clk_period}]
set_input_delay {*}$outside $io_delay $inputs
set_output_delay {*}$outside $io_delay [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
