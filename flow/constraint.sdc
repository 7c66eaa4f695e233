# ----------------------------------------------------------------------------
# constraint.sdc    Clock and port budgets of tx_calibration
# ----------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set period     20.0
set io_max     4.0
set io_min     0.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [get_ports {reset_n residual}]
set outputs [get_ports {refresh code[*] busy error done}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# residual is asynchronous to clk. Its budget only bounds the wire to the
# synchroniser, like that of reset_n.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max $io_max $inputs
set_input_delay  {*}$outside -min $io_min $inputs
set_output_delay {*}$outside -max $io_max $outputs
set_output_delay {*}$outside -min $io_min $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
