#!/usr/bin/env tclsh
# Kit comparison report from the characterisation results of make lib.

source [file join [file dirname [info script]] libread.tcl]
source [file join [file dirname [info script]] cells.tcl]

namespace eval report {
    # grid points {ns pF}
    variable timing_points {{0.04 0.008} {0.15 0.032}}
    variable energy_point {0.04 0.008}
    variable corners {tt_025C_1v80 ss_100C_1v60}

    # flip-flop points (ns)
    variable constraint_points {{0.01 0.01} {0.5 0.5}}
    variable pulse_slew 0.01

    # A line buffer drives the next one, the sampler's D pin and 1 fF of wire.
    variable line_sampler tdc_dff_1
    variable line_wire 0.001
    variable line_turns 20
}

proc report::kit_liberty {corner} {
    file join [char::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib
}

proc report::grid_index {values value what} {
    set index [lsearch -real $values $value]
    if {$index < 0} {
        char::fail "$what $value is not a grid point of the results"
    }
    return $index
}

proc report::result_table {result arc table slew load} {
    if {![dict exists $result arcs $arc $table]} {
        char::fail "[dict get $result cell] at [dict get $result corner] has no $table for $arc"
    }
    set row [grid_index [dict get $result slews] $slew "slew"]
    set column [grid_index [dict get $result loads] $load "load"]
    lindex [dict get $result arcs $arc $table] $row $column
}

# reference column
proc report::kit_table {cell_group pin related type table slew load} {
    set pin_group [libread::group [lindex $cell_group 3] pin $pin]
    if {$table in {rise_power fall_power}} {
        set found [lmap power [libread::groups [lindex $pin_group 3] internal_power] {
            expr {[libread::attribute [lindex $power 3] related_pin] eq $related ? $power : [continue]}
        }]
        # A three-state output has several groups, so it gets no single reference.
        if {[llength $found] != 1} {
            return ""
        }
        return [libread::lookup [libread::table [libread::group [lindex $found 0 3] $table *]] $slew $load]
    }
    foreach body [libread::arcs [lindex $pin_group 3] $related $type] {
        return [libread::lookup [libread::table [libread::group $body $table *]] $slew $load]
    }
    char::fail "the kit's Liberty has no $type $table from $related to $pin"
}

proc report::kit_name {names pin} {
    expr {[dict exists $names $pin] ? [dict get $names $pin] : $pin}
}

proc report::row {label ours kit reference digits} {
    set ratio -
    if {$kit != 0} {
        set ratio [format %.2f [expr {double($ours) / $kit}]]
    }
    if {$reference ne ""} {
        set reference [format %.${digits}f $reference]
    } else {
        set reference -
    }
    format "| %s | %.${digits}f | %.${digits}f | %s | %s |" $label $ours $kit $ratio $reference
}

proc report::comparison {ours kit kit_group names} {
    variable timing_points
    variable energy_point
    set cell [dict get $ours cell]
    set kit_cell [dict get $kit cell]
    set lines {}
    lappend lines "| figure | $cell | $kit_cell | ratio | kit Liberty |" "|---|---|---|---|---|"
    lappend lines [row "area (um2)" [dict get $ours area] [dict get $kit area] \
        [libread::attribute [lindex $kit_group 3] area] 4]

    # pins by our names
    set pins [dict merge [dict get $ours pins] [dict get $ours output_pins]]
    set kit_pins [dict merge [dict get $kit pins] [dict get $kit output_pins]]
    dict for {pin figures} $pins {
        set kit_pin [kit_name $names $pin]
        if {![dict exists $kit_pins $kit_pin]} {
            char::fail "$kit_cell has no pin $kit_pin with a capacitance"
        }
        set label [expr {[dict exists $ours output_pins $pin] ? "$pin capacitance, driver off (fF)" : "$pin capacitance (fF)"}]
        set pin_group [libread::group [lindex $kit_group 3] pin $kit_pin]
        lappend lines [row $label [expr {[dict get $figures capacitance] * 1e3}] \
            [expr {[dict get $kit_pins $kit_pin capacitance] * 1e3}] \
            [expr {[libread::attribute [lindex $pin_group 3] capacitance] * 1e3}] 2]
    }

    dict for {arc tables} [dict get $ours arcs] {
        lassign [split $arc :] related pin
        set type [dict get $tables type]
        set kit_arc [join [list [kit_name $names $related] [kit_name $names $pin] {*}[lrange [split $arc :] 2 end]] :]
        set kit_related [kit_name $names $related]
        set kit_pin [kit_name $names $pin]
        set kind [expr {$type eq "combinational" ? "" : "[string map {_ " "} $type], "}]
        set tables [expr {$type eq "three_state_disable" ? {cell_rise cell_fall} : {cell_rise cell_fall rise_transition fall_transition}}]
        foreach point $timing_points {
            lassign $point slew load
            set where "$kind$related to $pin at $slew ns, [expr {$load * 1e3}] fF"
            foreach table $tables {
                lappend lines [row "$table, $where (ps)" \
                    [expr {[result_table $ours $arc $table $slew $load] * 1e3}] \
                    [expr {[result_table $kit $kit_arc $table $slew $load] * 1e3}] \
                    [expr {[kit_table $kit_group $kit_pin $kit_related $type $table $slew $load] * 1e3}] 1]
            }
        }
        if {$type eq "three_state_disable"} {
            continue
        }
        lassign $energy_point slew load
        set energy {}
        foreach result [list $ours $kit] key [list $arc $kit_arc] {
            lappend energy [expr {([result_table $result $key rise_power $slew $load]
                                   + [result_table $result $key fall_power $slew $load]) * 1e3}]
        }
        set rise [kit_table $kit_group $kit_pin $kit_related $type rise_power $slew $load]
        set fall [kit_table $kit_group $kit_pin $kit_related $type fall_power $slew $load]
        set reference [expr {$rise eq "" || $fall eq "" ? "" : ($rise + $fall) * 1e3}]
        lappend lines [row "rise plus fall energy, $kind$related to $pin at $slew ns, [expr {$load * 1e3}] fF (fJ)" \
            {*}$energy $reference 2]
    }
    if {[dict size [dict get $ours sequential]] > 0} {
        lappend lines {*}[sequential_rows $ours $kit $kit_group $names]
    }
    lappend lines [row "mean leakage (nW)" [dict get $ours mean_leakage] [dict get $kit mean_leakage] \
        [libread::attribute [lindex $kit_group 3] cell_leakage_power] 4]
    return $lines
}

# Each stage takes the output slew of the one before, so the slew is iterated to its fixed
# point. A slew that has not settled in line_turns turns stops the report.
proc report::line_stage {result arc sense load} {
    variable line_turns
    lassign [expr {$sense eq "rise" ? {cell_rise rise_transition} : {cell_fall fall_transition}}] delay_table slew_table
    set grid [list [dict get $result slews] [dict get $result loads]]
    set delay [list {*}$grid [dict get $result arcs $arc $delay_table]]
    set transition [list {*}$grid [dict get $result arcs $arc $slew_table]]
    set slew [lindex [dict get $result slews] 0]
    for {set turn 0} {$turn < $line_turns} {incr turn} {
        set previous $slew
        set slew [libread::lookup $transition $slew $load]
    }
    if {abs($slew - $previous) > 1e-5} {
        char::fail "the line's slew of [dict get $result cell] does not settle in $line_turns stages"
    }
    list [libread::lookup $delay $slew $load] $slew
}

# tap load (pF)
proc report::line_load {result sampler input} {
    variable line_wire
    set data [dict get $sampler sequential next_state]
    expr {[dict get $result pins $input capacitance] + [dict get $sampler pins $data capacitance] + $line_wire}
}

proc report::line_rows {ours kit sampler} {
    variable line_sampler
    set arc [lindex [dict keys [dict get $ours arcs]] 0]
    set input [lindex [split $arc :] 0]
    set kit_arc [lindex [dict keys [dict get $kit arcs]] 0]
    set loads [list [line_load $ours $sampler $input] [line_load $kit $sampler [lindex [split $kit_arc :] 0]]]
    set lines [list [row "line load: next $input, $line_sampler D and 1 fF (fF)" \
        {*}[lmap load $loads {expr {$load * 1e3}}] "" 2]]
    foreach sense {rise fall} start {rising falling} {
        set stages [lmap result [list $ours $kit] key [list $arc $kit_arc] load $loads {line_stage $result $key $sense $load}]
        lappend lines [row "line stage delay, $start start (ps)" {*}[lmap stage $stages {expr {[lindex $stage 0] * 1e3}}] "" 1]
        lappend lines [row "line tap transition, $start start (ps)" {*}[lmap stage $stages {expr {[lindex $stage 1] * 1e3}}] "" 1]
    }
    return $lines
}

# in ps
proc report::constraint_value {result kind table clock_slew data_slew} {
    set sequential [dict get $result sequential]
    if {[dict size $sequential] == 0} {
        char::fail "[dict get $result cell] at [dict get $result corner] is no flip-flop"
    }
    set slews [dict get $sequential constraint_slews]
    set row [grid_index $slews $clock_slew "CLK slew"]
    set values [dict get $sequential constraints $kind $table]
    if {$kind eq "pulse"} {
        return [expr {[lindex $values $row] * 1e3}]
    }
    expr {[lindex $values $row [grid_index $slews $data_slew "D slew"]] * 1e3}
}

# flip-flop rows
proc report::sequential_rows {ours kit kit_group names} {
    variable constraint_points
    variable pulse_slew
    variable energy_point
    set clock [dict get $ours sequential clocked_on]
    set data [dict get $ours sequential next_state]
    set lines {}
    foreach kind {setup hold} {
        foreach point $constraint_points {
            lassign $point clock_slew data_slew
            foreach table {rise_constraint fall_constraint} edge {rising falling} {
                set reference [kit_table $kit_group [kit_name $names $data] [kit_name $names $clock] ${kind}_rising $table $clock_slew $data_slew]
                lappend lines [row "$kind, $edge $data, $clock slew $clock_slew ns, $data slew $data_slew ns (ps)" \
                    [constraint_value $ours $kind $table $clock_slew $data_slew] \
                    [constraint_value $kit $kind $table $clock_slew $data_slew] [expr {$reference * 1e3}] 1]
            }
        }
    }
    foreach table {rise_constraint fall_constraint} level {high low} {
        lappend lines [row "least $clock pulse $level, slew $pulse_slew ns (ps)" \
            [constraint_value $ours pulse $table $pulse_slew 0] [constraint_value $kit pulse $table $pulse_slew 0] "" 1]
    }

    # clock energy
    lassign $energy_point slew load
    set cycle {}
    set switching {}
    foreach result [list $ours $kit] {
        set slews [dict get $result slews]
        set index [grid_index $slews $slew "slew"]
        set rise [lindex [dict get $result sequential pin_power $clock rise_power] $index]
        set fall [lindex [dict get $result sequential pin_power $clock fall_power] $index]
        lappend cycle [expr {($rise + $fall) * 1e3}]
        set arc $clock:[lindex [dict keys [dict get $result outputs]] 0]
        set switch [expr {([result_table $result $arc rise_power $slew $load] + [result_table $result $arc fall_power $slew $load]) / 2}]
        lappend switching [expr {($rise + $switch) * 1e3}]
    }
    lappend lines [row "$clock rise plus fall with Q still, at $slew ns (fJ)" {*}$cycle "" 2]
    lappend lines [row "$clock rise that switches Q, mean of both Q edges, at $slew ns, [expr {$load * 1e3}] fF (fJ)" {*}$switching "" 2]
    return $lines
}

proc report::main {argv} {
    variable corners
    variable line_sampler
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        char::fail "usage: tclsh char/report.tcl OUT.md ?RESULTS_FOLDER?"
    }
    set out [lindex $argv 0]
    set folder [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $char::root build char]}]

    set lines {}
    lappend lines "# Kit comparison" ""
    lappend lines "Generated by char/report.tcl from the results of char/characterise.tcl (make lib); do not edit."
    lappend lines "Both cells of a table were characterised the same way, on the netlists that"
    lappend lines "`signoff extract` writes. The last column is the kit's own Liberty at the same"
    lappend lines "point, a reference only, because the kit's tables come from another simulation."
    dict for {cell info} $cells::all {
        if {![dict exists $info kit]} {
            continue
        }
        set kit_cell [dict get $info kit]
        foreach corner $corners {
            set ours [char::read_result [file join $folder $corner $cell result.tcl]]
            set kit [char::read_result [file join $folder $corner $kit_cell result.tcl]]
            set kit_group [libread::cell [kit_liberty $corner] $kit_cell]
            lappend lines "" "## $cell against $kit_cell at $corner" ""
            set names [expr {[dict exists $info kit_pins] ? [dict get $info kit_pins] : {}}]
            lappend lines {*}[comparison $ours $kit $kit_group $names]
            if {[dict exists $info line]} {
                set sampler [char::read_result [file join $folder $corner $line_sampler result.tcl]]
                set lines [linsert $lines end-1 {*}[line_rows $ours $kit $sampler]]
            }
        }
    }

    char::write_file $out [join $lines \n]\n
    puts "report: $out"
}

char::entry report [info script] $argv report::main
