# ----------------------------------------------------------------------------
# constraint.sdc    clock, ports and derates of the calibrator
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# The bench clock runs at 1 MHz in CI and 32.768 kHz in the product. The
# period is set to 20 ns, the 50 MHz limit of the port table, which is 50
# times the fastest use.
set clock_period 20.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set data_inputs [get_ports {rst_n above wait_log2[*]}]
set outputs     [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $data_inputs
set_load 0.010 $outputs

# ----------------------------------------------------------------------------
# Port budgets
# ----------------------------------------------------------------------------

# Before the tree this is '-clock clk'. After it, the budgets count from
# the register nearest the mean clock arrival.
set outside     [at_mean_arrival clk]
set port_budget [expr {0.2 * $clock_period}]

set_input_delay  {*}$outside -max $port_budget $data_inputs
set_input_delay  {*}$outside -min 0.0          $data_inputs
set_output_delay {*}$outside -max $port_budget $outputs
set_output_delay {*}$outside -min 0.0          $outputs

# ----------------------------------------------------------------------------
# Exceptions
# ----------------------------------------------------------------------------

# The comparator output is asynchronous and enters the two-flop synchroniser
# (above_meta, above_sync). Its delay is bounded to one period, so a change
# reaches the first stage within a clock cycle, and it has no hold check.
set_max_delay $clock_period -ignore_clock_latency -from [get_ports above]
set_false_path -hold -from [get_ports above]

# The reset is released without regard to the clock. In the first cycle
# after release only wait_count[0] and above_meta can change, so a register
# that leaves reset a cycle late delays the search by one cycle at most.
# Recovery is bounded to one period, and removal is not checked.
set_max_delay $clock_period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The wait length is a static setting, held for the whole calibration.
set_false_path -from [get_ports {wait_log2[*]}]
