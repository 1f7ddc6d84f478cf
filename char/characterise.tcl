#!/usr/bin/env tclsh
# Characterise one cell at one corner in a single ngspice process.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] sequential.tcl]

namespace eval characterise {
    variable supplies {VPWR VPB VGND VNB}

    # slew (ns) by load (pF)
    variable slews {0.01 0.04 0.15 0.5 1.5}
    variable loads {0.0005 0.002 0.008 0.032 0.13}

    # settling after each edge
    variable settle_base 1e-9
    variable settle_per_farad 8e4

    # input capacitance grid point
    variable capacitance_point {2 0}

    # time of the first edge
    variable start 1e-10

    # figures of each point
    variable measures {in1 in2 d1 d2 s1 s2 qin1 qin2 qpwr1 qpwr2 qpb1 qpb2 end1 end2 window1 window2}

    # three-state figures
    variable enable_measures {in1 in2 d1 s1 qin1 qin2 qpwr1 qpwr2 qpb1 qpb2 end1 end2 window1 window2}
    variable disable_measures {tin toff dz ion}
    variable off_measures {qz1 qz2}

    # disable end, share of current
    variable off_share 0.1

    # held output released early
    variable release 2e-11
}

proc characterise::usage {} {
    char::fail "usage: tclsh char/characterise.tcl CELL CORNER ?-netlist FILE? ?-out DIR? ?-slews NS...? ?-loads PF...? ?-settle NS? ?-constraint-slews NS...?"
}

proc characterise::options {argv} {
    variable slews
    variable loads
    variable constraint_slews
    if {[llength $argv] < 2 || [llength $argv] % 2} {
        usage
    }
    lassign $argv cell corner_name
    set options [dict create \
        cell $cell \
        corner [char::corner $corner_name] \
        netlist [file join $char::root build extracted $cell.spice] \
        out [file join $char::root build char $corner_name $cell] \
        slews $slews loads $loads settle {} constraint_slews $constraint_slews]
    foreach {key value} [lrange $argv 2 end] {
        switch -- $key {
            -netlist {dict set options netlist [file normalize $value]}
            -out {dict set options out [file normalize $value]}
            -slews {dict set options slews $value}
            -loads {dict set options loads $value}
            -settle {dict set options settle $value}
            -constraint-slews {dict set options constraint_slews $value}
            default {usage}
        }
    }
    foreach key {slews loads constraint_slews} {
        if {[llength [dict get $options $key]] == 0} {
            char::fail "$key must hold at least one value"
        }
    }
    foreach key {slews loads settle constraint_slews} {
        foreach value [dict get $options $key] {
            if {![char::is_number $value] || $value <= 0} {
                char::fail "$key must hold positive numbers, not \"$value\""
            }
        }
    }
    return $options
}

proc characterise::node {pin} {
    return "n_[string tolower $pin]"
}

proc characterise::source_name {pin} {
    return "v_[string tolower $pin]"
}

proc characterise::level {bit vdd} {
    expr {$bit ? $vdd : 0}
}

proc characterise::hold {pin value} {
    return "alter @[source_name $pin]\[pwl\] = \[ 0 $value 1 $value \]"
}

proc characterise::hold_state {pins state vdd} {
    lmap pin $pins bit $state {hold $pin [level $bit $vdd]}
}

# models, cell, supplies, sources
proc characterise::bench_lines {options ports inputs} {
    set cell [dict get $options cell]
    set corner [dict get $options corner]
    set vdd [dict get $corner vdd]
    set model [char::model_library]

    set lines {}
    lappend lines "* characterisation of $cell at [dict get $corner name], written by char/characterise.tcl"
    lappend lines ".lib \"$model\" [dict get $corner process]"
    lappend lines ".temp [dict get $corner temp]"
    lappend lines ".include \"[dict get $options netlist]\""
    lappend lines ""
    lappend lines "xdut [lmap port $ports {node $port}] $cell"
    foreach pin {VPWR VPB} {
        lappend lines "[source_name $pin] [node $pin] 0 $vdd"
    }
    foreach pin {VGND VNB} {
        lappend lines "[source_name $pin] [node $pin] 0 0"
    }
    foreach pin $inputs {
        lappend lines "[source_name $pin] [node $pin] 0 pwl(0 0 1 0)"
    }
    return $lines
}

proc characterise::deck {options info ports inputs outputs arcs} {
    variable settle_base
    variable settle_per_farad
    set lines [bench_lines $options $ports $inputs]
    foreach pin $outputs {
        lappend lines "c_[string tolower $pin] [node $pin] 0 1f"
    }
    set three_state [three_state $info]
    if {[dict size $three_state] > 0} {
        lappend lines ".model sw_hold sw vt=0.5 vh=0.1 ron=1 roff=1e15"
    }
    foreach pin [dict keys $three_state] {
        set name [string tolower $pin]
        lappend lines "s_hold_$name [node $pin] n_hold_$name n_sw_$name 0 sw_hold"
        lappend lines "v_hold_$name n_hold_$name 0 pwl(0 0 1 0)"
        lappend lines "v_sw_$name n_sw_$name 0 pwl(0 0 1 0)"
    }
    lappend lines "" ".control"
    lappend lines {*}[leakage_lines $inputs [dict get $options corner vdd]]

    if {[dict get $options settle] ne ""} {
        set settle "[expr {[dict get $options settle] * 1e-9}]"
    } else {
        set settle "$settle_base + $settle_per_farad * \$load"
    }

    # Three-state arcs go first, so a driver that never turns on is named before data arcs fail.
    foreach arc $arcs {
        if {[dict get $arc kind] eq "three_state"} {
            lappend lines {*}[enable_lines $options $arc $settle]
            lappend lines {*}[disable_lines $options $arc]
        }
    }
    lappend lines {*}[off_capacitance_lines $options $info $inputs]
    foreach arc $arcs {
        if {[dict get $arc kind] eq "combinational"} {
            lappend lines {*}[combinational_lines $options $arc $settle]
        }
    }
    lappend lines "echo \"done\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc characterise::leakage_lines {inputs vdd} {
    set vpwr [source_name VPWR]
    set vpb [source_name VPB]
    set lines {}
    foreach state [vectors [llength $inputs]] {
        lappend lines {*}[hold_state $inputs $state $vdd]
        lappend lines "op"
        lappend lines "let leak = -$vdd * (i($vpwr) + i($vpb))"
        lappend lines "echo \"leak [join $state {}] power=\$&leak\""
        lappend lines "destroy all"
    }
    return $lines
}

# both input edges
proc characterise::combinational_lines {options arc settle} {
    variable measures
    set vdd [dict get $options corner vdd]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    lassign [grid_seconds $options] slews_s loads_f
    set name [dict get $arc name]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set in [node $pin]
    set out [node $output]
    set sense [dict get $arc sense]
    set first [expr {$sense eq "negative_unate" ? "fall" : "rise"}]
    set second [expr {$sense eq "negative_unate" ? "rise" : "fall"}]

    set lines [list "* arc $name"]
    lappend lines {*}[hold_state [dict get $arc others] [dict get $arc side] $vdd]
    lappend lines "foreach slew $slews_s"
    lappend lines "foreach load $loads_f"
    lappend lines {*}[pulse_times $settle]
    lappend lines "alter @[source_name $pin]\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 $vdd \$&t2 $vdd \$&t3 0 \]"
    lappend lines "alter c_[string tolower $output] = \$load"
    lappend lines "tran \$&tmax \$&tstop 0 \$&tmax"
    lappend lines {*}[input_edges $in $vdd]
    lappend lines "meas tran d1 trig v($in) val=$mid rise=1 targ v($out) val=$mid $first=1"
    lappend lines "meas tran d2 trig v($in) val=$mid fall=1 targ v($out) val=$mid td=\$&t2 $second=1"
    foreach edge {1 2} direction [list $first $second] {
        lappend lines [output_slew $edge $direction $out $vdd]
    }
    lappend lines {*}[charges $pin $out]
    lappend lines {*}[point_end $name $measures]
    return $lines
}

# from the other rail
proc characterise::enable_lines {options arc settle} {
    variable enable_measures
    variable release
    set vdd [dict get $options corner vdd]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    lassign [grid_seconds $options] slews_s loads_f
    set name [dict get $arc name]
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set level [dict get $arc level]
    set o [string tolower $output]
    set in [node $pin]
    set out [node $output]
    set other [expr {$level ? 0 : $vdd}]
    set edge [expr {$level ? "rise" : "fall"}]

    set lines [list "* enable arc $name"]
    lappend lines {*}[hold_state [dict get $arc others] [dict get $arc side] $vdd]
    lappend lines "alter @v_hold_$o\[pwl\] = \[ 0 $other 1 $other \]"
    lappend lines "foreach slew $slews_s"
    lappend lines "foreach load $loads_f"
    lappend lines {*}[pulse_times $settle]
    lappend lines "let free = t0 - $release"
    lappend lines "let freed = free + 1e-12"
    lappend lines "alter @v_sw_$o\[pwl\] = \[ 0 1 \$&free 1 \$&freed 0 \]"
    lappend lines "alter @[source_name $pin]\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 $vdd \$&t2 $vdd \$&t3 0 \]"
    lappend lines "alter c_$o = \$load"
    lappend lines "tran \$&tmax \$&tstop 0 \$&tmax"
    lappend lines {*}[input_edges $in $vdd]
    lappend lines "meas tran d1 trig v($in) val=$mid rise=1 targ v($out) val=$mid $edge=1"
    lappend lines [output_slew 1 $edge $out $vdd]
    lappend lines {*}[charges $pin $out]
    lappend lines {*}[point_end $name $enable_measures]
    return $lines
}

# The output is held at mid-rail, so the driver's current shows when it turns off.
proc characterise::disable_lines {options arc} {
    variable disable_measures
    variable off_share
    variable start
    variable settle_base
    set vdd [dict get $options corner vdd]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    lassign [grid_seconds $options] slews_s loads_f
    set name [dict get $arc name]
    set pin [dict get $arc pin]
    set o [string tolower [dict get $arc output]]
    set in [node $pin]

    set lines [list "* disable arc $name"]
    lappend lines "alter @v_hold_$o\[pwl\] = \[ 0 $mid 1 $mid \]"
    lappend lines "alter @v_sw_$o\[pwl\] = \[ 0 1 1 1 \]"
    lappend lines "alter c_$o = [lindex $loads_f 0]"
    lappend lines "foreach slew $slews_s"
    lappend lines "let ramp = [char::ramp_length {$slew}]"
    lappend lines "let t0 = $start"
    lappend lines "let t1 = t0 + ramp"
    lappend lines "let tstop = t1 + $settle_base"
    lappend lines "let tmax = [char::time_step ramp]"
    lappend lines "alter @[source_name $pin]\[pwl\] = \[ 0 $vdd \$&t0 $vdd \$&t1 0 \]"
    lappend lines "tran \$&tmax \$&tstop 0 \$&tmax"
    lappend lines "meas tran ion find i(v_hold_$o) at=\$&t0"
    lappend lines "let ithreshold = $off_share * ion"
    lappend lines "meas tran tin when v($in)=$mid fall=1"
    lappend lines "meas tran toff when i(v_hold_$o)=\$&ithreshold td=\$&t0 cross=1"
    lappend lines "let dz = toff - tin"
    set fields [lmap field $disable_measures {string cat $field = \$& $field}]
    lappend lines "echo \"disable $name \$slew [join $fields { }]\""
    lappend lines "destroy all"
    lappend lines "end"
    lappend lines "alter @v_sw_$o\[pwl\] = \[ 0 0 1 0 \]"
    lappend lines "alter @v_hold_$o\[pwl\] = \[ 0 0 1 0 \]"
    return $lines
}

# swing with the driver off
proc characterise::off_capacitance_lines {options info inputs} {
    variable off_measures
    variable start
    variable settle_base
    set vdd [dict get $options corner vdd]
    lassign [capacitance_slew_load [dict get $options slews] [dict get $options loads]] slew
    set ramp [char::ramp_length $slew]
    set t0 $start
    set t1 [expr {$t0 + $ramp}]
    set t2 [expr {$t1 + $settle_base}]
    set t3 [expr {$t2 + $ramp}]
    set tstop [expr {$t3 + $settle_base}]
    set tmax [char::time_step $ramp]

    set lines {}
    dict for {output off} [three_state $info] {
        set o [string tolower $output]
        foreach state [vectors [llength $inputs]] {
            if {![evaluate $off $inputs $state]} {
                continue
            }
            lappend lines "* $output with the driver off, inputs [join $state {}]"
            lappend lines {*}[hold_state $inputs $state $vdd]
            lappend lines "alter c_$o = 1e-18"
            lappend lines "alter @v_sw_$o\[pwl\] = \[ 0 1 1 1 \]"
            lappend lines "alter @v_hold_$o\[pwl\] = \[ 0 0 $t0 0 $t1 $vdd $t2 $vdd $t3 0 \]"
            lappend lines "tran $tmax $tstop 0 $tmax"
            lappend lines "meas tran qz1 integ i(v_hold_$o) from=$t0 to=$t2"
            lappend lines "meas tran qz2 integ i(v_hold_$o) from=$t2 to=$tstop"
            set fields [lmap field $off_measures {string cat $field = \$& $field}]
            lappend lines "echo \"off $output [join $state {}] [join $fields { }]\""
            lappend lines "destroy all"
        }
        lappend lines "alter @v_sw_$o\[pwl\] = \[ 0 0 1 0 \]"
        lappend lines "alter @v_hold_$o\[pwl\] = \[ 0 0 1 0 \]"
    }
    return $lines
}

# The log's points are keyed by these strings, and grid_value formats its lookups alike.
proc characterise::grid_seconds {options} {
    list [lmap value [dict get $options slews] {format %g [expr {$value * 1e-9}]}] \
         [lmap value [dict get $options loads] {format %g [expr {$value * 1e-12}]}]
}

# rising then falling input edge
proc characterise::pulse_times {settle} {
    variable start
    list \
        "let ramp = [char::ramp_length {$slew}]" \
        "let t0 = $start" \
        "let t1 = t0 + ramp" \
        "let t2 = t1 + $settle" \
        "let t3 = t2 + ramp" \
        "let tstop = t3 + $settle" \
        "let tmax = [char::time_step ramp]" \
        "let tend = tstop - tmax"
}

# 20-80% time of both edges
proc characterise::input_edges {in vdd} {
    set low [format %.6g [expr {$vdd * 0.2}]]
    set high [format %.6g [expr {$vdd * 0.8}]]
    list \
        "meas tran in1 trig v($in) val=$low rise=1 targ v($in) val=$high rise=1" \
        "meas tran in2 trig v($in) val=$high fall=1 targ v($in) val=$low fall=1"
}

# charges and end levels
proc characterise::charges {pin out} {
    set vpwr [source_name VPWR]
    set vpb [source_name VPB]
    list \
        "meas tran qin1 integ i([source_name $pin]) from=\$&t0 to=\$&t2" \
        "meas tran qin2 integ i([source_name $pin]) from=\$&t2 to=\$&tstop" \
        "meas tran qpwr1 integ i($vpwr) from=\$&t0 to=\$&t2" \
        "meas tran qpwr2 integ i($vpwr) from=\$&t2 to=\$&tstop" \
        "meas tran qpb1 integ i($vpb) from=\$&t0 to=\$&t2" \
        "meas tran qpb2 integ i($vpb) from=\$&t2 to=\$&tstop" \
        "meas tran end1 find v($out) at=\$&t2" \
        "meas tran end2 find v($out) at=\$&tend" \
        "let window1 = t2 - t0" \
        "let window2 = tstop - t2"
}

proc characterise::output_slew {edge direction out vdd} {
    set low [format %.6g [expr {$vdd * 0.2}]]
    set high [format %.6g [expr {$vdd * 0.8}]]
    if {$direction eq "rise"} {
        return "meas tran s$edge trig v($out) val=$low [td $edge]rise=1 targ v($out) val=$high [td $edge]rise=1"
    }
    return "meas tran s$edge trig v($out) val=$high [td $edge]fall=1 targ v($out) val=$low [td $edge]fall=1"
}

# figures, then the next point
proc characterise::point_end {name measures} {
    set fields [lmap field $measures {string cat $field = \$& $field}]
    list "echo \"arc $name \$slew \$load [join $fields { }]\"" "destroy all" "end" "end"
}

# second edge measured from t2
proc characterise::td {edge} {
    expr {$edge == 2 ? "td=\$&t2 " : ""}
}

proc characterise::lef_area {path cell} {
    set text [char::read_file $path "cannot read LEF $path"]
    set start [string first "\nMACRO $cell\n" $text]
    if {$start < 0} {
        char::fail "$path has no MACRO $cell"
    }
    set end [string first "\nEND $cell" $text $start]
    if {![regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} [string range $text $start $end] -> width height]} {
        char::fail "MACRO $cell of $path has no SIZE"
    }
    return [format %.4f [expr {$width * $height}]]
}

# Tcl expression over v()
proc characterise::function_expr {function inputs} {
    if {![regexp {^[A-Za-z0-9_!&|^()+* ]+$} $function]} {
        char::fail "function \"$function\" holds an operator the characteriser does not read"
    }
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $inputs} {
            char::fail "function \"$function\" names $name, which is not an input"
        }
    }
    set expression [string map {& && | || + || * &&} $function]
    regsub -all {[A-Za-z_][A-Za-z0-9_]*} $expression {$v(&)} expression
    return $expression
}

proc characterise::evaluate {function inputs state} {
    set expression [function_expr $function $inputs]
    foreach name $inputs value $state {
        set v($name) $value
    }
    expr "($expression) ? 1 : 0"
}

# first input as high bit
proc characterise::vectors {count} {
    set all {}
    for {set code 0} {$code < (1 << $count)} {incr code} {
        set vector {}
        for {set bit [expr {$count - 1}]} {$bit >= 0} {incr bit -1} {
            lappend vector [expr {($code >> $bit) & 1}]
        }
        lappend all $vector
    }
    return $all
}

# Each is {others side sense}, a state of the other inputs under which pin moves the output.
proc characterise::side_states {function inputs pin} {
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set states {}
    foreach side [vectors [llength $others]] {
        set low {}
        set high {}
        foreach name $inputs {
            if {$name eq $pin} {
                lappend low 0
                lappend high 1
            } else {
                set value [lindex $side [lsearch -exact $others $name]]
                lappend low $value
                lappend high $value
            }
        }
        set out_low [evaluate $function $inputs $low]
        set out_high [evaluate $function $inputs $high]
        if {$out_low != $out_high} {
            set sense [expr {$out_high ? "positive_unate" : "negative_unate"}]
            lappend states [list $others $side $sense]
        }
    }
    return $states
}

# entries are {state delay}
proc characterise::slowest {entries} {
    if {[llength $entries] == 0} {
        char::fail "no side state to pick from"
    }
    set best [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {[lindex $entry 1] > [lindex $best 1]} {
            set best $entry
        }
    }
    return $best
}

# Liberty "when" of a state
proc characterise::when {inputs state} {
    join [lmap name $inputs value $state {expr {$value ? $name : "!$name"}}] &
}

proc characterise::arcs {info inputs} {
    set arcs {}
    set three_state [three_state $info]
    dict for {output function} [dict get $info outputs] {
        set off [expr {[dict exists $three_state $output] ? [dict get $three_state $output] : ""}]
        foreach pin $inputs {
            set index 0
            foreach state [side_states $function $inputs $pin] {
                lassign $state others side sense
                if {$off ne "" && [driver_off $off $inputs $pin $others $side]} {
                    continue
                }
                lappend arcs [dict create name $pin:$output:$index pin $pin output $output \
                    others $others side $side sense $sense kind combinational]
                incr index
            }
        }
        if {$off eq ""} {
            continue
        }

        # enable arcs
        foreach pin $inputs {
            set index 0
            foreach state [side_states $off $inputs $pin] {
                lassign $state others side sense
                if {$sense ne "negative_unate"} {
                    char::fail "[dict get $info name]: $pin enables $output on its falling edge, which the characteriser does not handle yet"
                }
                set level [evaluate $function $inputs [full_state $inputs $pin 1 $others $side]]
                lappend arcs [dict create name $pin:$output:z$index pin $pin output $output \
                    others $others side $side sense positive_unate kind three_state level $level]
                incr index
            }
        }
    }
    return $arcs
}

proc characterise::three_state {info} {
    expr {[dict exists $info three_state] ? [dict get $info three_state] : {}}
}

# others at their side state
proc characterise::full_state {inputs pin bit others side} {
    lmap name $inputs {expr {$name eq $pin ? $bit : [lindex $side [lsearch -exact $others $name]]}}
}

# at either pin level
proc characterise::driver_off {off inputs pin others side} {
    foreach bit {0 1} {
        if {[evaluate $off $inputs [full_state $inputs $pin $bit $others $side]]} {
            return 1
        }
    }
    return 0
}

proc characterise::point_name {cell corner arc slew load} {
    format "%s at %s, arc %s, slew %.4g ns, load %.4g pF" $cell $corner $arc [expr {$slew * 1e9}] [expr {$load * 1e12}]
}

proc characterise::parse {log options inputs arcs} {
    variable measures
    variable enable_measures
    variable disable_measures
    variable off_measures
    set cell [dict get $options cell]
    set corner [dict get [dict get $options corner] name]
    if {![regexp -line {^done$} $log]} {
        char::fail "$cell at $corner: ngspice stopped before the end of the deck (see its log)"
    }
    set leakage {}
    foreach {-> state value} [regexp -all -line -inline {^leak (\S+) power=(.*)$} $log] {
        if {![char::is_number $value]} {
            char::fail "$cell at $corner: no leakage figure in state $state"
        }
        dict set leakage $state $value
    }
    if {[dict size $leakage] != (1 << [llength $inputs])} {
        char::fail "$cell at $corner: [dict size $leakage] leakage states in the log, not [expr {1 << [llength $inputs]}]"
    }
    set kinds {}
    foreach arc $arcs {
        dict set kinds [dict get $arc name] [dict get $arc kind]
    }

    set points {}
    foreach line [regexp -all -line -inline {^arc .*$} $log] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> arc slew load
        set name [point_name $cell $corner $arc $slew $load]
        if {![dict exists $kinds $arc]} {
            char::fail "$name: no such arc"
        }
        set expected [expr {[dict get $kinds $arc] eq "combinational" ? $measures : $enable_measures}]
        dict set points $arc $slew $load [numbers $name [lrange $fields 4 end] $expected]
    }
    set expected [expr {[llength [dict get $options slews]] * [llength [dict get $options loads]]}]
    foreach arc $arcs {
        set arc_name [dict get $arc name]
        set count 0
        if {[dict exists $points $arc_name]} {
            dict for {slew row} [dict get $points $arc_name] {
                incr count [dict size $row]
            }
        }
        if {$count != $expected} {
            char::fail "$cell at $corner: arc $arc_name has $count grid points in the log, not $expected"
        }
    }

    # three-state figures
    set disables {}
    foreach line [regexp -all -line -inline {^disable .*$} $log] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> arc slew
        set name [format "%s at %s, disable arc %s, slew %.4g ns" $cell $corner $arc [expr {$slew * 1e9}]]
        dict set disables $arc $slew [numbers $name [lrange $fields 3 end] $disable_measures]
    }
    set off {}
    foreach line [regexp -all -line -inline {^off .*$} $log] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> output state
        dict set off $output $state [numbers "$cell at $corner, $output off in state $state" [lrange $fields 3 end] $off_measures]
    }
    foreach arc $arcs {
        if {[dict get $arc kind] ne "three_state"} {
            continue
        }
        set arc_name [dict get $arc name]
        set output [dict get $arc output]
        set count [expr {[dict exists $disables $arc_name] ? [dict size [dict get $disables $arc_name]] : 0}]
        if {$count != [llength [dict get $options slews]]} {
            char::fail "$cell at $corner: disable arc $arc_name has $count slews in the log, not [llength [dict get $options slews]]"
        }
        if {![dict exists $off $output]} {
            char::fail "$cell at $corner: no capacitance of $output with the driver off in the log"
        }
    }
    dict create leakage $leakage points $points disables $disables off $off
}

# key=value fields of one line
proc characterise::numbers {name fields expected} {
    set values {}
    foreach field $fields {
        if {![regexp {^([a-z0-9]+)=(.*)$} $field -> key value] || ![char::is_number $value]} {
            char::fail "$name: no number for [lindex [split $field =] 0]"
        }
        dict set values $key $value
    }
    foreach key $expected {
        if {![dict exists $values $key]} {
            char::fail "$name: no number for $key"
        }
    }
    return $values
}

proc characterise::grid_value {points arc slew load key} {
    dict get $points $arc [format %g $slew] [format %g $load] $key
}

# in s and F
proc characterise::capacitance_slew_load {slews loads} {
    variable capacitance_point
    lassign $capacitance_point slew_index load_index
    set slew [lindex $slews [expr {min($slew_index, [llength $slews] - 1)}]]
    set load [lindex $loads [expr {min($load_index, [llength $loads] - 1)}]]
    list [expr {$slew * 1e-9}] [expr {$load * 1e-12}]
}

proc characterise::tables {options info inputs outputs arcs figures area} {
    set points [dict get $figures points]
    check_settled $options $arcs $points

    set result_arcs {}
    foreach pin $inputs {
        foreach output $outputs {
            set mine [lmap arc $arcs {
                expr {[dict get $arc pin] eq $pin && [dict get $arc output] eq $output
                      && [dict get $arc kind] eq "combinational" ? $arc : [continue]}
            }]
            if {[llength $mine] > 0} {
                dict set result_arcs $pin:$output [combinational_tables $options $inputs $mine $figures]
            }
        }
    }
    set result_arcs [dict merge $result_arcs [three_state_tables $options $inputs $arcs $figures]]

    result $options $info [dict create inputs $inputs area $area states $inputs leakage [dict get $figures leakage] \
        pins [input_capacitances $options $inputs $arcs $points] arcs $result_arcs \
        input_slews [input_slews $options $arcs $points] \
        three_state [three_state $info] output_pins [off_capacitance [dict get $figures off] [dict get $options corner vdd]]]
}

proc characterise::check_settled {options arcs points} {
    set cell [dict get $options cell]
    set corner_name [dict get $options corner name]
    set vdd [dict get $options corner vdd]
    set slews [dict get $options slews]
    set loads [dict get $options loads]
    foreach arc $arcs {
        set name [dict get $arc name]
        if {[dict get $arc kind] eq "three_state"} {
            set level [dict get $arc level]
            foreach slew $slews {
                foreach load $loads {
                    set value [grid_value $points $name [expr {$slew * 1e-9}] [expr {$load * 1e-12}] end1]
                    if {abs($value - $level * $vdd) > 0.02 * $vdd} {
                        char::fail "[point_name $cell $corner_name $name [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]: the enabled output is at $value V, not settled at [expr {$level * $vdd}] V"
                    }
                }
            }
            continue
        }
        set after_first [expr {[dict get $arc sense] eq "negative_unate" ? 0 : $vdd}]
        set after_second [expr {$vdd - $after_first}]
        foreach slew $slews {
            foreach load $loads {
                set ends [list [grid_value $points $name [expr {$slew * 1e-9}] [expr {$load * 1e-12}] end1] \
                              [grid_value $points $name [expr {$slew * 1e-9}] [expr {$load * 1e-12}] end2]]
                foreach value $ends target [list $after_first $after_second] {
                    if {abs($value - $target) > 0.02 * $vdd} {
                        char::fail "[point_name $cell $corner_name $name [expr {$slew * 1e-9}] [expr {$load * 1e-12}]]: the output is at $value V, not settled at $target V before the next edge"
                    }
                }
            }
        }
    }
}

proc characterise::combinational_tables {options inputs arcs figures} {
    set pin [dict get [lindex $arcs 0] pin]
    set output [dict get [lindex $arcs 0] output]
    set senses [lsort -unique [lmap arc $arcs {dict get $arc sense}]]
    if {[llength $senses] != 1} {
        char::fail "[dict get $options cell]: $pin to $output is not unate, which the characteriser does not handle yet"
    }
    set sense [lindex $senses 0]

    set tables {}
    foreach slew [dict get $options slews] {
        set rows {}
        foreach load [dict get $options loads] {
            foreach edge {rise fall} {
                lassign [edge_figures $options $inputs $arcs $figures $sense $edge \
                    [expr {$slew * 1e-9}] [expr {$load * 1e-12}]] delay transition energy
                dict lappend rows cell_$edge [format %.6g [expr {$delay * 1e9}]]
                dict lappend rows ${edge}_transition [format %.6g [expr {$transition * 1e9}]]
                dict lappend rows ${edge}_power [format %.6g [expr {$energy * 1e12}]]
            }
        }
        foreach edge {rise fall} {
            foreach table [list cell_$edge ${edge}_transition ${edge}_power] {
                dict lappend tables $table [dict get $rows $table]
            }
        }
    }
    dict set tables sense $sense
    dict set tables type combinational
    return $tables
}

# slowest side state
proc characterise::edge_figures {options inputs arcs figures sense edge slew load} {
    set vdd [dict get $options corner vdd]
    set points [dict get $figures points]

    # edge 1 is the rising input
    set number [expr {($sense eq "negative_unate") == ($edge eq "fall") ? 1 : 2}]
    set entries [lmap arc $arcs {list $arc [grid_value $points [dict get $arc name] $slew $load d$number]}]
    lassign [slowest $entries] arc delay
    set name [dict get $arc name]
    set transition [grid_value $points $name $slew $load s$number]
    set charge [expr {[grid_value $points $name $slew $load qpwr$number] + [grid_value $points $name $slew $load qpb$number]}]
    set window [grid_value $points $name $slew $load window$number]

    # leakage of the final state
    set state [full_state $inputs [dict get $arc pin] [expr {$number == 1}] [dict get $arc others] [dict get $arc side]]
    set energy [expr {-$vdd * $charge - [dict get $figures leakage [join $state {}]] * $window}]
    if {$edge eq "rise"} {
        set energy [expr {$energy - $load * $vdd * $vdd}]
    }
    list $delay $transition $energy
}

# charge over swing
proc characterise::input_capacitances {options inputs arcs points} {
    set vdd [dict get $options corner vdd]
    lassign [capacitance_slew_load [dict get $options slews] [dict get $options loads]] slew load
    set pins {}
    foreach pin $inputs {
        set mine [lmap arc $arcs {expr {[dict get $arc pin] eq $pin ? $arc : [continue]}}]
        if {[llength $mine] == 0} {
            char::fail "[dict get $options cell]: input $pin moves no output, so its capacitance is not measured"
        }
        set name [dict get [lindex $mine 0] name]
        set rise [expr {-[grid_value $points $name $slew $load qin1] / $vdd * 1e12}]
        set fall [expr {[grid_value $points $name $slew $load qin2] / $vdd * 1e12}]
        dict set pins $pin [dict create rise_capacitance [format %.6g $rise] fall_capacitance [format %.6g $fall] \
            capacitance [format %.6g [expr {($rise + $fall) / 2}]]]
    }
    return $pins
}

# for the ramp test
proc characterise::input_slews {options arcs points} {
    set load [expr {[lindex [dict get $options loads] 0] * 1e-12}]
    set input_slews {}
    foreach arc $arcs {
        set name [dict get $arc name]
        foreach slew [dict get $options slews] {
            set seconds [expr {$slew * 1e-9}]
            dict set input_slews $name $slew [list \
                [format %.6g [expr {[grid_value $points $name $seconds $load in1] * 1e9}]] \
                [format %.6g [expr {[grid_value $points $name $seconds $load in2] * 1e9}]]]
        }
    }
    return $input_slews
}

# The greatest load of each output (pF): the cell's own limit, else the grid's last load.
proc characterise::max_capacitances {options info} {
    set cell [dict get $options cell]
    set limits {}
    foreach output [dict keys [dict get $info outputs]] {
        dict set limits $output [lindex [dict get $options loads] end]
    }
    if {[dict exists $info max_capacitance]} {
        dict for {output value} [dict get $info max_capacitance] {
            if {![dict exists $limits $output]} {
                char::fail "$cell: max_capacitance names $output, which is no output"
            }
            if {![char::is_number $value] || $value <= 0} {
                char::fail "$cell: max_capacitance of $output must be a positive number, not \"$value\""
            }
            dict set limits $output $value
        }
    }
    return $limits
}

# Figures holds inputs, area, states (the names of the leakage states), leakage, pins, arcs and
# input_slews, and may hold three_state, output_pins and sequential. Leakage comes out in nW.
proc characterise::result {options info figures} {
    set figures [dict merge {three_state {} output_pins {} sequential {}} $figures]
    set corner [dict get $options corner]
    set states [dict get $figures states]
    set leakage_nw {}
    set total 0.0
    foreach state [vectors [llength $states]] {
        set value [format %.6g [expr {[dict get $figures leakage [join $state {}]] * 1e9}]]
        dict set leakage_nw [when $states $state] $value
        set total [expr {$total + $value}]
    }
    dict create \
        cell [dict get $options cell] corner [dict get $corner name] process [dict get $corner process] \
        vdd [dict get $corner vdd] temp [dict get $corner temp] \
        netlist [dict get $options netlist] \
        slews [dict get $options slews] loads [dict get $options loads] area [dict get $figures area] \
        inputs [dict get $figures inputs] outputs [dict get $info outputs] \
        max_capacitance [max_capacitances $options $info] \
        pins [dict get $figures pins] arcs [dict get $figures arcs] \
        leakage $leakage_nw mean_leakage [format %.6g [expr {$total / [dict size $leakage_nw]}]] \
        input_slews [dict get $figures input_slews] \
        three_state [dict get $figures three_state] output_pins [dict get $figures output_pins] \
        sequential [dict get $figures sequential]
}

# Disable delays are repeated over the loads, because a released output has no load to drive.
proc characterise::three_state_tables {options inputs arcs figures} {
    set leakage [dict get $figures leakage]
    set points [dict get $figures points]
    set disables [dict get $figures disables]
    set vdd [dict get $options corner vdd]
    set slews [dict get $options slews]
    set loads [dict get $options loads]
    set tables {}
    foreach arc $arcs {
        if {[dict get $arc kind] eq "three_state"} {
            dict lappend groups [dict get $arc pin]:[dict get $arc output] $arc
        }
    }
    if {![info exists groups]} {
        return {}
    }
    dict for {key mine} $groups {
        set enable [dict create sense positive_unate type three_state_enable]
        set disable [dict create sense negative_unate type three_state_disable]
        foreach edge {rise fall} level {1 0} {
            set driven [lmap arc $mine {expr {[dict get $arc level] == $level ? $arc : [continue]}}]
            if {[llength $driven] == 0} {
                char::fail "[dict get $options cell]: $key never drives the output to $level"
            }
            set delays {}
            set transitions {}
            set energies {}
            set offs {}
            foreach slew $slews {
                set s [expr {$slew * 1e-9}]
                set delay_row {}
                set transition_row {}
                set energy_row {}
                foreach load $loads {
                    set c [expr {$load * 1e-12}]
                    set entries [lmap arc $driven {list $arc [grid_value $points [dict get $arc name] $s $c d1]}]
                    lassign [slowest $entries] arc delay
                    set name [dict get $arc name]
                    set charge 0.0
                    set leaked 0.0
                    foreach number {1 2} bit {1 0} {
                        set charge [expr {$charge + [grid_value $points $name $s $c qpwr$number] + [grid_value $points $name $s $c qpb$number]}]
                        set state [full_state $inputs [dict get $arc pin] $bit [dict get $arc others] [dict get $arc side]]
                        set leaked [expr {$leaked + [dict get $leakage [join $state {}]] * [grid_value $points $name $s $c window$number]}]
                    }
                    set energy [expr {-$vdd * $charge - $leaked}]
                    if {$level} {
                        set energy [expr {$energy - $c * $vdd * $vdd}]
                    }
                    lappend delay_row [format %.6g [expr {$delay * 1e9}]]
                    lappend transition_row [format %.6g [expr {[grid_value $points $name $s $c s1] * 1e9}]]
                    lappend energy_row [format %.6g [expr {$energy * 1e12}]]
                }
                lappend delays $delay_row
                lappend transitions $transition_row
                lappend energies $energy_row

                # disable, slowest side state
                set off_delay [lindex [slowest [lmap arc $driven {list $arc [dict get $disables [dict get $arc name] [format %g $s] dz]}]] 1]
                lappend offs [lrepeat [llength $loads] [format %.6g [expr {$off_delay * 1e9}]]]
            }
            dict set enable cell_$edge $delays
            dict set enable ${edge}_transition $transitions
            dict set enable ${edge}_power $energies

            # Liberty names a disable by the level it leaves, so 1 to Z is cell_fall.
            dict set disable [expr {$level ? "cell_fall" : "cell_rise"}] $offs
        }
        dict set tables $key:three_state_enable $enable
        dict set tables $key:three_state_disable $disable
    }
    return $tables
}

# mean over driver-off states
proc characterise::off_capacitance {off vdd} {
    set pins {}
    dict for {output states} $off {
        set rise 0.0
        set fall 0.0
        dict for {state values} $states {
            set rise [expr {$rise - [dict get $values qz1] / $vdd * 1e12}]
            set fall [expr {$fall + [dict get $values qz2] / $vdd * 1e12}]
        }
        set count [dict size $states]
        set rise [expr {$rise / $count}]
        set fall [expr {$fall / $count}]
        dict set pins $output [dict create rise_capacitance [format %.6g $rise] fall_capacitance [format %.6g $fall] \
            capacitance [format %.6g [expr {($rise + $fall) / 2}]]]
    }
    return $pins
}

proc characterise::main {argv} {
    variable supplies
    set options [options $argv]
    set cell [dict get $options cell]
    set info [cells::info $cell]
    set ports [char::subckt_ports [dict get $options netlist] $cell]
    set outputs [dict keys [dict get $info outputs]]
    set inputs {}
    foreach port $ports {
        if {$port ni $supplies && $port ni $outputs} {
            lappend inputs $port
        }
    }
    foreach pin [concat $outputs $supplies] {
        if {$pin ni $ports} {
            char::fail "the netlist of $cell has no port $pin"
        }
    }
    set area [lef_area [dict get $info lef] $cell]
    # a wrong limit stops the run before ngspice
    max_capacitances $options $info
    set out [dict get $options out]
    file delete -force $out

    if {[dict size [flip_flop $info]] > 0} {
        char::write_file [file join $out char.sp] [sequential_deck $options $info $ports $inputs]
        set log [char::read_file [char::run_ngspice $out char.sp]]
        set result [sequential_tables $options $info $inputs [sequential_parse $log $options] $area]
    } else {
        set arcs [arcs $info $inputs]
        char::write_file [file join $out char.sp] [deck $options $info $ports $inputs $outputs $arcs]
        set log [char::read_file [char::run_ngspice $out char.sp]]
        set figures [parse $log $options $inputs $arcs]
        set result [tables $options $info $inputs $outputs $arcs $figures $area]
    }
    char::write_result [file join $out result.tcl] $result
    puts "characterise: $cell at [dict get $options corner name] done"
}

char::entry characterise [info script] $argv characterise::main
