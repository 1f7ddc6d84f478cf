#!/usr/bin/env tclsh
# Verilog model of one cell from its typical-corner Liberty.

source [file join [file dirname [info script]] libread.tcl]

namespace eval char {
    # specify delays: this entry of each cell_rise and cell_fall table
    variable specify_point {2 2}

    # setup and hold: this entry of each constraint table, the larger of the two D edges
    variable constraint_point {1 1}
}

# one entry of a table group, by row and column
proc char::table_entry {group point what} {
    set values [libread::table $group]
    lassign $point row column
    if {$row >= [llength [lindex $values 0]] || $column >= [llength [lindex $values 1]]} {
        fail "$what has no entry ($row, $column)"
    }
    list [lindex $values 2 $row $column] [lindex $values 0 $row] [lindex $values 1 $column]
}

proc char::verilog_expression {function} {
    set function [string trim $function]
    if {![regexp {^[A-Za-z0-9_!&|^()+* ]+$} $function] || [regexp {[A-Za-z0-9_)]\s+[A-Za-z0-9_!(]} $function]} {
        fail "function \"$function\" holds an operator the writer does not translate"
    }
    set expression [string map {! ~ + | * &} $function]
    regsub -all {\s+} $expression { } expression
    return $expression
}

proc char::verilog {path cell} {
    variable specify_point
    variable constraint_point
    set group [libread::cell $path $cell]
    set body [lindex $group 3]
    set inputs {}
    set outputs {}
    set functions {}
    set arcs {}
    set checks {}
    set flops [libread::groups $body ff]
    if {[llength $flops] > 1} {
        fail "cell $cell of $path has [llength $flops] ff groups, which the writer does not handle"
    }
    foreach pin [libread::groups $body pin] {
        set name [lindex $pin 2 0]
        set pin_body [lindex $pin 3]
        switch -- [libread::attribute $pin_body direction] {
            input {
                lappend inputs $name
                set limits {}
                foreach timing [libread::groups $pin_body timing] {
                    set timing_body [lindex $timing 3]
                    set type [libread::attribute $timing_body timing_type combinational]
                    if {$type ni {setup_rising hold_rising}} {
                        continue
                    }
                    set related [libread::attribute $timing_body related_pin]
                    set values {}
                    foreach table {rise_constraint fall_constraint} {
                        lassign [table_entry [libread::group $timing_body $table *] $constraint_point "$table of $cell $type $name"] value clock_slew data_slew
                        lappend values $value
                    }
                    dict set limits $type [format %.4f [tcl::mathfunc::max {*}$values]]
                }
                if {[dict size $limits] == 1} {
                    fail "pin $name of $cell has a setup or a hold, not both"
                }
                if {[dict size $limits] == 2} {
                    lappend checks [list $related $name [dict get $limits setup_rising] [dict get $limits hold_rising]]
                }
            }
            output {
                lappend outputs $name
                set expression [verilog_expression [libread::attribute $pin_body function]]
                set off [libread::attribute $pin_body three_state ""]
                if {$off ne ""} {
                    set expression "[verilog_expression $off] ? 1'bz : $expression"
                }
                lappend functions $name $expression
                foreach timing [libread::groups $pin_body timing] {
                    set timing_body [lindex $timing 3]
                    set related [libread::attribute $timing_body related_pin]

                    # a release has no level to reach, so only the enable times the path
                    set type [libread::attribute $timing_body timing_type combinational]
                    if {$type eq "three_state_disable"} {
                        continue
                    }
                    set delays {}
                    foreach table {cell_rise cell_fall} {
                        set values [libread::table [libread::group $timing_body $table *]]
                        lassign $specify_point row column
                        set index_1 [lindex $values 0]
                        set index_2 [lindex $values 1]
                        if {$row >= [llength $index_1] || $column >= [llength $index_2]} {
                            fail "$table of $cell $related to $name has no entry ($row, $column)"
                        }
                        lappend delays [format %.4f [lindex $values 2 $row $column]]
                        set slew [lindex $index_1 $row]
                        set load [lindex $index_2 $column]
                    }
                    lappend arcs [list $related $name $type {*}$delays]
                }
            }
            default {
                fail "pin $name of $cell has a direction the writer does not handle"
            }
        }
    }
    if {[llength $outputs] == 0} {
        fail "cell $cell of $path has no output"
    }

    set lines {}
    lappend lines "// $cell: generated by char/verilog.tcl from [file tail $path]; do not edit."
    if {[llength $arcs] > 0} {
        lappend lines "// Specify delays are cell_rise and cell_fall at input slew $slew ns and load $load pF."
    }
    if {[llength $checks] > 0} {
        lappend lines "// Setup and hold are the larger of the two D edges at CLK slew $clock_slew ns and D slew $data_slew ns."
    }
    lappend lines "`timescale 1ns / 1ps" "`celldefine" "module $cell ("
    set ports [concat [lmap name $outputs {list output $name}] [lmap name $inputs {list input $name}]]
    set count [llength $ports]
    foreach port $ports {
        incr count -1
        lappend lines [format "    %-6s %s%s" {*}$port [expr {$count ? "," : ""}]]
    }
    lappend lines "`ifdef USE_POWER_PINS" "    ,"
    lappend lines "    inout  VPWR," "    inout  VGND," "    inout  VPB," "    inout  VNB"
    lappend lines "`endif" ");"
    set next ""
    if {[llength $flops] == 1} {
        set flop [lindex $flops 0]
        lassign [lindex $flop 2] state
        set flop_body [lindex $flop 3]
        set clock [verilog_expression [libread::attribute $flop_body clocked_on]]
        set next [verilog_expression [libread::attribute $flop_body next_state]]
        if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $clock]} {
            fail "cell $cell clocks on \"$clock\", which the writer does not handle"
        }
        lappend lines "    reg $state;" "    always @(posedge $clock)" "        $state <= $next;"
    }
    foreach {name expression} $functions {
        lappend lines "    assign $name = $expression;"
    }
    if {[llength $arcs] > 0 || [llength $checks] > 0} {
        lappend lines "" "    specify"
        foreach arc $arcs {
            lassign $arc from to type rise fall
            if {$type eq "rising_edge"} {
                if {$next eq ""} {
                    fail "cell $cell has a clock arc from $from but no ff group"
                }
                lappend lines "        (posedge $from => ($to +: $next)) = ($rise, $fall);"
            } else {
                lappend lines "        ($from => $to) = ($rise, $fall);"
            }
        }
        foreach check $checks {
            lassign $check clock_pin data_pin setup hold
            lappend lines "        \$setuphold(posedge $clock_pin, $data_pin, $setup, $hold);"
        }
        lappend lines "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

proc char::main {argv} {
    if {[llength $argv] != 3} {
        fail "usage: tclsh char/verilog.tcl LIB CELL OUT.v"
    }
    lassign $argv path cell out
    set text [verilog $path $cell]
    write_file $out $text
    puts "verilog: $out"
}

char::entry verilog [info script] $argv
