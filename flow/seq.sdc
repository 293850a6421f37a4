# ============================================================================
# seq.sdc    timing constraints of the wake-up sequencer
# ============================================================================
current_design seq

# clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ports
set asynchronous [get_ports {rst_n pd por_n bias_ok_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay  -clock clk -max [expr {0.2 * $period}] $asynchronous
set_input_delay  -clock clk -min 0.0                    $asynchronous
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

# asynchronous inputs
# rst_n, pd and por_n clear every register, and bias_ok_n also clears the
# held flag and ready, at any time. When the common clear is released,
# each register's D equals its cleared value (OFF, count and held's D
# zero), but for the first stages of the two synchronisers, which are
# there for it. held's own clear is released while its D is low, save for
# a pulse in the last cycle of BIAS, after which a flag that resolves low
# returns SETTLE to OFF (rtl/seq.sv). Their paths therefore keep a bound
# of half a period from the clock edge, input delay included, in place of
# the recovery check, and have no hold or removal check.
set_max_delay -ignore_clock_latency [expr {0.5 * $period}] -from $asynchronous
set_false_path -hold -from $asynchronous

# sampled inputs
# SIGN enters its own two-flop synchroniser, and CAL and TRIM_IN are held
# steady from before the PD release, whose edge takes them. They keep the
# setup check against the input delay and have no hold check.
set sampled [get_ports {cal sign trim_in*}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $sampled
set_input_delay -clock clk -min 0.0                    $sampled
set_false_path -hold -from $sampled

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05
