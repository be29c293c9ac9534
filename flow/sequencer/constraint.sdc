source /opt/signoff/sdc.tcl

# clock: 0.1 ns of jitter, and a hold margin
set clk_period 3.125
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.1 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
# each line drives two sg13g2_buf_4 inputs in the analog part (7 fF), and its wire
set_load 0.010 [all_outputs]

# 5 % on cell and net delays, clock and data paths
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# port budgets from the mean clock arrival at the registers
set outside [at_mean_arrival CLK]

# the comparators latch on LATA and LATB two edges before their sample and resolve within 3 ns
# (row comparator_resolve), so CMPA and CMPB settle about 0.3 ns after the edge in between;
# half a period is allowed, and no credit is taken for the latch holding past the sample
set_input_delay {*}$outside -max [expr {$clk_period / 2}] [get_ports {CMPA CMPB}]
set_input_delay {*}$outside -min 0 [get_ports {CMPA CMPB}]

# the lines are registered and taken as levels by the analog buffers: only their settling is bounded
set_output_delay {*}$outside -max [expr {$clk_period / 2}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# asynchronous pins, each into the first stage of a synchroniser, are bound to one period with no hold check.
# RST_N clears every register at once: at the first edge after its release every register but the
# synchronisers' first stages loads its reset value again, and the count starts through release_sync
set asynchronous [get_ports {RST_N ALPHA1 ALPHA0 HOLD}]
set_max_delay $clk_period -ignore_clock_latency -from $asynchronous
set_false_path -hold -from $asynchronous
