# Timing of the routed block at one corner, with the parasitics extracted from its final layout

foreach name {BLOCK_CONFIG RUN_DIR CORNER LIB} {
    if {![info exists ::env($name)]} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
set run_dir $::env(RUN_DIR)
set corner  $::env(CORNER)
source $::env(BLOCK_CONFIG)

read_liberty $::env(LIB)
read_verilog $run_dir/6_final.v
link_design $design
read_sdc $sdc
read_spef $run_dir/6_final.spef

# REPORT
set report $run_dir/reports/sta_$corner.rpt
puts "sta: $corner"
report_parasitic_annotation -report_unannotated > $report
report_checks -path_delay max -group_path_count 100 -format end >> $report
report_checks -path_delay min -group_path_count 100 -format end >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# LATCHES
# Setup and hold of every latch in full, with the time each setup borrows.
report_checks -to [all_registers -data_pins] -path_delay min_max -fields {slew cap} -digits 4 >> $report

# ARRIVALS
# One line for each output and edge, in seconds, and the path of each with its
# stages, for block/report.py and python -m muxlet routed-timing.
set arrivals [open $run_dir/reports/arrivals_$corner.txt w]
set paths $run_dir/reports/paths_$corner.rpt
file delete $paths
foreach port [get_ports -filter "direction == output"] {
    foreach edge {rise fall} {
        # one worst path for each path group, of which the latest counts
        set latest {}
        foreach path [find_timing_paths -${edge}_to $port -path_delay max] {
            if {$latest eq {} || [$path data_arrival_time] > [$latest data_arrival_time]} {
                set latest $path
            }
        }
        if {$latest eq {}} {
            puts stderr "sta: no $edge path to [get_full_name $port]"
            exit 1
        }
        set start [get_full_name [get_property $latest startpoint]]
        puts $arrivals "[get_full_name $port] $edge $start [$latest data_arrival_time]"

        # A path launched at a latch is headed by the latch's name and begins at its G or D pin,
        # which the path file's reader does not take, so it goes to the corner's report instead.
        if {[llength [get_ports -quiet $start]] == 1} {
            report_checks -${edge}_to $port -path_delay max -fields {slew cap} -digits 4 >> $paths
        } else {
            report_checks -${edge}_to $port -path_delay max -fields {slew cap} -digits 4 >> $report
        }
    }
}
close $arrivals
