#!/usr/bin/env tclsh
# Worst slacks of the routed block: every clock's setup and hold at every corner, none negative
# usage: check_timing.tcl TIMING_FILE CORNERS CLOCKS

namespace eval check_timing {
    variable checks {setup hold recovery removal}
}

proc check_timing::fail {message} {
    error $message {} CHECK_TIMING
}

# {corner group check} -> {slack endpoint}, or {none {}}
proc check_timing::read_file {path} {
    if {![file readable $path]} {
        fail "no timing file $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    variable checks
    set slacks {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields corner group check slack endpoint
        set good [expr {[llength $fields] == 5 && $check in $checks && [string is double -strict $slack]}]
        if {!$good && !([llength $fields] == 4 && $check in $checks && $slack eq "none")} {
            fail "$path:$number: unparsed line: $line"
        }
        set key [list $corner $group $check]
        if {[dict exists $slacks $key]} {
            fail "$path:$number: $corner $group $check given twice"
        }
        dict set slacks $key [list $slack $endpoint]
    }
    if {[dict size $slacks] == 0} {
        fail "$path: no slack"
    }
    return $slacks
}

# list of {corner group check slack endpoint} that fail, after the table is printed
proc check_timing::judge {slacks corners clocks} {
    set failures {}
    foreach corner $corners {
        foreach clock $clocks {
            foreach check {setup hold} {
                if {![dict exists $slacks [list $corner $clock $check]]} {
                    lappend failures "$corner $clock $check: missing"
                    continue
                }
                lassign [dict get $slacks [list $corner $clock $check]] slack endpoint
                if {$slack eq "none"} {
                    lappend failures "$corner $clock $check: no path"
                }
            }
        }
    }
    dict for {key value} $slacks {
        lassign $key corner group check
        lassign $value slack endpoint
        if {$corner ni $corners} {
            lappend failures "$corner: not a corner of the block"
            continue
        }
        puts [format "%-4s %-14s %-9s %8s  %s" $corner $group $check $slack $endpoint]
        if {$slack ne "none" && $slack < 0} {
            lappend failures "$corner $group $check: slack $slack ns at $endpoint"
        }
    }
    return $failures
}

proc check_timing::main {argv} {
    if {[llength $argv] != 3} {
        fail "usage: check_timing.tcl TIMING_FILE CORNERS CLOCKS"
    }
    lassign $argv path corners clocks
    if {[llength $corners] == 0 || [llength $clocks] == 0} {
        fail "no corner or no clock given"
    }
    set failures [judge [read_file $path] $corners $clocks]
    foreach failure $failures {
        puts "FAIL $failure"
    }
    if {[llength $failures] > 0} {
        puts "timing: FAIL"
        exit 1
    }
    puts "timing: pass"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {check_timing::main $argv} message]} {
        puts stderr "timing: $message"
        exit 1
    }
}
