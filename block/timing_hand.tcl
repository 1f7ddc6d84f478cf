#!/usr/bin/env tclsh
# Worst setup path of one clock at one corner, recomputed from the Liberty beside the report
# usage: timing_hand.tcl PATHS_FILE GROUP CORNER LIBERTY...

source [file join [file dirname [file dirname [file normalize [info script]]]] char libread.tcl]

namespace eval timing_hand {
    # largest relative difference from the report's figure
    variable tolerances {clock_to_output 0.05 setup 0.05 slack 0.02}

    # the report's own terms must give its slack to within the rounding of four digits
    variable sum_tolerance 0.001

    variable columns {Fanout Cap Slew Delay Time}
    variable texts {}
}

proc timing_hand::fail {message} {
    char::fail $message
}

# figures by column, edge and description of a path row, or {} for any other line
proc timing_hand::row {line layout} {
    lassign $layout ends description_start
    if {[string length $line] <= $description_start} {
        return {}
    }
    set description [string trim [string range $line $description_start end]]
    set edge [string index $line [expr {$description_start - 2}]]
    set figures [string range $line 0 [expr {$description_start - 3}]]
    if {$description eq "" || $edge ni {^ v " "} || [string index $line [expr {$description_start - 1}]] ne " "} {
        return {}
    }
    set row [dict create edge [string trim $edge] description $description]
    foreach span [regexp -all -inline -indices {\S+} $figures] {
        lassign $span first last
        set column [dict keys [dict filter $ends value $last]]
        set value [string range $figures $first $last]
        if {[llength $column] != 1 || ![char::is_number $value] || [dict exists $row $column]} {
            return {}
        }
        dict set row $column $value
    }
    if {![dict exists $row Time] && ![dict exists $row Delay]} {
        return {}
    }
    return $row
}

# column -> index of its last character, and where descriptions start
proc timing_hand::layout {line} {
    variable columns
    set ends {}
    set description_start -1
    foreach span [regexp -all -inline -indices {\S+} $line] {
        lassign $span first last
        set word [string range $line $first $last]
        if {$word eq "Description"} {
            set description_start $first
        } elseif {$word in $columns && $description_start < 0 && ![dict exists $ends $word]} {
            dict set ends $word $last
        } else {
            return {}
        }
    }
    if {$description_start < 0} {
        return {}
    }
    return [list $ends $description_start]
}

# every path of a report_checks listing, with its header and rows
proc timing_hand::read_paths {path} {
    set text [char::read_file $path "no path report $path"]
    set paths {}
    set current {}
    set layout {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp {^Startpoint: (\S+) \((.+)\)$} $trimmed -> instance kind]} {
            if {$current ne ""} {
                lappend paths $current
            }
            set current [dict create line $number start $instance start_kind $kind rows {}]
            set layout {}
            continue
        }
        if {$trimmed eq "" || [regexp {^-+$} $trimmed] || $trimmed eq "No paths found."} {
            continue
        }
        if {$current eq ""} {
            fail "$path:$number: unparsed line outside a path: $trimmed"
        }
        if {[regexp {^(Endpoint|Path Group|Path Type|Corner): (.+)$} $trimmed -> key value]} {
            set key [dict get {Endpoint end {Path Group} group {Path Type} type Corner corner} $key]
            if {[dict exists $current $key]} {
                fail "$path:$number: a second $key in the path of line [dict get $current line]"
            }
            if {$key eq "end"} {
                if {![regexp {^(\S+) \((.+)\)$} $value -> instance kind]} {
                    fail "$path:$number: unparsed line: $trimmed"
                }
                dict set current end $instance
                dict set current end_kind $kind
            } else {
                dict set current $key $value
            }
            continue
        }
        set header [layout $line]
        if {$header ne ""} {
            set layout $header
            continue
        }
        if {$layout eq ""} {
            fail "$path:$number: unparsed line: $trimmed"
        }
        set row [row $line $layout]
        if {$row eq ""} {
            fail "$path:$number: unparsed line: $trimmed"
        }
        dict set row line $number
        dict set current rows [linsert [dict get $current rows] end $row]
    }
    if {$current ne ""} {
        lappend paths $current
    }
    foreach found $paths {
        foreach key {end group type corner} {
            if {![dict exists $found $key]} {
                fail "$path:[dict get $found line]: the path has no $key line"
            }
        }
    }
    return $paths
}

proc timing_hand::setup_path {paths group corner} {
    set found {}
    foreach path $paths {
        if {[dict get $path group] eq $group && [dict get $path corner] eq $corner
            && [dict get $path type] eq "max"} {
            lappend found $path
        }
    }
    if {[llength $found] == 0} {
        fail "no setup path of $group at $corner"
    }
    if {[llength $found] > 1} {
        fail "[llength $found] setup paths of $group at $corner, not one"
    }
    return [lindex $found 0]
}

proc timing_hand::figure {row column} {
    if {![dict exists $row $column]} {
        fail "line [dict get $row line]: [dict get $row description] has no [string tolower $column]"
    }
    dict get $row $column
}

proc timing_hand::seen {row} {
    if {$row eq ""} {
        return "the end of the path"
    }
    return "\"[dict get $row description]\" on line [dict get $row line]"
}

proc timing_hand::expect_row {rows indexName pattern what} {
    upvar $indexName index
    set row [lindex $rows $index]
    if {$row eq "" || ![string match $pattern [dict get $row description]]} {
        fail "expected $what, found [seen $row]"
    }
    incr index
    return $row
}

# a pin row of this instance, as {row pin cell}
proc timing_hand::expect_pin {rows indexName instance what} {
    upvar $indexName index
    set row [lindex $rows $index]
    if {$row eq "" || ![regexp {^(.+)/([^/\s]+) \(([^()\s]+)\)$} [dict get $row description] -> name pin cell]
        || $name ne $instance} {
        fail "expected $what, found [seen $row]"
    }
    if {[dict get $row edge] eq ""} {
        fail "line [dict get $row line]: $instance/$pin has no edge"
    }
    incr index
    return [list $row $pin $cell]
}

# The report's figures of a flip-flop that drives the capture pin directly. The capture
# clock pin carries no slew in this report format, so the launch clock pin's slew stands in
# for it.
proc timing_hand::terms {path} {
    set group [dict get $path group]
    set rows [dict get $path rows]
    set start [dict get $path start]
    set end [dict get $path end]
    if {![string match "*edge-triggered flip-flop*" [dict get $path start_kind]]} {
        fail "the path starts at $start, a [dict get $path start_kind], not at a flip-flop"
    }

    # launch
    set index 0
    set launch_time [figure [expect_row $rows index "clock $group (* edge)" "the launch clock edge"] Time]
    set launch_latency [figure [expect_row $rows index "clock network delay (*)" "the launch clock network delay"] Delay]
    lassign [expect_pin $rows index $start "the clock pin of $start"] clock_row clock_pin launch_cell
    lassign [expect_pin $rows index $start "the output pin of $start"] output_row output_pin cell
    if {$cell ne $launch_cell} {
        fail "line [dict get $output_row line]: $start is $launch_cell and $cell"
    }
    lassign [expect_pin $rows index $end "$start/$output_pin driving the endpoint $end directly"] \
        data_row data_pin capture_cell
    expect_row $rows index "data arrival time" "the data arrival time"
    if {[dict get $output_row edge] ne [dict get $data_row edge]} {
        fail "line [dict get $data_row line]: the wire from $start/$output_pin turns the edge"
    }

    # capture
    set capture_time [figure [expect_row $rows index "clock $group (* edge)" "the capture clock edge"] Time]
    set capture_latency [figure [expect_row $rows index "clock network delay (*)" "the capture clock network delay"] Delay]
    set uncertainty [expr {-[figure [expect_row $rows index "clock uncertainty" "the clock uncertainty"] Delay]}]
    set pessimism 0.0
    set row [lindex $rows $index]
    if {$row ne "" && [dict get $row description] eq "clock reconvergence pessimism"} {
        set pessimism [figure $row Delay]
        incr index
    }
    lassign [expect_pin $rows index $end "the clock pin of $end"] capture_row capture_pin cell
    if {$cell ne $capture_cell} {
        fail "line [dict get $capture_row line]: $end is $capture_cell and $cell"
    }
    set setup [expr {-[figure [expect_row $rows index "library setup time" "the library setup time"] Delay]}]
    expect_row $rows index "data required time" "the data required time"

    # slack
    expect_row $rows index "data required time" "the data required time of the slack"
    expect_row $rows index "data arrival time" "the data arrival time of the slack"
    set slack [figure [expect_row $rows index "slack (*)" "the slack"] Time]
    if {$index != [llength $rows]} {
        fail "[seen [lindex $rows $index]] follows the slack"
    }

    return [dict create \
        launch_time $launch_time launch_latency $launch_latency \
        capture_time $capture_time capture_latency $capture_latency \
        uncertainty $uncertainty pessimism $pessimism setup $setup slack $slack \
        launch $start launch_cell $launch_cell clock_pin $clock_pin output_pin $output_pin \
        clock_edge [dict get $clock_row edge] clock_slew [figure $clock_row Slew] \
        output_edge [dict get $output_row edge] output_load [figure $output_row Cap] \
        clock_to_output [figure $output_row Delay] \
        capture $end capture_cell $capture_cell data_pin $data_pin capture_pin $capture_pin \
        data_edge [dict get $data_row edge] data_slew [figure $data_row Slew] wire [figure $data_row Delay] \
        capture_clock_edge [dict get $capture_row edge]]
}

# Liberty text, read once a file
proc timing_hand::text {path} {
    variable texts
    if {![dict exists $texts $path]} {
        dict set texts $path [char::read_file $path "cannot read the Liberty $path"]
    }
    dict get $texts $path
}

# the parsed group KIND (NAME) of a Liberty, or {} when it has none
proc timing_hand::find_group {path kind name} {
    libread::find_group [text $path] $kind $name $path
}

# {liberty cell_group} of the one Liberty that holds the cell
proc timing_hand::cell {liberties name} {
    set found {}
    foreach liberty $liberties {
        set group [find_group $liberty cell $name]
        if {$group ne ""} {
            lappend found [list $liberty $group]
        }
    }
    if {[llength $found] == 0} {
        fail "no cell $name in [join $liberties {, }]"
    }
    if {[llength $found] > 1} {
        fail "cell $name is in [join [lmap item $found {lindex $item 0}] { and }]"
    }
    return [lindex $found 0]
}

# the one timing group of a pin with this related pin and type
proc timing_hand::arc {cell_group pin related type} {
    set name [lindex $cell_group 2 0]
    set pins [libread::groups [lindex $cell_group 3] pin $pin]
    if {[llength $pins] != 1} {
        fail "cell $name has no pin $pin"
    }
    set found [libread::arcs [lindex $pins 0 3] $related $type]
    if {[llength $found] != 1} {
        fail "cell $name has [llength $found] $type arcs from $related to $pin, not one"
    }
    return [lindex $found 0]
}

# A table's value at the named variables, which its template puts in either order.
proc timing_hand::table_value {liberty arc table values} {
    set groups [libread::groups $arc $table]
    if {[llength $groups] != 1} {
        fail "no single $table table in the arc"
    }
    set group [lindex $groups 0]
    set name [lindex $group 2 0]
    set template [find_group $liberty lu_table_template $name]
    if {$template eq ""} {
        fail "no template $name for $table in $liberty"
    }
    set variables {}
    foreach variable {variable_1 variable_2} {
        lappend variables [libread::attribute [lindex $template 3] $variable ""]
    }
    set point {}
    foreach variable $variables {
        if {![dict exists $values $variable]} {
            fail "template $name of $table has variables \"[join $variables {, }]\", not [join [dict keys $values] { and }]"
        }
        lappend point [dict get $values $variable]
    }
    if {[catch {libread::lookup [libread::table $group "$table of $liberty"] {*}$point} value]} {
        fail "$table ($name) in $liberty: $value"
    }
    return $value
}

proc timing_hand::sense {edge} {
    dict get {^ rise v fall} $edge
}

# the Liberty figures at the report's slews and load
proc timing_hand::recompute {terms liberties} {
    dict with terms {}

    lassign [cell $liberties $launch_cell] liberty cell_group
    set type [dict get {^ rising_edge v falling_edge} $clock_edge]
    set arc [arc $cell_group $output_pin $clock_pin $type]
    set hand_output [table_value $liberty $arc cell_[sense $output_edge] \
        [dict create input_net_transition $clock_slew total_output_net_capacitance $output_load]]

    lassign [cell $liberties $capture_cell] liberty cell_group
    set type [dict get {^ setup_rising v setup_falling} $capture_clock_edge]
    set arc [arc $cell_group $data_pin $capture_pin $type]
    set hand_setup [table_value $liberty $arc [sense $data_edge]_constraint \
        [dict create related_pin_transition $clock_slew constrained_pin_transition $data_slew]]

    set period [expr {$capture_time - $launch_time}]
    set required [expr {$period + $capture_latency - $uncertainty + $pessimism}]
    set arrival [expr {$launch_latency + $wire}]
    return [dict create \
        clock_to_output $hand_output setup $hand_setup \
        slack [expr {($required - $hand_setup) - ($arrival + $hand_output)}] \
        sum [expr {($required - $setup) - ($arrival + $clock_to_output)}]]
}

proc timing_hand::difference {report hand} {
    if {$report == 0} {
        return [expr {$hand == 0 ? 0.0 : Inf}]
    }
    expr {($hand - $report) / abs($report)}
}

# prints the comparison, and returns the failures
proc timing_hand::judge {terms hand group corner} {
    variable tolerances
    variable sum_tolerance
    dict with terms {}
    set lines [list "timing_hand: $corner $group setup, $launch/$clock_pin ($launch_cell) to $capture/$data_pin ($capture_cell)"]
    lappend lines [format "  %s slew %.4f ns (taken for %s/%s too), %s load %.4f pF, %s slew %.4f ns" \
        $clock_pin $clock_slew $capture $capture_pin $output_pin $output_load $data_pin $data_slew]
    lappend lines [format "  %-22s %9s %9s %9s %6s" figure report hand difference limit]
    set failures {}
    set names [list clock_to_output "$clock_pin to $output_pin ($clock_edge $output_edge)" \
        setup "setup ($data_edge at $capture_clock_edge)" slack slack]
    foreach {key name} $names {
        set report [dict get $terms $key]
        set value [dict get $hand $key]
        set difference [difference $report $value]
        set limit [dict get $tolerances $key]
        lappend lines [format "  %-22s %9.4f %9.4f %8.2f%% %5.0f%%" $name $report $value \
            [expr {100 * $difference}] [expr {100 * $limit}]]
        if {abs($difference) > $limit} {
            lappend failures [format "%s: recomputed %.4f ns, reported %.4f ns" $name $value $report]
        }
    }
    set sum [dict get $hand sum]
    if {abs($sum - $slack) > $sum_tolerance} {
        lappend failures [format "the report's own terms give a slack of %.4f ns, not %.4f ns" $sum $slack]
    }
    puts [join $lines \n]
    return $failures
}

proc timing_hand::run {paths_file group corner liberties} {
    set terms [terms [setup_path [read_paths $paths_file] $group $corner]]
    set failures [judge $terms [recompute $terms $liberties] $group $corner]
    foreach failure $failures {
        puts "FAIL $failure"
    }
    if {[llength $failures] > 0} {
        puts "timing_hand: FAIL"
        return 0
    }
    puts "timing_hand: pass"
    return 1
}

proc timing_hand::main {argv} {
    if {[llength $argv] < 4} {
        fail "usage: tclsh block/timing_hand.tcl PATHS_FILE GROUP CORNER LIBERTY..."
    }
    lassign $argv paths_file group corner
    if {![run $paths_file $group $corner [lrange $argv 3 end]]} {
        exit 1
    }
}

char::entry timing_hand [info script] $argv timing_hand::main
