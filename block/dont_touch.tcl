# Structural core kept as written (PRE_FLOORPLAN_TCL), before the floorplan's dead-logic removal.
# global_connect skips dont_touch instances, so the supplies are connected first. Every core
# instance is dont_touch, and so is every net that joins core instances only, the stop net and
# the DCO/2 net with its two glue loads. The dco_out buffer's output net is kept too, because a
# port buffer there would leave dco_out behind a cell that the DCO/2 check does not expect. The
# stop buffer is marked here and freed before the clock tree (block/cts.tcl),
# whose ref_clk tree must drive its input.

add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

namespace eval core_keep {
    variable insts 0
    variable nets 0
}

proc core_keep::core_inst {inst} {
    string match core/* [$inst getName]
}

proc core_keep::signal {net} {
    expr {[$net getSigType] ni {POWER GROUND}}
}

proc core_keep::net_of {name pin} {
    set inst [[ord::get_db_block] findInst $name]
    if {$inst eq "NULL" || $inst eq ""} {
        error "dont_touch: no instance $name"
    }
    set net [[$inst findITerm $pin] getNet]
    if {$net eq "NULL" || $net eq ""} {
        error "dont_touch: $name/$pin is not connected"
    }
    return $net
}

foreach inst [[ord::get_db_block] getInsts] {
    if {[core_keep::core_inst $inst]} {
        $inst setDoNotTouch 1
        incr core_keep::insts
    }
}
if {$core_keep::insts == 0} {
    error "dont_touch: no core instance"
}

foreach net [[ord::get_db_block] getNets] {
    if {![core_keep::signal $net] || [llength [$net getBTerms]] > 0} continue
    set iterms [$net getITerms]
    if {[llength $iterms] < 2} continue
    set inner 1
    foreach iterm $iterms {
        if {![core_keep::core_inst [$iterm getInst]]} {
            set inner 0
            break
        }
    }
    if {$inner} {
        $net setDoNotTouch 1
        incr core_keep::nets
    }
}

foreach {name pin} {core/stop_buf X core/div2 Q dco_out_buf X} {
    set net [core_keep::net_of $name $pin]
    if {![$net isDoNotTouch]} {
        $net setDoNotTouch 1
        incr core_keep::nets
    }
}

# loads of DCO/2: the dco_out buffer and the divide-by-4
foreach iterm [[core_keep::net_of core/div2 Q] getITerms] {
    set inst [$iterm getInst]
    if {![$inst isDoNotTouch]} {
        $inst setDoNotTouch 1
        incr core_keep::insts
    }
}
puts "dont_touch: $core_keep::insts instances and $core_keep::nets nets"
