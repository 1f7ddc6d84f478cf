# Shared by char/ and the benches

namespace eval char {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable limits_file [file join $root signoff cells.limits.toml]
}

proc char::fail {message} {
    return -code error -errorcode CHAR $message
}

# A sourced script does not run its tool, so tests can call its procedures.
proc char::entry {name script argv command} {
    if {![info exists ::argv0] || [file normalize $::argv0] ne [file normalize $script]} {
        return
    }
    if {[catch {$command $argv} message]} {
        puts stderr "$name: $message"
        exit 1
    }
}

proc char::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    return $::env(PDK_ROOT)
}

proc char::model_library {} {
    file join [pdk_root] sky130A libs.tech combined sky130.lib.spice
}

proc char::is_number {text} {
    expr {[string is double -strict $text] && $text eq [string trim $text] && ![string match -nocase *nan* $text] && ![string match -nocase *inf* $text]}
}

proc char::read_file {path {what ""}} {
    if {![file readable $path]} {
        fail [expr {$what eq "" ? "cannot read $path" : $what}]
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Written beside and renamed, so a stopped run never leaves half a file.
proc char::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path.tmp w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $path.tmp $path
}

# Only [[section]] tables of strings, numbers and flat lists are read.
proc char::read_tables {path section} {
    set text [read_file $path "cannot read the specification $path"]

    set tables {}
    set current {}
    set inside 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend tables $current
            }
            set inside [expr {$line eq "\[\[$section\]\]"}]
            set current {}
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            fail "unparsed line in $path: $line"
        }
        set value [string trim $value]
        if {[regexp {^\[(.*)\]$} $value -> inner]} {
            set items {}
            foreach item [split $inner ,] {
                lappend items [toml_value [string trim $item] $key $path]
            }
            set value $items
        } else {
            set value [toml_value $value $key $path]
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend tables $current
    }
    return $tables
}

proc char::toml_value {value key path} {
    if {[regexp {^"([^"]*)"$} $value -> inner]} {
        return $inner
    }
    if {$value in {true false}} {
        return $value
    }
    if {![is_number $value]} {
        fail "unparsed value of $key in $path: $value"
    }
    return $value
}

# One thread a run, because the machine is shared. The output goes to ngspice.log.
proc char::run_ngspice {out deck} {
    write_file [file join $out .spiceinit] "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
    set log [file join $out ngspice.log]
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status && ![file exists $log]} {
        fail "ngspice did not start: $message"
    }
    return $log
}

proc char::read_corners {path} {
    set corners [lmap corner [read_tables $path corner] {check_corner $corner $path}]
    if {[llength $corners] == 0} {
        fail "$path has no \[\[corner\]\]"
    }
    return $corners
}

proc char::spec_row {name} {
    variable limits_file
    foreach row [read_tables $limits_file spec] {
        if {[dict exists $row name] && [dict get $row name] eq $name} {
            return $row
        }
    }
    fail "the specification has no row $name"
}

proc char::check_corner {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            fail "a corner of $path has no $key"
        }
    }
    if {[dict get $corner process] ni {tt ss ff sf fs}} {
        fail "corner [dict get $corner name] of $path has an unknown process [dict get $corner process]"
    }
    foreach key {vdd temp} {
        if {![is_number [dict get $corner $key]]} {
            fail "corner [dict get $corner name] of $path has no number for $key"
        }
    }
    return $corner
}

proc char::corner {name} {
    variable limits_file
    foreach corner [read_corners $limits_file] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "unknown corner $name: the specification names [join [lmap c [read_corners $limits_file] {dict get $c name}] {, }]"
}

# The 20-80% slew index is 60% of a straight rail-to-rail ramp, as the kit's
# normalized_driver_waveform says. An ngspice vector name gives the expression for a let.
proc char::ramp_length {slew} {
    if {[string is double -strict $slew]} {
        return [expr {$slew / 0.6}]
    }
    return "$slew / 0.6"
}

# ramp/200 plus 1 ps
proc char::time_step {ramp} {
    if {[string is double -strict $ramp]} {
        return [expr {1e-12 + $ramp / 200}]
    }
    return "1e-12 + $ramp / 200"
}

proc char::subckt_ports {path cell} {
    set text [read_file $path "no netlist $path: run signoff extract first"]
    regsub -all {\n\+} $text { } text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            if {$name eq $cell} {
                set ports [lsearch -all -inline -not -glob [regexp -all -inline {\S+} $ports] *=*]
                if {[llength $ports] == 0} {
                    fail "$path: .subckt $cell has no ports"
                }
                return $ports
            }
        }
    }
    fail "$path holds no .subckt $cell"
}

# one key a line
proc char::write_result {path result} {
    set text "# generated by char/characterise.tcl\n"
    dict for {key value} $result {
        append text [list $key $value] \n
    }
    write_file $path $text
}

proc char::read_result {path} {
    set text [read_file $path "no characterisation result $path"]
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count != 2} {
            fail "garbled line in $path: [string range $line 0 60]"
        }
        dict set result {*}$line
    }
    foreach key {cell corner vdd slews loads area inputs outputs max_capacitance pins arcs leakage mean_leakage three_state output_pins sequential} {
        if {![dict exists $result $key]} {
            fail "$path has no $key"
        }
    }
    foreach key {vdd area mean_leakage} {
        if {![is_number [dict get $result $key]]} {
            fail "$path: $key is not a number"
        }
    }
    dict for {when value} [dict get $result leakage] {
        if {![is_number $value]} {
            fail "$path: leakage when $when is not a number"
        }
    }
    dict for {output function} [dict get $result outputs] {
        if {![dict exists $result max_capacitance $output] || ![is_number [dict get $result max_capacitance $output]]} {
            fail "$path: output $output has no max_capacitance"
        }
    }
    dict for {output off} [dict get $result three_state] {
        if {![dict exists $result outputs $output]} {
            fail "$path: three-state output $output has no function"
        }
        if {![dict exists $result output_pins $output]} {
            fail "$path: three-state output $output has no capacitance"
        }
    }
    dict for {pin figures} [dict merge [dict get $result pins] [dict get $result output_pins]] {
        foreach key {capacitance rise_capacitance fall_capacitance} {
            if {![dict exists $figures $key] || ![is_number [dict get $figures $key]]} {
                fail "$path: $key of pin $pin is not a number"
            }
        }
    }
    set rows [llength [dict get $result slews]]
    set columns [llength [dict get $result loads]]
    dict for {key arc} [dict get $result arcs] {
        if {![dict exists $arc type] || [dict get $arc type] ni {combinational three_state_enable three_state_disable rising_edge}} {
            fail "$path: arc $key has no known type"
        }
        if {![dict exists $arc sense] || [dict get $arc sense] ni {positive_unate negative_unate non_unate}} {
            fail "$path: arc $key has no known sense"
        }
        set tables {cell_rise cell_fall rise_transition fall_transition rise_power fall_power}
        if {[dict get $arc type] eq "three_state_disable"} {
            set tables {cell_rise cell_fall}
        }
        foreach table $tables {
            if {![dict exists $arc $table]} {
                fail "$path: arc $key has no $table"
            }
            check_rows "$path: $table of arc $key" [dict get $arc $table] $rows $columns
        }
    }
    check_sequential $path [dict get $result sequential] [dict get $result inputs] [llength [dict get $result slews]]
    return $result
}

proc char::check_rows {what rows row_count column_count} {
    if {[llength $rows] != $row_count} {
        fail "$what has [llength $rows] rows, not $row_count"
    }
    foreach row $rows {
        if {[llength $row] != $column_count} {
            fail "$what has a row of [llength $row], not $column_count"
        }
        foreach value $row {
            if {![is_number $value]} {
                fail "$what holds \"$value\", not a number"
            }
        }
    }
}

proc char::check_sequential {path sequential inputs slew_count} {
    if {[dict size $sequential] == 0} {
        return
    }
    foreach key {clocked_on next_state constraint_slews constraints pin_power} {
        if {![dict exists $sequential $key]} {
            fail "$path: the flip-flop has no $key"
        }
    }
    set count [llength [dict get $sequential constraint_slews]]
    foreach kind {setup hold pulse} {
        foreach table {rise_constraint fall_constraint} {
            if {![dict exists $sequential constraints $kind $table]} {
                fail "$path: the flip-flop has no $kind $table"
            }
            # A pulse width table is a single row over the CLK slew.
            set values [dict get $sequential constraints $kind $table]
            if {$kind eq "pulse"} {
                check_rows "$path: $kind $table" [list $values] 1 $count
            } else {
                check_rows "$path: $kind $table" $values $count $count
            }
        }
    }
    foreach pin [list [dict get $sequential clocked_on] [dict get $sequential next_state]] {
        if {$pin ni $inputs} {
            fail "$path: flip-flop pin $pin is not an input"
        }
        foreach table {rise_power fall_power} {
            if {![dict exists $sequential pin_power $pin $table]} {
                fail "$path: pin $pin has no $table"
            }
            check_rows "$path: $table of pin $pin" [list [dict get $sequential pin_power $pin $table]] 1 $slew_count
        }
    }
}
