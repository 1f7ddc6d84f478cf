# Worst slack of each clock domain at each corner, on the routed block with its extracted
# parasitics (POST_FINAL_REPORT_TCL); block/check_timing.tcl judges the file
report_worst_slack -max
set timing_file [file join $::env(REPORTS_DIR) timing.txt]
set out [open $timing_file w]
puts $out "# worst slack (ns) of each path group on the routed block, by corner; written by block/timing.tcl"
set groups [lmap clock [all_clocks] { get_name $clock }]
lappend groups asynchronous
if {![info exists ::env(CORNERS)] || [llength $::env(CORNERS)] == 0} {
    error "timing: CORNERS is not set"
}
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        foreach group $groups {
            set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 \
                -path_group $group]
            set name $check
            if {$group eq "asynchronous"} {
                set name [dict get {setup recovery hold removal} $check]
            }
            if {[llength $paths] == 0} {
                puts $out "$corner $group $name none"
                continue
            }
            set path [lindex $paths 0]
            puts $out [format "%s %s %s %.3f %s" $corner $group $name [get_property $path slack] \
                [get_full_name [get_property $path endpoint]]]
        }
    }
}
close $out

# the worst paths in full, for the hand check of one arc
set paths_file [file join $::env(REPORTS_DIR) timing_paths.txt]
file delete $paths_file
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        foreach group $groups {
            sta::redirect_file_append_begin $paths_file
            report_checks -path_delay $delay -corner $corner -group_path_count 1 -path_group $group \
                -fields {slew cap input_pins} -digits 4
            sta::redirect_file_end
        }
    }
}
# stop arrival at the 16 sampling flip-flops: the late (max) and early (min) analyses, which are
# the slow and the fast corner here
set skew_file [file join $::env(REPORTS_DIR) stop_skew.txt]
set out [open $skew_file w]
puts $out "# stop arrival (ns) at the sampling flip-flops' CLK, rising; written by block/timing.tcl"
foreach analysis {max min} {
    set arrivals {}
    foreach pin [get_pins core/sampler*/CLK] {
        lappend arrivals [list [get_property $pin arrival_${analysis}_rise] [get_full_name $pin]]
    }
    if {[llength $arrivals] != 16} {
        error "timing: [llength $arrivals] sampling flip-flops, not 16"
    }
    set arrivals [lsort -real -index 0 $arrivals]
    lassign [lindex $arrivals 0] earliest first
    lassign [lindex $arrivals end] latest last
    puts $out [format "%s earliest %.4f %s latest %.4f %s skew %.4f" $analysis $earliest $first \
        $latest $last [expr {$latest - $earliest}]]
}
close $out
puts "timing: worst slacks in $timing_file, paths in $paths_file, stop skew in $skew_file"
