# Flip-flops in the characteriser

namespace eval characterise {
    # the kit's constraint index (ns)
    variable constraint_slews {0.01 0.5 1.5}

    # allowed growth of clock-to-Q
    variable degrade 0.1

    # D-to-CLK offset bisection (s)
    variable first_bracket {setup {-0.5e-9 1.0e-9} hold {-1.0e-9 0.5e-9}}
    variable first_steps 11
    variable next_half 0.5e-9
    variable next_steps 10

    # pulse width search (s)
    variable pulse_span 1.0e-9
    variable pulse_steps 10

    # first edge after the operating point
    variable lead 2e-11

    # A setup or hold run first clocks the stored level in again, CLK high then low (s). The operating
    # point leaves the floating stack nodes of the feedback at their DC level, where a running clock
    # never leaves them. The low time lets dfxtp_1 at ss open its master to a hold's new D.
    variable preset {0.5e-9 1.0e-9}

    # low pulse spacing
    variable pulse_gap 0.5e-9

    # Leakage is read 10 us after the start, by when the stack nodes that only leakage charges
    # have settled.
    variable leak_time 1e-5
    variable leak_step 2e-7
}

proc characterise::flip_flop {info} {
    expr {[dict exists $info flip_flop] ? [dict get $info flip_flop] : {}}
}

# .ic from parameter qold
proc characterise::state_lines {info ports netlist vdd} {
    set text [char::read_file $netlist]
    set terms {}
    foreach {name sense} [dict get [flip_flop $info] state] {
        if {$name in $ports} {
            set probe [node $name]
        } elseif {[regexp "\[ \n\]$name\[ \n\]" $text]} {
            set probe xdut.$name
        } else {
            char::fail "the netlist of [dict get $info name] has no state node $name"
        }
        set value [expr {$sense eq "positive" ? "{$vdd*qold}" : "{$vdd-$vdd*qold}"}]
        lappend terms "v($probe)=$value"
    }
    list ".param qold=0" ".ic [join $terms { }]"
}

# centred on a time vector
proc characterise::ramp_pwl {pin from to centre ramp} {
    return "let edge0 = $centre - $ramp / 2\nlet edge1 = $centre + $ramp / 2\nalter @[source_name $pin]\[pwl\] = \[ 0 $from \$&edge0 $from \$&edge1 $to \]"
}

proc characterise::steady {pin level} {
    return "alter @[source_name $pin]\[pwl\] = \[ 0 $level 1 $level \]"
}

# Q in time and settled
proc characterise::arrived {bit vdd} {
    set mid [format %.6g [expr {$vdd / 2.0}]]
    if {$bit} {
        return "let ok = (qlate gt $mid) * (qend gt [format %.6g [expr {0.9 * $vdd}]])"
    }
    return "let ok = (qlate lt $mid) * (qend lt [format %.6g [expr {0.1 * $vdd}]])"
}

# narrows lo and hi
proc characterise::bisection_step {body bit vdd} {
    set lines [list "let x = (\$lo + \$hi) / 2"]
    lappend lines {*}$body
    lappend lines \
        "meas tran qlate find v(n_q) at=\$&deadline" \
        "let tlast = tstop - tmax" \
        "meas tran qend find v(n_q) at=\$&tlast" \
        [arrived $bit $vdd] \
        "if ok gt 0.5" \
        "set hi = \"\$&x\"" \
        "set passed = 1" \
        "else" \
        "set lo = \"\$&x\"" \
        "set failed = 1" \
        "end" \
        "destroy all"
    return $lines
}

# x is D's offset before CLK for setup and after it for hold.
proc characterise::constraint_run {kind clock data stored clock_slew data_slew reference vdd} {
    variable lead
    variable degrade
    variable preset
    set new [expr {1 - $stored}]
    set rc [char::ramp_length [expr {$clock_slew * 1e-9}]]
    set rd [char::ramp_length [expr {$data_slew * 1e-9}]]

    # preset pulse, then D to the level it leaves at x
    lassign $preset high_time low_time
    set high [expr {$lead + 1e-11}]
    set fall [expr {$high + $high_time}]
    set begin [expr {$fall + 1e-11 + $low_time}]
    set change [expr {$high + $high_time / 2}]

    # For setup D moves to the new level, and for hold it leaves it.
    if {$kind eq "setup"} {
        set from [level $stored $vdd]
        set to [level $new $vdd]
        set sign -1
    } else {
        set from [level $new $vdd]
        set to [level $stored $vdd]
        set sign 1
    }
    set body [list \
        "let first = $begin + $rd / 2 - ($sign) * x" \
        "let earliest = [expr {$begin + $rc / 2}]" \
        "let tc = (earliest + first + abs(earliest - first)) / 2" \
        "let td = tc + ($sign) * x" \
        "let deadline = tc + [expr {1 + $degrade}] * \$$reference" \
        "let last = td + $rd / 2" \
        "let tstop = (deadline + last + abs(deadline - last)) / 2 + \$$reference" \
        "let tmax = [char::time_step [expr {max($rc, $rd)}]]" \
        "let edge0 = tc - $rc / 2" \
        "let edge1 = tc + $rc / 2" \
        "alter @[source_name $clock]\[pwl\] = \[ 0 0 $lead 0 $high $vdd $fall $vdd [expr {$fall + 1e-11}] 0 \$&edge0 0 \$&edge1 $vdd \]" \
        "let edge0 = td - $rd / 2" \
        "let edge1 = td + $rd / 2" \
        "alter @[source_name $data]\[pwl\] = \[ 0 [level $stored $vdd] $change [level $stored $vdd] [expr {$change + 1e-11}] $from \$&edge0 $from \$&edge1 $to \]" \
        "tran \$&tmax \$&tstop 0 \$&tmax"]
    list $body $new
}

# each from its neighbour
proc characterise::constraint_table {kind clock data stored vdd constraint_slews} {
    variable first_bracket
    variable first_steps
    variable next_half
    variable next_steps
    set count [llength $constraint_slews]
    set lines {}
    set first 1
    for {set row 0} {$row < $count} {incr row} {
        # Snake order, so each point's neighbour is the one before it.
        set columns [expr {$row % 2 ? [lreverse [lsearch -all $constraint_slews *]] : [lsearch -all $constraint_slews *]}]
        foreach column $columns {
            set clock_slew [lindex $constraint_slews $row]
            set data_slew [lindex $constraint_slews $column]
            lappend lines "* $kind, stored $stored, CLK slew $clock_slew, D slew $data_slew"
            if {$first} {
                lassign [dict get $first_bracket $kind] low high
                lappend lines "set lo = $low" "set hi = $high"
                set steps $first_steps
                set first 0
            } else {
                lappend lines \
                    "let low = \$hi - $next_half" \
                    "let high = \$hi + $next_half" \
                    "set lo = \"\$&low\"" \
                    "set hi = \"\$&high\""
                set steps $next_steps
            }
            lassign [constraint_run $kind $clock $data $stored $clock_slew $data_slew reference$row $vdd] body bit
            lappend lines "set passed = 0" "set failed = 0" "repeat $steps"
            lappend lines {*}[bisection_step $body $bit $vdd]
            lappend lines "end"
            lappend lines "echo \"$kind $stored $row $column lo=\$lo hi=\$hi passed=\$passed failed=\$failed\""
        }
    }
    return $lines
}

# reference clock-to-Q, D long settled
proc characterise::references {clock data stored vdd load constraint_slews name} {
    variable lead
    variable settle_base
    variable settle_per_farad
    set settle [expr {$settle_base + $settle_per_farad * $load}]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    set edge [expr {$stored ? "fall" : "rise"}]
    set lines [list [steady $data [level [expr {1 - $stored}] $vdd]] "alter c_q = $load"]
    foreach slew $constraint_slews row [lsearch -all $constraint_slews *] {
        set rc [char::ramp_length [expr {$slew * 1e-9}]]
        lappend lines \
            "* $name, stored $stored, CLK slew $slew" \
            "let tc = [expr {$lead + $rc / 2}]" \
            [ramp_pwl $clock 0 $vdd tc $rc] \
            "tran [char::time_step $rc] [expr {$lead + $rc + $settle}] 0 [char::time_step $rc]" \
            "meas tran ref trig v([node $clock]) val=$mid rise=1 targ v(n_q) val=$mid $edge=1" \
            "set $name$row = \"\$&ref\"" \
            "echo \"$name $stored $row ref=\$&ref\"" \
            "destroy all"
    }
    return $lines
}

# Least full swing first, at one end of Q's load range. Where Q is the slave's store, a loaded Q
# needs a longer high pulse before the slave's feedback closes on it; a buffered Q needs its
# longest pulse at the least load, where the allowed growth of clock-to-Q is shortest.
proc characterise::pulse_widths {clock data stored vdd load constraint_slews end reference} {
    variable lead
    variable degrade
    variable pulse_span
    variable pulse_steps
    variable pulse_gap
    set new [expr {1 - $stored}]
    set lines [list "alter c_q = $load"]
    foreach slew $constraint_slews row [lsearch -all $constraint_slews *] {
        set rc [char::ramp_length [expr {$slew * 1e-9}]]
        set least [format %.6g [expr {$rc * 1.001 + 1e-13}]]
        set tmax "let tmax = [char::time_step $rc]"
        foreach kind {high low} {
            if {$kind eq "high"} {
                # D at the new level, CLK high for x
                set body [list \
                    [steady $data [level $new $vdd]] \
                    "let tc = [expr {$lead + $rc / 2}]" \
                    "let tf = tc + x" \
                    "let edge0 = tc - $rc / 2" \
                    "let edge1 = tc + $rc / 2" \
                    "let edge2 = tf - $rc / 2" \
                    "let edge3 = tf + $rc / 2" \
                    "alter @[source_name $clock]\[pwl\] = \[ 0 0 \$&edge0 0 \$&edge1 $vdd \$&edge2 $vdd \$&edge3 0 \]" \
                    "let deadline = tc + [expr {1 + $degrade}] * \$$reference$row" \
                    "let tstop = edge3 + 2 * \$$reference$row" \
                    $tmax \
                    "tran \$&tmax \$&tstop 0 \$&tmax"]
            } else {
                # Q takes the stored level again and D moves while CLK is high. Then CLK is
                # low for x.
                set high_start [expr {$lead + $rc}]
                set data_edge [expr {$high_start + $pulse_gap}]
                set fall [expr {$data_edge + $pulse_gap + $rc / 2}]
                set body [list \
                    "let ta = [expr {$lead + $rc / 2}]" \
                    "let tf = $fall" \
                    "let tr = tf + x" \
                    "let edge0 = ta - $rc / 2" \
                    "let edge1 = ta + $rc / 2" \
                    "let edge2 = tf - $rc / 2" \
                    "let edge3 = tf + $rc / 2" \
                    "let edge4 = tr - $rc / 2" \
                    "let edge5 = tr + $rc / 2" \
                    "alter @[source_name $clock]\[pwl\] = \[ 0 0 \$&edge0 0 \$&edge1 $vdd \$&edge2 $vdd \$&edge3 0 \$&edge4 0 \$&edge5 $vdd \]" \
                    "alter @[source_name $data]\[pwl\] = \[ 0 [level $stored $vdd] $data_edge [level $stored $vdd] [expr {$data_edge + 1e-11}] [level $new $vdd] \]" \
                    "let deadline = tr + [expr {1 + $degrade}] * \$$reference$row" \
                    "let tstop = deadline + \$$reference$row" \
                    $tmax \
                    "tran \$&tmax \$&tstop 0 \$&tmax" \
                    "meas tran qheld find v(n_q) at=[expr {$fall - $rc / 2}]" \
                    "echo \"held $stored $row q=\$&qheld\""]
            }
            lappend lines "* pulse $kind, $end load, stored $stored, CLK slew $slew"
            lappend lines "set lo = $least" "set hi = [format %.6g [expr {$least + $pulse_span}]]"
            lappend lines "set passed = 0" "set failed = 0" "set bound = 0"
            lappend lines "let x = $least" {*}$body
            lappend lines \
                "meas tran qlate find v(n_q) at=\$&deadline" \
                "let tlast = tstop - tmax" \
                "meas tran qend find v(n_q) at=\$&tlast" \
                [arrived $new $vdd] \
                "if ok gt 0.5" \
                "set hi = $least" \
                "set passed = 1" \
                "set bound = 1" \
                "else" \
                "set failed = 1" \
                "end" \
                "destroy all" \
                "if \$bound lt 1" \
                "repeat $pulse_steps"
            lappend lines {*}[bisection_step $body $new $vdd]
            lappend lines "end" "end"
            lappend lines "echo \"pulse $kind $end $stored $row lo=\$lo hi=\$hi passed=\$passed failed=\$failed bound=\$bound\""
        }
    }
    return $lines
}

# one pin's edges, Q still
proc characterise::pin_edges {pin label vdd settle slews_s} {
    set lines {}
    lappend lines "foreach slew $slews_s"
    lappend lines {*}[pulse_times $settle]
    lappend lines "alter @[source_name $pin]\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 $vdd \$&t2 $vdd \$&t3 0 \]"
    lappend lines "tran \$&tmax \$&tstop 0 \$&tmax"
    lappend lines {*}[input_edges [node $pin] $vdd]
    lappend lines {*}[charges $pin n_q]
    set fields [lmap field {in1 in2 qin1 qin2 qpwr1 qpwr2 qpb1 qpb2 end1 end2 window1 window2} {string cat $field = \$& $field}]
    lappend lines "echo \"pin $label \$slew [join $fields { }]\"" "destroy all" "end"
    return $lines
}

# one stored Q
proc characterise::sequential_group {options info stored} {
    variable leak_time
    variable lead
    set vdd [dict get $options corner vdd]
    set mid [format %.6g [expr {$vdd / 2.0}]]
    set clock [dict get [flip_flop $info] clocked_on]
    set data [dict get [flip_flop $info] next_state]
    set new [expr {1 - $stored}]
    lassign [grid_seconds $options] slews_s loads_f
    set first_load [lindex $loads_f 0]

    set lines [list "* stored Q $stored"]

    # Leakage of each CLK and D state with Q kept. Gear integration is used, because trapezoidal
    # integration leaves the supply current ringing by a microampere.
    variable leak_step
    set leak_read [expr {$leak_time - $leak_step}]
    foreach state {{0 0} {0 1} {1 0} {1 1}} {
        lassign $state clock_bit data_bit
        lappend lines \
            "alter c_q = $first_load" \
            [expr {$clock_bit ? "alter @[source_name $clock]\[pwl\] = \[ 0 0 $lead 0 [expr {$lead + 1e-11}] $vdd \]" : [steady $clock 0]}] \
            "alter @[source_name $data]\[pwl\] = \[ 0 [level $stored $vdd] [expr {5 * $lead}] [level $stored $vdd] [expr {5 * $lead + 1e-11}] [level $data_bit $vdd] \]" \
            "option method=gear" \
            "tran 1e-9 $leak_time 0 $leak_step" \
            "option method=trap" \
            "meas tran ipwr find i([source_name VPWR]) at=$leak_read" \
            "meas tran ipb find i([source_name VPB]) at=$leak_read" \
            "meas tran qend find v(n_q) at=$leak_read" \
            "let leak = -$vdd * (ipwr + ipb)" \
            "echo \"leak $clock_bit$data_bit$stored power=\$&leak q=\$&qend\"" \
            "destroy all"
    }

    # clock to Q
    variable settle_base
    variable settle_per_farad
    set settle "$settle_base + $settle_per_farad * \$load"
    set edge [expr {$new ? "rise" : "fall"}]
    lappend lines "* clock to Q, stored $stored" [steady $data [level $new $vdd]]
    lappend lines "foreach slew $slews_s" "foreach load $loads_f"
    lappend lines {*}[pulse_times $settle]
    lappend lines \
        "alter @[source_name $clock]\[pwl\] = \[ 0 0 \$&t0 0 \$&t1 $vdd \]" \
        "alter c_q = \$load" \
        "tran \$&tmax \$&t2 0 \$&tmax" \
        {*}[lrange [input_edges [node $clock] $vdd] 0 0] \
        "meas tran d1 trig v([node $clock]) val=$mid rise=1 targ v(n_q) val=$mid $edge=1" \
        [output_slew 1 $edge n_q $vdd] \
        "meas tran qin1 integ i([source_name $clock]) from=\$&t0 to=\$&t2" \
        "meas tran qpwr1 integ i([source_name VPWR]) from=\$&t0 to=\$&t2" \
        "meas tran qpb1 integ i([source_name VPB]) from=\$&t0 to=\$&t2" \
        "let tend = t2 - tmax" \
        "meas tran end1 find v(n_q) at=\$&tend" \
        "let window1 = t2 - t0"
    set fields [lmap field {in1 d1 s1 qin1 qpwr1 qpb1 end1 window1} {string cat $field = \$& $field}]
    lappend lines "echo \"clock $stored \$slew \$load [join $fields { }]\"" "destroy all" "end" "end"

    # CLK edges, Q kept
    lappend lines "* CLK edges, stored $stored" [steady $data [level $stored $vdd]] "alter c_q = $first_load"
    lappend lines "set load = $first_load"
    lappend lines {*}[pin_edges $clock "$clock $stored" $vdd $settle $slews_s]

    # D edges, CLK low
    lappend lines "* D edges, stored $stored" [steady $clock 0]
    lappend lines {*}[pin_edges $data "$data $stored" $vdd $settle $slews_s]

    # setup, hold and pulse width
    set constraint_slews [dict get $options constraint_slews]
    lappend lines {*}[references $clock $data $stored $vdd $first_load $constraint_slews reference]
    lappend lines {*}[constraint_table setup $clock $data $stored $vdd $constraint_slews]
    lappend lines {*}[constraint_table hold $clock $data $stored $vdd $constraint_slews]
    lappend lines {*}[pulse_widths $clock $data $stored $vdd $first_load $constraint_slews least reference]
    set greatest_load [format %g [expr {[dict get [max_capacitances $options $info] Q] * 1e-12}]]
    lappend lines {*}[references $clock $data $stored $vdd $greatest_load $constraint_slews pulse_reference]
    lappend lines {*}[pulse_widths $clock $data $stored $vdd $greatest_load $constraint_slews greatest pulse_reference]
    return $lines
}

proc characterise::sequential_deck {options info ports inputs} {
    set cell [dict get $options cell]
    if {[dict keys [dict get $info outputs]] ne "Q"} {
        char::fail "$cell: the characteriser times flip-flops with the one output Q"
    }
    set vdd [dict get $options corner vdd]
    set lines [bench_lines $options $ports $inputs]
    lappend lines "c_q n_q 0 1f"
    lappend lines {*}[state_lines $info $ports [dict get $options netlist] $vdd]
    lappend lines "" ".control"
    lappend lines {*}[sequential_group $options $info 0]
    lappend lines "alterparam qold=1" "reset"
    lappend lines {*}[sequential_group $options $info 1]
    lappend lines "echo \"done\"" ".endc" ".end"
    return [join $lines \n]\n
}

proc characterise::at_level {value bit vdd share} {
    expr {abs($value - $bit * $vdd) <= $share * $vdd}
}

# Every problem is collected before the run fails, so one broken run names all of them.
proc characterise::sequential_parse {log options} {
    set cell [dict get $options cell]
    set corner [dict get $options corner name]
    set vdd [dict get $options corner vdd]
    set slews [dict get $options constraint_slews]
    set where "$cell at $corner"
    if {![regexp -line {^done$} $log]} {
        char::fail "$where: ngspice stopped before the end of the deck (see its log)"
    }
    set found [dict create leak {} reference {} pulse_reference {} clock {} pin {} setup {} hold {} pulse {}]
    set problems {}

    foreach {-> name stored row value} [regexp -all -line -inline {^(reference|pulse_reference) (\d) (\d) ref=(.*)$} $log] {
        if {![char::is_number $value] || $value <= 0} {
            set load [expr {$name eq "reference" ? "" : " and the greatest load"}]
            lappend problems "$where: D never reaches Q at CLK slew [lindex $slews $row] ns$load with Q stored at $stored"
            continue
        }
        dict set found $name $stored $row $value
    }
    foreach {-> state value q} [regexp -all -line -inline {^leak (\d\d\d) power=(\S*) q=(\S*)$} $log] {
        set name "$where, leakage in state $state"
        if {![char::is_number $value] || ![char::is_number $q]} {
            lappend problems "$name: no number"
        } elseif {![at_level $q [string index $state 2] $vdd 0.1]} {
            lappend problems "$name: Q did not keep its stored level ($q V)"
        } else {
            dict set found leak $state $value
        }
    }
    foreach line [regexp -all -line -inline {^clock .*$} $log] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> stored slew load
        if {[catch {numbers "$where, clock to Q from $stored, slew $slew, load $load" [lrange $fields 4 end] {in1 d1 s1 qin1 qpwr1 qpb1 end1 window1}} values]} {
            lappend problems $values
            continue
        }
        dict set found clock $stored $slew $load $values
    }
    foreach line [regexp -all -line -inline {^pin .*$} $log] {
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields -> pin stored slew
        if {[catch {numbers "$where, $pin edges with Q at $stored, slew $slew" [lrange $fields 4 end] {in1 in2 qin1 qin2 qpwr1 qpwr2 qpb1 qpb2 end1 end2 window1 window2}} values]} {
            lappend problems $values
            continue
        }
        dict set found pin $pin $stored $slew $values
    }
    foreach {-> kind stored row column lo hi passed failed} [regexp -all -line -inline {^(setup|hold) (\d) (\d) (\d) lo=(\S*) hi=(\S*) passed=(\S*) failed=(\S*)$} $log] {
        set name "$where, $kind with Q stored at $stored, CLK slew [lindex $slews $row] ns, D slew [lindex $slews $column] ns"
        if {![char::is_number $lo] || ![char::is_number $hi]} {
            lappend problems "$name: no number"
        } elseif {$passed ne "1" || $failed ne "1"} {
            lappend problems "$name: the bisection did not settle within its steps (last bracket $lo to $hi s)"
        } else {
            dict set found $kind $stored $row $column $hi
        }
    }
    foreach {-> kind end stored row lo hi passed failed bound} [regexp -all -line -inline {^pulse (high|low) (least|greatest) (\d) (\d) lo=(\S*) hi=(\S*) passed=(\S*) failed=(\S*) bound=(\S*)$} $log] {
        set name "$where, $kind pulse at the $end load with Q stored at $stored, CLK slew [lindex $slews $row] ns"
        if {![char::is_number $lo] || ![char::is_number $hi]} {
            lappend problems "$name: no number"
        } elseif {$passed ne "1" || ($failed ne "1" && $bound ne "1")} {
            lappend problems "$name: the bisection did not settle within its steps (last bracket $lo to $hi s)"
        } else {
            dict set found pulse $kind $end $stored $row $hi
        }
    }
    foreach {-> stored row q} [regexp -all -line -inline {^held (\d) (\d) q=(\S*)$} $log] {
        if {![char::is_number $q] || ![at_level $q $stored $vdd 0.1]} {
            lappend problems "$where, low pulse at CLK slew [lindex $slews $row] ns: Q lost its stored level $stored before the pulse ($q V)"
        }
    }

    # count of figures
    set points [expr {[llength [dict get $options slews]] * [llength [dict get $options loads]]}]
    set count [llength $slews]
    set expected [dict create leak 8 reference [expr {2 * $count}] pulse_reference [expr {2 * $count}] clock [expr {2 * $points}] \
        pin [expr {4 * [llength [dict get $options slews]]}] setup [expr {2 * $count * $count}] \
        hold [expr {2 * $count * $count}] pulse [expr {8 * $count}]]
    dict for {key depth} {leak 1 reference 2 pulse_reference 2 clock 3 pin 3 setup 3 hold 3 pulse 4} {
        set have [leaves [dict get $found $key] $depth]
        if {$have != [dict get $expected $key]} {
            lappend problems "$where: [dict get $expected $key] $key figures wanted, [expr {[dict get $expected $key] - $have}] of them missing or failed"
        }
    }
    if {[llength $problems] > 0} {
        char::fail [join $problems \n]
    }
    return $found
}

# leaf count at a depth
proc characterise::leaves {nested depth} {
    if {$depth == 1} {
        return [dict size $nested]
    }
    set count 0
    dict for {key inner} $nested {
        incr count [leaves $inner [expr {$depth - 1}]]
    }
    return $count
}

proc characterise::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc characterise::sequential_tables {options info inputs found area} {
    set flop [flip_flop $info]
    set clock [dict get $flop clocked_on]
    set data [dict get $flop next_state]
    set constraint_slews [dict get $options constraint_slews]
    set pins [input_pin_figures $options $clock $data $found]
    set arcs [dict create $clock:Q [clock_to_q_tables $options $clock $found [dict get $pins edge_energy]]]
    set constraints [setup_hold_tables $constraint_slews $found]
    dict set constraints pulse [pulse_width_tables $constraint_slews $found]

    result $options $info [dict create inputs $inputs area $area states [list $clock $data Q] leakage [dict get $found leak] \
        pins [dict get $pins capacitances] arcs $arcs input_slews [dict get $pins input_slews] \
        sequential [dict create clocked_on $clock next_state $data constraint_slews $constraint_slews \
            constraints $constraints pin_power [dict get $pins power]]]
}

# CLK and D, Q still
proc characterise::input_pin_figures {options clock data found} {
    set cell [dict get $options cell]
    set corner_name [dict get $options corner name]
    set vdd [dict get $options corner vdd]
    set slews [dict get $options slews]
    set leak [dict get $found leak]
    lassign [grid_seconds $options] slews_s
    lassign [capacitance_slew_load $slews [dict get $options loads]] capacitance_slew
    set capacitance_slew [format %g $capacitance_slew]

    set figures [dict create capacitances {} power {} input_slews {} edge_energy {}]
    foreach pin [list $clock $data] {
        set rise_power {}
        set fall_power {}
        set rise_capacitance {}
        set fall_capacitance {}
        foreach slew $slews_s label $slews {
            set rise {}
            set fall {}
            foreach stored {0 1} {
                set values [dict get $found pin $pin $stored $slew]
                foreach end {end1 end2} {
                    if {![at_level [dict get $values $end] $stored $vdd 0.02]} {
                        char::fail "$cell at $corner_name, $pin edges at slew $label ns: Q left its stored level $stored"
                    }
                }

                # states after each edge
                if {$pin eq $clock} {
                    set after_rise "1${stored}${stored}"
                    set after_fall "0${stored}${stored}"
                } else {
                    set after_rise "01${stored}"
                    set after_fall "00${stored}"
                }
                lappend rise [expr {-$vdd * ([dict get $values qpwr1] + [dict get $values qpb1]) - [dict get $leak $after_rise] * [dict get $values window1]}]
                lappend fall [expr {-$vdd * ([dict get $values qpwr2] + [dict get $values qpb2]) - [dict get $leak $after_fall] * [dict get $values window2]}]
                if {$slew eq $capacitance_slew} {
                    lappend rise_capacitance [expr {-[dict get $values qin1] / $vdd * 1e12}]
                    lappend fall_capacitance [expr {[dict get $values qin2] / $vdd * 1e12}]
                }
                if {$stored == 0} {
                    dict set figures input_slews $pin $label [list [format %.6g [expr {[dict get $values in1] * 1e9}]] [format %.6g [expr {[dict get $values in2] * 1e9}]]]
                }
            }
            lappend rise_power [format %.6g [expr {[mean $rise] * 1e12}]]
            lappend fall_power [format %.6g [expr {[mean $fall] * 1e12}]]
            dict set figures edge_energy $pin $slew [mean $rise]
        }
        dict set figures power $pin [dict create rise_power $rise_power fall_power $fall_power]
        set rise [mean $rise_capacitance]
        set fall [mean $fall_capacitance]
        dict set figures capacitances $pin [dict create rise_capacitance [format %.6g $rise] fall_capacitance [format %.6g $fall] \
            capacitance [format %.6g [expr {($rise + $fall) / 2}]]]
    }
    return $figures
}

# The energy is what the switching edge takes beyond CLK's own rise, so a tool that adds both
# gets the whole edge.
proc characterise::clock_to_q_tables {options clock found edge_energy} {
    set cell [dict get $options cell]
    set corner_name [dict get $options corner name]
    set vdd [dict get $options corner vdd]
    set slews [dict get $options slews]
    set leak [dict get $found leak]
    lassign [grid_seconds $options] slews_s loads_f

    set tables [dict create sense non_unate type rising_edge]
    foreach stored {0 1} edge {rise fall} {
        set new [expr {1 - $stored}]
        set after "1${new}${new}"
        set delays {}
        set transitions {}
        set energies {}
        foreach slew $slews_s label $slews {
            set delay_row {}
            set transition_row {}
            set energy_row {}
            foreach load $loads_f {
                set values [dict get $found clock $stored $slew $load]
                if {![at_level [dict get $values end1] $new $vdd 0.02]} {
                    char::fail "[point_name $cell $corner_name $clock:Q $slew $load]: Q is at [dict get $values end1] V, not settled at [expr {$new * $vdd}] V"
                }
                set energy [expr {-$vdd * ([dict get $values qpwr1] + [dict get $values qpb1]) - [dict get $leak $after] * [dict get $values window1] - [dict get $edge_energy $clock $slew]}]
                if {$new} {
                    set energy [expr {$energy - $load * $vdd * $vdd}]
                }
                lappend delay_row [format %.6g [expr {[dict get $values d1] * 1e9}]]
                lappend transition_row [format %.6g [expr {[dict get $values s1] * 1e9}]]
                lappend energy_row [format %.6g [expr {$energy * 1e12}]]
            }
            lappend delays $delay_row
            lappend transitions $transition_row
            lappend energies $energy_row
        }
        dict set tables cell_$edge $delays
        dict set tables ${edge}_transition $transitions
        dict set tables ${edge}_power $energies
    }
    return $tables
}

# Rows are CLK slew and columns D slew, in ns. A rising D starts from a stored 0 for setup and
# from a stored 1 for hold.
proc characterise::setup_hold_tables {constraint_slews found} {
    set count [llength $constraint_slews]
    set constraints {}
    foreach kind {setup hold} rise_stored {0 1} {
        foreach edge {rise fall} stored [list $rise_stored [expr {1 - $rise_stored}]] {
            set rows {}
            for {set row 0} {$row < $count} {incr row} {
                set values {}
                for {set column 0} {$column < $count} {incr column} {
                    lappend values [format %.6g [expr {[dict get $found $kind $stored $row $column] * 1e9}]]
                }
                lappend rows $values
            }
            dict set constraints $kind ${edge}_constraint $rows
        }
    }
    return $constraints
}

# longest of both stored levels at both ends of Q's load range
proc characterise::pulse_width_tables {constraint_slews found} {
    set tables {}
    foreach kind {high low} edge {rise fall} {
        set values {}
        for {set row 0} {$row < [llength $constraint_slews]} {incr row} {
            set widths {}
            foreach end {least greatest} {
                foreach stored {0 1} {
                    lappend widths [dict get $found pulse $kind $end $stored $row]
                }
            }
            lappend values [format %.6g [expr {[greatest $widths] * 1e9}]]
        }
        dict set tables ${edge}_constraint $values
    }
    return $tables
}

proc characterise::greatest {values} {
    if {[llength $values] == 0} {
        char::fail "no value to pick from"
    }
    set best [lindex $values 0]
    foreach value [lrange $values 1 end] {
        if {$value > $best} {
            set best $value
        }
    }
    return $best
}
