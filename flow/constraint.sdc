# ---------------------------------------------------------------------------
# constraint.sdc    trim search at 100 MHz beside the macro
# ---------------------------------------------------------------------------

current_design trim_search

set clk_period 10.0

# ---------------------------------------------------------------------------
# Clock
# ---------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Once the tree exists its latency is real, so the clock is propagated and
# the port delays below count from the registers' mean clock arrival.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------------------
# Drivers, loads and derates
# ---------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ---------------------------------------------------------------------------
# Port budgets
# ---------------------------------------------------------------------------

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# dout is valid 4 ns after the macro's clock edge, and holds until the
# access of the next read has begun
set_input_delay {*}$outside -max 4.0 [get_ports {dout[*]}]
set_input_delay {*}$outside -min 0.5 [get_ports {dout[*]}]

# tester inputs, and the reset released on the clock
set_input_delay {*}$outside -max 2.0 [get_ports {start split_ok rst_n}]
set_input_delay {*}$outside -min 0.0 [get_ports {start split_ok rst_n}]

# The macro registers en, we, addr and din through its own clock buffer and
# clock gates, so its pins need a hold time after its clock edge: at most
# 0.53 ns, at ss, over the five corners (bench pin_hold). The controller
# holds them 0.75 ns. trim is static through an access and is held alike.
set macro_inputs [get_ports {en we addr[*] din[*] trim[*]}]
set_output_delay {*}$outside -max 2.0 $macro_inputs
set_output_delay {*}$outside -min -0.75 $macro_inputs

# tester capture
set tester [get_ports {code[*] done fail}]
set_output_delay {*}$outside -max 2.0 $tester
set_output_delay {*}$outside -min 0.0 $tester
