#!/usr/bin/env tclsh
# Cell list of the characteriser

source [file join [file dirname [info script]] common.tcl]

namespace eval cells {
    variable all {
        dco_inv_1 {
            outputs {Y "!A"}
            kit sky130_fd_sc_hd__inv_2
        }
        dco_tinv_1 {
            outputs {Z "!A"}
            three_state {Z "!EN"}
            kit sky130_fd_sc_hd__einvp_1
            kit_pins {EN TE}
        }
        dco_nand2b_1 {
            outputs {Y "!(!A_N & B)"}
            kit sky130_fd_sc_hd__nand2b_1
        }
        tdc_buf_1 {
            outputs {X A}
            kit sky130_fd_sc_hd__buf_1
            line 1
        }
        tdc_dff_1 {
            outputs {Q IQ}
            flip_flop {clocked_on CLK next_state D state {Q positive}}
            max_capacitance {Q 0.016}
            kit sky130_fd_sc_hd__dfxtp_1
        }
        sky130_fd_sc_hd__inv_2 {
            outputs {Y "!A"}
        }
        sky130_fd_sc_hd__einvp_1 {
            outputs {Z "!A"}
            three_state {Z "!TE"}
        }
        sky130_fd_sc_hd__nand2b_1 {
            outputs {Y "!(!A_N & B)"}
        }
        sky130_fd_sc_hd__buf_1 {
            outputs {X A}
        }
        sky130_fd_sc_hd__dfxtp_1 {
            outputs {Q IQ}
            flip_flop {clocked_on CLK next_state D state {Q positive a_1059_315 negative}}
        }
    }
}

proc cells::kit_cell {cell} {
    string match sky130_fd_sc_hd__* $cell
}

# ours, kit or flip_flops
proc cells::names {list} {
    variable all
    switch -- $list {
        ours {
            return [lmap cell [dict keys $all] {expr {[kit_cell $cell] ? [continue] : $cell}}]
        }
        kit {
            return [lmap cell [dict keys $all] {expr {[kit_cell $cell] ? $cell : [continue]}}]
        }
        flip_flops {
            return [lmap cell [dict keys $all] {expr {[dict exists $all $cell flip_flop] ? $cell : [continue]}}]
        }
    }
    char::fail "no cell list $list: the lists are ours, kit and flip_flops"
}

proc cells::info {cell} {
    variable all
    if {![dict exists $all $cell]} {
        char::fail "the characteriser knows no cell $cell"
    }
    set info [dict get $all $cell]
    dict set info name $cell
    if {[kit_cell $cell]} {
        dict set info lef [file join [char::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]
    } else {
        dict set info lef [file join $char::root lef $cell.lef]
    }
    return $info
}

proc cells::main {argv} {
    if {[llength $argv] != 2 || [lindex $argv 0] ne "list"} {
        char::fail "usage: tclsh char/cells.tcl list ours|kit|flip_flops"
    }
    puts [join [names [lindex $argv 1]]]
}

char::entry cells [info script] $argv cells::main
