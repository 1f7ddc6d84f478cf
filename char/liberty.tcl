#!/usr/bin/env tclsh
# Merge characterisation results of one corner into a Liberty library.

source [file join [file dirname [info script]] common.tcl]

namespace eval liberty {
    variable library_prefix thorn_tick
}

proc liberty::quoted_list {values} {
    return "\"[join $values {, }]\""
}

proc liberty::table_lines {indent name template slews loads rows} {
    set pad [string repeat " " $indent]
    set lines [list "$pad$name (\"$template\") \{"]
    lappend lines "$pad    index_1 ([quoted_list $slews]);"
    lappend lines "$pad    index_2 ([quoted_list $loads]);"
    set quoted [lmap row $rows {quoted_list $row}]
    lappend lines "$pad    values ([join $quoted ", \\\n$pad        "]);"
    lappend lines "$pad\}"
    return $lines
}

proc liberty::vector_lines {indent name template index values} {
    set pad [string repeat " " $indent]
    list "$pad$name (\"$template\") \{" \
        "$pad    index_1 ([quoted_list $index]);" \
        "$pad    values ([quoted_list $values]);" \
        "$pad\}"
}

proc liberty::header {name corner slews loads constraint_slews} {
    set vdd [dict get $corner vdd]
    set lines {}
    lappend lines "library (\"$name\") \{"
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    lappend lines "    bus_naming_style : \"%s\[%d\]\";"
    lappend lines "    time_unit : \"1ns\";"
    lappend lines "    voltage_unit : \"1V\";"
    lappend lines "    leakage_power_unit : \"1nW\";"
    lappend lines "    current_unit : \"1mA\";"
    lappend lines "    pulling_resistance_unit : \"1kohm\";"
    lappend lines "    capacitive_load_unit (1.0, \"pf\");"
    lappend lines "    default_cell_leakage_power : 0.0;"
    lappend lines "    default_fanout_load : 1.0;"
    lappend lines "    default_inout_pin_cap : 0.0;"
    lappend lines "    default_input_pin_cap : 0.0;"
    lappend lines "    default_output_pin_cap : 0.0;"
    lappend lines "    default_max_transition : [lindex $slews end];"
    lappend lines "    default_operating_conditions : \"[dict get $corner corner]\";"
    lappend lines "    operating_conditions (\"[dict get $corner corner]\") \{"
    lappend lines "        voltage : $vdd;"
    lappend lines "        process : 1.0;"
    lappend lines "        temperature : [dict get $corner temp];"
    lappend lines "        tree_type : \"balanced_tree\";"
    lappend lines "    \}"
    lappend lines "    nom_process : 1.0;"
    lappend lines "    nom_temperature : [dict get $corner temp];"
    lappend lines "    nom_voltage : $vdd;"
    foreach edge {rise fall} {
        lappend lines "    input_threshold_pct_$edge : 50.0;"
        lappend lines "    output_threshold_pct_$edge : 50.0;"
        lappend lines "    slew_lower_threshold_pct_$edge : 20.0;"
        lappend lines "    slew_upper_threshold_pct_$edge : 80.0;"
    }
    lappend lines "    slew_derate_from_library : 1.0;"
    lappend lines "    voltage_map (\"VPWR\", $vdd);"
    lappend lines "    voltage_map (\"VPB\", $vdd);"
    lappend lines "    voltage_map (\"VGND\", 0.0);"
    lappend lines "    voltage_map (\"VNB\", 0.0);"
    lappend lines "    lu_table_template (\"delay_template\") \{"
    lappend lines "        variable_1 : \"input_net_transition\";"
    lappend lines "        variable_2 : \"total_output_net_capacitance\";"
    lappend lines "        index_1 ([quoted_list $slews]);"
    lappend lines "        index_2 ([quoted_list $loads]);"
    lappend lines "    \}"
    lappend lines "    power_lut_template (\"energy_template\") \{"
    lappend lines "        variable_1 : \"input_transition_time\";"
    lappend lines "        variable_2 : \"total_output_net_capacitance\";"
    lappend lines "        index_1 ([quoted_list $slews]);"
    lappend lines "        index_2 ([quoted_list $loads]);"
    lappend lines "    \}"

    if {[llength $constraint_slews] > 0} {
        lappend lines "    power_lut_template (\"energy_input_template\") \{"
        lappend lines "        variable_1 : \"input_transition_time\";"
        lappend lines "        index_1 ([quoted_list $slews]);"
        lappend lines "    \}"
        lappend lines "    lu_table_template (\"constraint_template\") \{"
        lappend lines "        variable_1 : \"related_pin_transition\";"
        lappend lines "        variable_2 : \"constrained_pin_transition\";"
        lappend lines "        index_1 ([quoted_list $constraint_slews]);"
        lappend lines "        index_2 ([quoted_list $constraint_slews]);"
        lappend lines "    \}"
        lappend lines "    lu_table_template (\"pulse_template\") \{"
        lappend lines "        variable_1 : \"related_pin_transition\";"
        lappend lines "        index_1 ([quoted_list $constraint_slews]);"
        lappend lines "    \}"
    }

    # driver waveform, a straight ramp
    lappend lines "    lu_table_template (\"driver_waveform_template\") \{"
    lappend lines "        variable_1 : \"input_net_transition\";"
    lappend lines "        variable_2 : \"normalized_voltage\";"
    lappend lines "        index_1 ([quoted_list $slews]);"
    lappend lines "        index_2 (\"0.0, 0.5, 1.0\");"
    lappend lines "    \}"
    lappend lines "    normalized_driver_waveform (\"driver_waveform_template\") \{"
    lappend lines "        driver_waveform_name : \"ramp\";"
    lappend lines "        index_1 ([quoted_list $slews]);"
    lappend lines "        index_2 (\"0.0, 0.5, 1.0\");"
    set rows [lmap slew $slews {
        set ramp [char::ramp_length $slew]
        quoted_list [list 0.0 [format %.7g [expr {$ramp / 2}]] [format %.7g $ramp]]
    }]
    lappend lines "        values ([join $rows ", \\\n            "]);"
    lappend lines "    \}"
    return $lines
}

proc liberty::cell_lines {result} {
    set cell [dict get $result cell]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set lines {}
    lappend lines "" "    cell (\"$cell\") \{"
    lappend lines "        area : [dict get $result area];"
    lappend lines "        cell_leakage_power : [dict get $result mean_leakage];"
    dict for {when value} [dict get $result leakage] {
        lappend lines "        leakage_power () \{"
        lappend lines "            when : \"$when\";"
        lappend lines "            value : $value;"
        lappend lines "        \}"
    }
    set sequential [dict get $result sequential]
    if {[dict size $sequential] > 0} {
        lappend lines "        ff (\"IQ\", \"IQN\") \{"
        lappend lines "            clocked_on : \"[dict get $sequential clocked_on]\";"
        lappend lines "            next_state : \"[dict get $sequential next_state]\";"
        lappend lines "        \}"
    }
    lappend lines "        driver_waveform_rise : \"ramp\";"
    lappend lines "        driver_waveform_fall : \"ramp\";"
    foreach {pin type bias} {VGND primary_ground VNB VNB pwell {} VPB nwell {} VPWR primary_power VPB} {
        lappend lines "        pg_pin (\"$pin\") \{"
        lappend lines "            pg_type : \"$type\";"
        lappend lines "            voltage_name : \"$pin\";"
        if {$pin in {VGND VPWR}} {
            lappend lines "            related_bias_pin : \"$bias\";"
        } else {
            lappend lines "            physical_connection : \"device_layer\";"
        }
        lappend lines "        \}"
    }
    dict for {pin figures} [dict get $result pins] {
        lappend lines "        pin (\"$pin\") \{"
        lappend lines "            direction : \"input\";"
        lappend lines "            capacitance : [dict get $figures capacitance];"
        lappend lines "            rise_capacitance : [dict get $figures rise_capacitance];"
        lappend lines "            fall_capacitance : [dict get $figures fall_capacitance];"
        lappend lines "            max_transition : [lindex $slews end];"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            related_ground_pin : \"VGND\";"
        if {[dict size $sequential] > 0} {
            lappend lines {*}[sequential_pin_lines $sequential $pin $slews]
        }
        lappend lines "        \}"
    }
    dict for {output function} [dict get $result outputs] {
        lappend lines "        pin (\"$output\") \{"
        lappend lines "            direction : \"output\";"
        lappend lines "            function : \"($function)\";"
        if {[dict exists $result three_state $output]} {
            set figures [dict get $result output_pins $output]
            lappend lines "            three_state : \"([dict get $result three_state $output])\";"
            lappend lines "            capacitance : [dict get $figures capacitance];"
            lappend lines "            rise_capacitance : [dict get $figures rise_capacitance];"
            lappend lines "            fall_capacitance : [dict get $figures fall_capacitance];"
        }
        lappend lines "            max_capacitance : [dict get $result max_capacitance $output];"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            related_ground_pin : \"VGND\";"
        dict for {key tables} [dict get $result arcs] {
            lassign [split $key :] pin arc_output
            if {$arc_output ne $output} {
                continue
            }
            set type [dict get $tables type]
            lappend lines "            timing () \{"
            lappend lines "                related_pin : \"$pin\";"
            lappend lines "                timing_sense : \"[dict get $tables sense]\";"
            lappend lines "                timing_type : \"$type\";"
            foreach table {cell_rise rise_transition cell_fall fall_transition} {
                if {[dict exists $tables $table]} {
                    lappend lines {*}[table_lines 16 $table delay_template $slews $loads [dict get $tables $table]]
                } elseif {$type eq "three_state_disable" && [string match *_transition $table]} {
                    # A released output has no edge of its own.
                    lappend lines "                $table (\"scalar\") \{" "                    values (\"0.0\");" "                \}"
                }
            }
            lappend lines "            \}"
            if {$type eq "three_state_disable"} {
                continue
            }
            lappend lines "            internal_power () \{"
            lappend lines "                related_pin : \"$pin\";"
            foreach table {rise_power fall_power} {
                lappend lines {*}[table_lines 16 $table energy_template $slews $loads [dict get $tables $table]]
            }
            lappend lines "            \}"
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# energy and constraints
proc liberty::sequential_pin_lines {sequential pin slews} {
    set clock [dict get $sequential clocked_on]
    set index [dict get $sequential constraint_slews]
    set constraints [dict get $sequential constraints]
    set lines {}
    if {$pin eq $clock} {
        lappend lines "            clock : \"true\";"
    }
    lappend lines "            internal_power () \{"
    foreach table {rise_power fall_power} {
        lappend lines {*}[vector_lines 16 $table energy_input_template $slews [dict get $sequential pin_power $pin $table]]
    }
    lappend lines "            \}"
    if {$pin eq $clock} {
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"$clock\";"
        lappend lines "                timing_type : \"min_pulse_width\";"
        foreach table {rise_constraint fall_constraint} {
            lappend lines {*}[vector_lines 16 $table pulse_template $index [dict get $constraints pulse $table]]
        }
        lappend lines "            \}"
        return $lines
    }
    foreach kind {setup hold} {
        lappend lines "            timing () \{"
        lappend lines "                related_pin : \"$clock\";"
        lappend lines "                timing_type : \"${kind}_rising\";"
        foreach table {rise_constraint fall_constraint} {
            lappend lines {*}[table_lines 16 $table constraint_template $index $index [dict get $constraints $kind $table]]
        }
        lappend lines "            \}"
    }
    return $lines
}

proc liberty::main {argv} {
    variable library_prefix
    if {[llength $argv] < 3} {
        char::fail "usage: tclsh char/liberty.tcl CORNER OUT.lib RESULT..."
    }
    set argv [lassign $argv corner_name out]
    set results [lmap path $argv {char::read_result $path}]
    set first [lindex $results 0]
    foreach result $results path $argv {
        if {[dict get $result corner] ne $corner_name} {
            char::fail "$path is at corner [dict get $result corner], not $corner_name"
        }
        foreach key {vdd temp slews loads} {
            if {[dict get $result $key] ne [dict get $first $key]} {
                char::fail "$path has another $key than [lindex $argv 0]"
            }
        }
    }

    set name ${library_prefix}__$corner_name
    set lines [list \
        "/* $name: generated by char/liberty.tcl from the results of char/characterise.tcl." \
        "   Do not edit; run make lib. */"]
    set constraint_slews {}
    foreach result $results {
        set sequential [dict get $result sequential]
        if {[dict size $sequential] == 0} {
            continue
        }
        if {[llength $constraint_slews] > 0 && [dict get $sequential constraint_slews] ne $constraint_slews} {
            char::fail "the flip-flops of corner $corner_name have unequal constraint grids"
        }
        set constraint_slews [dict get $sequential constraint_slews]
    }
    lappend lines {*}[header $name $first [dict get $first slews] [dict get $first loads] $constraint_slews]
    foreach result [lsort -command {apply {{a b} {string compare [dict get $a cell] [dict get $b cell]}}} $results] {
        lappend lines {*}[cell_lines $result]
    }
    lappend lines "\}"

    char::write_file $out [join $lines \n]\n
    puts "liberty: $out"
}

char::entry liberty [info script] $argv liberty::main
