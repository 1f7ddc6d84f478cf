#!/usr/bin/env tclsh
# Our cells in a joined or final netlist, counted by instance against the core

set here [file dirname [file normalize [info script]]]
source [file join $here cell_map.tcl]

namespace eval count {
    variable core [file join $here clkmon_core.v]
}

# core instance -> its cell in the build, in the core's order
proc count::expected {build} {
    variable core
    set text [char::read_file $core "cannot read the core netlist $core"]
    if {[catch {netlist::parse $text} modules]} {
        char::fail "$core: $modules"
    }
    if {![dict exists $modules clkmon_core]} {
        char::fail "no module clkmon_core in $core"
    }
    set expected {}
    set ours 0
    dict for {name record} [dict get $modules clkmon_core instances] {
        set cell [dict get $record cell]
        if {$cell in [cells::names ours]} {
            incr ours
        }
        if {[catch {cell_map::target $build $cell} mapped]} {
            char::fail "$name: $mapped"
        }
        dict set expected $name [lindex $mapped 0]
    }
    if {$ours == 0} {
        char::fail "$core holds none of our cells"
    }
    return $expected
}

proc count::table {rows} {
    set width [tcl::mathfunc::max 4 {*}[lmap row $rows {string length [lindex $row 0]}]]
    puts [format "%-*s  %8s  %5s" $width cell expected found]
    foreach row $rows {
        puts [format "%-*s  %8d  %5d" $width {*}$row]
    }
}

proc count::run {build path} {
    if {[catch {expected $build} expected]} {
        puts "core: FAIL $expected"
        puts "count: FAIL"
        return 0
    }
    if {[catch {netlist::flatten [netlist::read $path]} view]} {
        puts "netlist: FAIL $view"
        puts "count: FAIL"
        return 0
    }
    set leaves [dict get $view leaves]
    set ours [cells::names ours]
    puts "netlist: $path, top [dict get $view top], [dict size $leaves] cells, build $build"

    # our cells are counted anywhere, the kit's only on their core instances
    set wanted [dict create {*}[concat {*}[lmap cell $ours {list $cell 0}]]]
    set found $wanted
    dict for {name cell} $expected {
        dict incr wanted $cell
        if {![dict exists $found $cell]} {
            dict set found $cell 0
        }
    }

    # the core's instances
    set missing {}
    set wrong {}
    set core {}
    dict for {name cell} $expected {
        set paths [netlist::locate $leaves core $name]
        foreach path $paths {
            dict set core $path $cell
        }
        if {[llength $paths] == 0} {
            lappend missing "core/$name ($cell)"
            continue
        }
        if {[llength $paths] > 1} {
            lappend wrong "core/$name appears as [join $paths { and }]"
            continue
        }
        set actual [dict get $leaves [lindex $paths 0] cell]
        if {$actual ne $cell} {
            lappend wrong "[lindex $paths 0] is $actual, not $cell"
        } elseif {$cell ni $ours} {
            dict incr found $cell
        }
    }

    # our cells everywhere
    set extra {}
    dict for {path leaf} $leaves {
        set cell [dict get $leaf cell]
        if {$cell ni $ours} {
            continue
        }
        dict incr found $cell
        if {![dict exists $core $path]} {
            lappend extra "$path ($cell)"
        }
    }

    table [lmap cell [dict keys $wanted] {list $cell [dict get $wanted $cell] [dict get $found $cell]}]
    set summary {}
    foreach {label items} [list missing $missing extra $extra wrong $wrong] {
        foreach item $items {
            puts "$label: $item"
        }
        if {[llength $items]} {
            lappend summary "[llength $items] $label"
        }
    }
    if {[llength $summary]} {
        puts "count: FAIL ([join $summary {, }])"
        return 0
    }
    puts "count: pass"
    return 1
}

proc count::main {argv} {
    if {[llength $argv] != 2} {
        char::fail "usage: tclsh block/count_cells.tcl custom|kit NETLIST"
    }
    lassign $argv build path
    if {$build ni $cell_map::builds} {
        char::fail "no build $build: the builds are [join $cell_map::builds { and }]"
    }
    if {![run $build $path]} {
        exit 1
    }
}

char::entry count_cells [info script] $argv count::main
