#!/usr/bin/env tclsh
# Area of the custom and kit-only blocks from their placed DEFs, written as reports/area.md

set here [file dirname [file normalize [info script]]]
source [file join $here synth.tcl]

namespace eval area {
    variable root [file dirname $here]
    variable site_width 0.46
    variable site_height 2.72
    variable site_name unithd
    variable tolerance 0.01
    variable core_prefix core
}

proc area::lef_paths {} {
    variable root
    set ours [lsort [glob -nocomplain -directory [file join $root lef] *.lef]]
    if {[llength $ours] == 0} {
        char::fail "no LEF of ours in [file join $root lef]"
    }
    return [list {*}$ours [cell_map::kit_lef]]
}

# master -> {width height class}
proc area::read_lefs {paths} {
    set masters {}
    foreach path $paths {
        dict for {macro record} [netlist::lef_macros $path] {
            set size [list [dict get $record width] [dict get $record height]]
            if {[dict exists $masters $macro] && [lrange [dict get $masters $macro] 0 1] ne $size} {
                char::fail "$macro has two sizes, the second in $path"
            }
            dict set masters $macro [list {*}$size [dict get $record class]]
        }
    }
    return $masters
}

proc area::read_def {path} {
    variable site_name
    set text [char::read_file $path "cannot read the DEF $path"]
    set def [dict create path $path divider / properties {} rows {}]

    set lines [split $text \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [string trim [lindex $lines $index]]
        set number [expr {$index + 1}]
        if {[regexp {^DESIGN\s+(\S+)\s*;$} $line -> name]} {
            dict set def design $name
        } elseif {[regexp {^DIVIDERCHAR\s+"(.)"\s*;$} $line -> divider]} {
            dict set def divider $divider
        } elseif {[regexp {^UNITS\s+DISTANCE\s+MICRONS\s+([0-9]+)\s*;$} $line -> units]} {
            dict set def units $units
        } elseif {[regexp {^DIEAREA\s+\(\s*(-?[0-9]+)\s+(-?[0-9]+)\s*\)\s+\(\s*(-?[0-9]+)\s+(-?[0-9]+)\s*\)\s*;$} $line -> x0 y0 x1 y1]} {
            dict set def die [list $x0 $y0 $x1 $y1]
        } elseif {[regexp {^DESIGN\s+(\S+)\s+STRING\s+"([^"]*)"\s*;$} $line -> key value]} {
            dict set def properties $key $value
        } elseif {[string match ROW* $line]} {
            if {![regexp {^ROW\s+\S+\s+(\S+)\s+(-?[0-9]+)\s+(-?[0-9]+)\s+\S+\s+DO\s+([0-9]+)\s+BY\s+([0-9]+)\s+STEP\s+([0-9]+)\s+([0-9]+)\s*;$} $line -> site x y columns rows step_x step_y]} {
                char::fail "$path line $number: unparsed ROW: $line"
            }
            if {$site ne $site_name} {
                char::fail "$path line $number: a row of site $site, not $site_name"
            }
            dict lappend def rows [list $x $y $columns $rows $step_x $step_y]
        } elseif {[regexp {^COMPONENTS\s+([0-9]+)\s*;$} $line -> declared]} {
            set index [read_components $path $lines $index $declared components]
            dict set def components $components
        } elseif {[regexp {^END\s+DESIGN$} $line]} {
            dict set def complete 1
        }
    }

    foreach {key what} {design "no DESIGN" units "no UNITS DISTANCE MICRONS" die "no DIEAREA" components "no COMPONENTS section" complete "no END DESIGN"} {
        if {![dict exists $def $key]} {
            char::fail "$path has $what"
        }
    }
    if {[llength [dict get $def rows]] == 0} {
        char::fail "$path has no ROW"
    }
    return $def
}

# Components as {name master x y}, one statement each up to its semicolon, although OpenROAD
# writes each on one line. Returns the index of END COMPONENTS.
proc area::read_components {path lines index declared var} {
    upvar $var components
    set components {}
    set names {}
    set statement ""
    for {incr index} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        if {$line eq "END COMPONENTS"} {
            if {$statement ne ""} {
                char::fail "$path line $start: component without a closing semicolon: [string trim $statement]"
            }
            if {[llength $components] != $declared} {
                char::fail "$path: COMPONENTS $declared declared, [llength $components] found"
            }
            return $index
        }
        if {$line eq "" && $statement eq ""} {
            continue
        }
        if {$statement eq ""} {
            set start [expr {$index + 1}]
        }
        append statement " " $line
        if {[string index $line end] ne ";"} {
            continue
        }
        set statement [string trim $statement]
        if {![regexp {^-\s+(\S+)\s+(\S+)((?:\s+\+.*?)?)\s*;$} $statement -> name master options]} {
            char::fail "$path line $start: unparsed component: $statement"
        }
        set placements [regexp -all -inline {\+\s*(?:PLACED|FIXED|COVER)\s*\(\s*(-?[0-9]+)\s+(-?[0-9]+)\s*\)\s*(?:N|S|E|W|FN|FS|FE|FW)(?=\s|$)} $options]
        if {[llength $placements] != 3} {
            char::fail "$path line $start: component $name is not placed: $statement"
        }
        lassign $placements -> x y
        set name [string map {\\ {}} $name]
        if {[dict exists $names $name]} {
            char::fail "$path line $start: component $name appears twice"
        }
        dict set names $name 1
        lappend components [list $name $master $x $y]
        set statement ""
    }
    char::fail "$path: COMPONENTS has no END COMPONENTS"
}

proc area::stage_of {def} {
    set path [dict get $def path]
    foreach key {stage odb_sha1} {
        if {![dict exists $def properties $key]} {
            char::fail "$path carries no $key property: write it with flow/openroad/place_outputs.tcl"
        }
    }
    set stage [dict get $def properties stage]
    if {![regexp {^([0-9]+)_[a-z]+$} $stage -> number]} {
        char::fail "$path: \"$stage\" is not a stage result of the flow"
    }
    if {![regexp {^[0-9a-f]{40}$} [dict get $def properties odb_sha1]]} {
        char::fail "$path: \"[dict get $def properties odb_sha1]\" is not a SHA-1"
    }
    return [list $stage $number]
}

# The flow's last design-area line of one step, and the checksum of the database that step wrote.
proc area::read_flow_log {path} {
    set text [char::read_file $path "cannot read the flow log $path"]
    set areas [regexp -all -inline -line {^Design area ([0-9]+(?:\.[0-9]+)?) um\^2 ([0-9]+(?:\.[0-9]+)?)% utilization\.$} $text]
    if {[llength $areas] == 0} {
        char::fail "$path has no design-area line (Design area N um^2 P% utilization.)"
    }
    set header {^Log\s+Elapsed/s\s+Peak Memory/MB\s+sha1sum \.odb \[0:20\)\s*\n(\S+)\s+\S+\s+\S+\s+([0-9a-f]{20})\s*$}
    if {![regexp -line $header $text -> step checksum]} {
        char::fail "$path has no line with the checksum of the database it wrote"
    }
    if {![regexp {^([0-9]+)_} $step -> number]} {
        char::fail "$path: \"$step\" is not a step of the flow"
    }
    return [dict create path $path design_area [lindex $areas end-1] step $step stage_number $number checksum $checksum]
}

proc area::site_area {} {
    variable site_width
    variable site_height
    expr {$site_width * $site_height}
}

# rows as {x y columns}, sorted
proc area::core_rows {def} {
    variable site_width
    set units [dict get $def units]
    set rows {}
    foreach row [dict get $def rows] {
        lassign $row x y columns count step_x step_y
        if {$count != 1} {
            char::fail "[dict get $def path]: a ROW of $count rows is not read"
        }
        if {$columns > 1 && abs($step_x / double($units) - $site_width) > 1e-9} {
            char::fail "[dict get $def path]: a ROW steps $step_x, not one $site_width um site"
        }
        lappend rows [list $x $y $columns]
    }
    return [lsort -integer -index 1 [lsort -integer -index 0 $rows]]
}

proc area::figures {def masters} {
    variable core_prefix
    set path [dict get $def path]
    set prefix $core_prefix[dict get $def divider]
    set figures [dict create cells 0 cells_um2 0.0 taps 0 taps_um2 0.0 fill 0 fill_um2 0.0 core_cells 0 core_um2 0.0]
    set instances {}
    set counts {}
    set areas {}
    foreach component [dict get $def components] {
        lassign $component name master
        if {![dict exists $masters $master]} {
            char::fail "$path: component $name is $master, which no LEF holds"
        }
        lassign [dict get $masters $master] width height class
        set cell_area [expr {$width * $height}]
        switch -- $class {
            "CORE WELLTAP" {set kind taps}
            "CORE SPACER" {set kind fill}
            default {set kind cells}
        }
        dict incr figures $kind
        dict set figures ${kind}_um2 [expr {[dict get $figures ${kind}_um2] + $cell_area}]
        if {[string first $prefix $name] == 0} {
            dict incr figures core_cells
            dict set figures core_um2 [expr {[dict get $figures core_um2] + $cell_area}]
            dict set instances [string range $name [string length $prefix] end] $master
            dict incr counts $master
            dict set areas $master $cell_area
        }
    }
    dict set figures core_instances $instances
    dict set figures core_masters $counts
    dict set figures core_cell_area $areas
    if {[dict get $figures core_cells] == 0} {
        char::fail "$path has no instance $prefix..., so no structural core"
    }

    set rows [core_rows $def]
    set sites 0
    foreach row $rows {
        incr sites [lindex $row 2]
    }
    dict set figures rows $rows
    dict set figures core_area_um2 [expr {$sites * [site_area]}]
    dict set figures block_um2 [expr {[dict get $figures cells_um2] + [dict get $figures taps_um2]}]
    dict set figures utilisation [expr {100 * [dict get $figures block_um2] / [dict get $figures core_area_um2]}]
    return $figures
}

# Liberty area of the core's instances in the synthesised netlist; they must be the DEF's
proc area::core_liberty {liberty netlist_path figures def_path} {
    set modules [netlist::read $netlist_path]
    if {![dict exists $modules clkmon_core]} {
        char::fail "$netlist_path has no module clkmon_core"
    }
    set instances [dict get $modules clkmon_core instances]
    set placed [dict get $figures core_instances]
    dict for {name instance} $instances {
        set cell [dict get $instance cell]
        if {![dict exists $placed $name]} {
            char::fail "core instance $name of $netlist_path is not in $def_path"
        }
        if {[dict get $placed $name] ne $cell} {
            char::fail "core instance $name is $cell in $netlist_path and [dict get $placed $name] in $def_path"
        }
    }
    dict for {name master} $placed {
        if {![dict exists $instances $name]} {
            char::fail "core instance $name of $def_path is not in $netlist_path"
        }
    }

    set library [synth::liberty_cells $liberty [dict keys [dict get $figures core_masters]]]
    set sum 0.0
    dict for {master count} [dict get $figures core_masters] {
        set sum [expr {$sum + $count * [lindex [dict get $library $master] 0]}]
    }
    return $sum
}

proc area::deviation {value reference} {
    expr {($value - $reference) / double($reference)}
}

proc area::check_within {what value reference} {
    variable tolerance
    set deviation [deviation $value $reference]
    if {abs($deviation) > $tolerance} {
        char::fail [format "%s: %.2f um2 against %.2f um2 (%+.2f%%), over %g%%" $what $value $reference \
            [expr {100 * $deviation}] [expr {100 * $tolerance}]]
    }
    return $deviation
}

proc area::run {out inputs liberty} {
    lassign $inputs custom_def kit_def custom_log kit_log custom_netlist kit_netlist
    set masters [read_lefs [lef_paths]]
    set builds {custom kit}

    # both builds from one stage, and each build's log from the run that wrote its DEF
    foreach build $builds {
        set def [read_def [set ${build}_def]]
        dict set defs $build $def
        dict set stages $build [stage_of $def]
    }
    if {[lindex [dict get $stages custom] 0] ne [lindex [dict get $stages kit] 0]} {
        char::fail "the custom DEF is at stage [lindex [dict get $stages custom] 0] and the kit DEF at [lindex [dict get $stages kit] 0]: both builds must come from one stage"
    }
    foreach build $builds {
        set def [dict get $defs $build]
        lassign [dict get $stages $build] stage number
        set log [read_flow_log [set ${build}_log]]
        if {[dict get $log stage_number] != $number} {
            char::fail "the $build flow log [dict get $log path] is of step [dict get $log step], and the $build DEF [dict get $def path] of stage $stage: both must come from one stage"
        }
        set checksum [string range [dict get $def properties odb_sha1] 0 19]
        if {[dict get $log checksum] ne $checksum} {
            char::fail "the $build flow log [dict get $log path] wrote database [dict get $log checksum], and the $build DEF [dict get $def path] comes from $checksum: both must come from one run"
        }
        dict set logs $build $log
    }
    set stage [lindex [dict get $stages custom] 0]
    foreach {key what} {design "design names" die "die areas"} {
        if {[dict get $defs custom $key] ne [dict get $defs kit $key]} {
            char::fail "the builds have different $what: [dict get $defs custom $key] and [dict get $defs kit $key]"
        }
    }

    foreach build $builds {
        dict set all $build [figures [dict get $defs $build] $masters]
    }
    set names [lsort [dict keys [dict get $all custom core_instances]]]
    if {$names ne [lsort [dict keys [dict get $all kit core_instances]]]} {
        char::fail "the builds' structural cores hold different instances"
    }

    # the instances that the cell map changes: ours in the custom build, the kit's in the other
    set ours [cells::names ours]
    foreach build $builds {
        set sum 0.0
        set count 0
        dict for {name master} [dict get $all custom core_instances] {
            if {$master ni $ours} {
                continue
            }
            lassign [dict get $masters [dict get $all $build core_instances $name]] width height
            set sum [expr {$sum + $width * $height}]
            incr count
        }
        dict set all $build mapped $count
        dict set all $build mapped_um2 $sum
    }
    if {[dict get $all custom mapped] == 0} {
        char::fail "the custom build's structural core holds none of our cells"
    }

    if {[dict get $all custom rows] ne [dict get $all kit rows]} {
        char::fail [format "the builds have different core rows, %.2f um2 custom and %.2f um2 kit: both must share one core area" \
            [dict get $all custom core_area_um2] [dict get $all kit core_area_um2]]
    }

    # second methods: the flow's design area, and the core's Liberty area
    foreach build $builds {
        set figures [dict get $all $build]
        set flow_area [dict get $logs $build design_area]
        dict set all $build flow_um2 $flow_area
        dict set all $build flow_deviation [check_within "the $build block's cells and taps against the flow's design area" \
            [dict get $figures block_um2] $flow_area]
        set liberty_area [core_liberty [dict get $liberty $build] [set ${build}_netlist] $figures [dict get $defs $build path]]
        dict set all $build liberty_um2 $liberty_area
        dict set all $build liberty_deviation [check_within "the $build core's LEF area against its Liberty area" \
            [dict get $figures core_um2] $liberty_area]
    }

    char::write_file $out [markdown $all $defs $logs $stage]
    puts [format "area: core %.1f against %.1f sites (%.3f), our cells %.1f against %.1f sites, block %.2f against %.2f um2 (%.3f), at %s" \
        [expr {[dict get $all custom core_um2] / [site_area]}] [expr {[dict get $all kit core_um2] / [site_area]}] \
        [expr {[dict get $all custom core_um2] / [dict get $all kit core_um2]}] \
        [expr {[dict get $all custom mapped_um2] / [site_area]}] [expr {[dict get $all kit mapped_um2] / [site_area]}] \
        [dict get $all custom block_um2] [dict get $all kit block_um2] \
        [expr {[dict get $all custom block_um2] / [dict get $all kit block_um2]}] $stage]
}

proc area::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc area::markdown {all defs logs stage} {
    variable tolerance
    set site [site_area]
    set lines {}
    lappend lines "Generated by block/area_report.tcl (make area) from both builds' placed DEFs and flow logs, and committed; do not edit."
    lappend lines "" "# Block area" ""
    lappend lines "Both builds at stage $stage, design [dict get $defs custom design]."
    foreach build {custom kit} {
        lappend lines "The $build build is read from [relative [dict get $defs $build path]] and [relative [dict get $logs $build path]]."
    }
    lappend lines [format "A site is %.4f um2. The tolerance of both second methods is %g%%." $site [expr {100 * $tolerance}]]
    lappend lines "" "| figure | custom | kit | custom/kit |" "|---|---|---|---|"

    set rows {
        "structural core, cells" core_cells %d
        "structural core, LEF area (um2)" core_um2 %.2f
        "structural core, sites" core_sites %.1f
        "structural core, Liberty area (um2)" liberty_um2 %.2f
        "our cells or their kit cells, count" mapped %d
        "our cells or their kit cells (um2)" mapped_um2 %.2f
        "our cells or their kit cells, sites" mapped_sites %.1f
        "block cells without taps" cells %d
        "block cells without taps (um2)" cells_um2 %.2f
        "taps" taps %d
        "taps (um2)" taps_um2 %.2f
        "fill and decap" fill %d
        "fill and decap (um2)" fill_um2 %.2f
        "block, cells and taps (um2)" block_um2 %.2f
        "block, cells and taps, sites" block_sites %.1f
        "flow design area (um2)" flow_um2 %s
        "core area (um2)" core_area_um2 %.2f
        "utilisation, cells and taps (%)" utilisation %.1f
    }
    foreach build {custom kit} {
        dict set all $build core_sites [expr {[dict get $all $build core_um2] / $site}]
        dict set all $build block_sites [expr {[dict get $all $build block_um2] / $site}]
        dict set all $build mapped_sites [expr {[dict get $all $build mapped_um2] / $site}]
    }
    foreach {label key format} $rows {
        set values [lmap build {custom kit} {dict get $all $build $key}]
        set ratio ""
        if {$key in {core_um2 mapped_um2 block_um2}} {
            set ratio [format %.3f [expr {[lindex $values 0] / double([lindex $values 1])}]]
        }
        lappend lines "| $label | [format $format [lindex $values 0]] | [format $format [lindex $values 1]] | $ratio |"
    }

    lappend lines "" "## Second methods" ""
    lappend lines "| build | check | this report (um2) | second source (um2) | deviation |" "|---|---|---|---|---|"
    foreach build {custom kit} {
        set figures [dict get $all $build]
        lappend lines [format "| %s | block cells and taps against the flow's design area | %.2f | %s | %+.2f%% |" $build \
            [dict get $figures block_um2] [dict get $figures flow_um2] [expr {100 * [dict get $figures flow_deviation]}]]
        lappend lines [format "| %s | structural core, LEF against Liberty | %.2f | %.2f | %+.2f%% |" $build \
            [dict get $figures core_um2] [dict get $figures liberty_um2] [expr {100 * [dict get $figures liberty_deviation]}]]
    }

    lappend lines "" "## Structural core by cell" ""
    lappend lines "| build | cell | count | um2 | sites |" "|---|---|---|---|---|"
    foreach build {custom kit} {
        set masters [dict get $all $build core_masters]
        foreach master [lsort [dict keys $masters]] {
            set count [dict get $masters $master]
            set cell_area [expr {$count * [dict get $all $build core_cell_area $master]}]
            lappend lines [format "| %s | %s | %d | %.2f | %.1f |" $build $master $count $cell_area [expr {$cell_area / $site}]]
        }
    }
    return [join $lines \n]\n
}

# the Liberty of each build, as synthesis reads it
proc area::default_liberty {} {
    variable root
    set kit [synth::kit_liberty]
    dict create custom [list $kit [file join $root lib thorn_tick__tt_025C_1v80.lib]] kit [list $kit]
}

proc area::main {argv} {
    set usage "usage: tclsh block/area_report.tcl \[-liberty custom|kit PATHS\] OUT.md CUSTOM_DEF KIT_DEF CUSTOM_FLOW_LOG KIT_FLOW_LOG CUSTOM_NETLIST KIT_NETLIST"
    set liberty {}
    while {[lindex $argv 0] eq "-liberty"} {
        if {[llength $argv] < 3 || [lindex $argv 1] ni {custom kit}} {
            char::fail $usage
        }
        dict set liberty [lindex $argv 1] [lindex $argv 2]
        set argv [lrange $argv 3 end]
    }
    if {[llength $argv] != 7} {
        char::fail $usage
    }
    set out [lindex $argv 0]
    if {[catch {run $out [lrange $argv 1 end] [dict merge [default_liberty] $liberty]} message options]} {
        file delete $out
        return -options $options $message
    }
}

char::entry area_report [info script] $argv area::main
