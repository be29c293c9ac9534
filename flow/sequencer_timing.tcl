# one corner a session: its Liberty, the final netlist and the flow's parasitics
read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design sequencer
read_spef $::env(TIMING_SPEF)

set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
set sta_recovery_removal_checks_enabled 1
set sta_crpr_enabled 1

# every driver with a net annotated
set report $::env(TIMING_REPORT)
report_parasitic_annotation -report_unannotated > $report.annotation
set file [open $report.annotation]
foreach line [split [read $file] \n] {
    if {[regexp {^ (\S+)$} $line -> name] && [get_nets -quiet -of_objects [get_pins $name]] ni {"" NULL}} {
        puts "unannotated driver $name"
    }
}
close $file

# asynchronous inputs are timed only by their bound, which check_setup does not count
foreach path [find_timing_paths -from [all_inputs] -path_delay max -group_path_count 1000 -endpoint_path_count 1] {
    if {[get_property $path startpoint_clock] in {"" NULL}} {
        puts "bounded endpoint [get_full_name [get_property $path endpoint]]"
    }
}
puts "check_setup begin"
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks -no_output_delay
puts "check_setup end"

# paths and electrical checks
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 > $report.paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap fanout} -digits 3 >> $report.paths
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -min_period -violators > $report.electrical

puts "worst setup [worst_slack -max]"
puts "worst hold [worst_slack -min]"
