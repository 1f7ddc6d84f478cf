# Placement of the structural core's two groups, before global placement (POST_TAPCELL_TCL).
# Each group is two abutted rows: the TDC line's buffers above their sampling flip-flops at one
# pitch, and the DCO ring with its trim inverters, output buffer and divide-by-2. The kit's taps
# inside a group's rows are taken out and the group carries its own, no further apart than the
# kit's checkerboard leaves them, so every group cell keeps a tap within the same distance.
# Both builds use this script: cell widths come from the masters, so the kit-only core keeps the
# same arrangement at its own pitch. Every placed instance is FIRM.

namespace eval groups {
    # core rows (from the bottom) and first site of each group
    variable tdc_row 5
    variable tdc_site 2
    variable dco_row 9
    variable dco_site 10
    # greatest tap pitch in sites: the kit's tapcell -distance 14 leaves 28 um in one row
    variable tap_pitch 60
    variable placed 0
}

proc groups::fail {message} {
    error "place_groups: $message"
}

proc groups::block {} { ord::get_db_block }

proc groups::inst {name} {
    set inst [[block] findInst $name]
    if {$inst eq "NULL" || $inst eq ""} {
        fail "no instance $name"
    }
    return $inst
}

proc groups::site_width {} {
    set row [lindex [[block] getRows] 0]
    [$row getSite] getWidth
}

proc groups::sites_of {inst} {
    set width [[$inst getMaster] getWidth]
    set site [site_width]
    if {$width % $site != 0} {
        fail "[$inst getName] is not a whole number of sites wide"
    }
    expr {$width / $site}
}

# rows of the core, bottom first
proc groups::rows {} {
    set rows [[block] getRows]
    lsort -command [list apply {{a b} {
        expr {[lindex [$a getOrigin] 1] - [lindex [$b getOrigin] 1]}
    }}] $rows
}

proc groups::row {index} {
    set rows [rows]
    if {$index < 0 || $index >= [llength $rows]} {
        fail "no core row $index"
    }
    lindex $rows $index
}

# the kit's taps that overlap sites first..last of a row are removed
proc groups::clear_taps {row first last} {
    set site [site_width]
    lassign [$row getOrigin] x0 y0
    set lo [expr {$x0 + $first * $site}]
    set hi [expr {$x0 + ($last + 1) * $site}]
    foreach inst [[block] getInsts] {
        if {![string match TAP_* [$inst getName]]} continue
        set box [$inst getBBox]
        if {[$box yMin] != $y0} continue
        if {[$box xMax] <= $lo || [$box xMin] >= $hi} continue
        odb::dbInst_destroy $inst
    }
}

proc groups::place {inst row column} {
    set site [site_width]
    lassign [$row getOrigin] x0 y0
    $inst setOrient [$row getOrient]
    $inst setLocation [expr {$x0 + $column * $site}] $y0
    $inst setPlacementStatus FIRM
    variable placed
    incr placed
}

proc groups::tap {row column name} {
    set master [[ord::get_db] findMaster $::env(TAP_CELL_NAME)]
    if {$master eq "NULL"} {
        fail "no tap master $::env(TAP_CELL_NAME)"
    }
    place [odb::dbInst_create [block] $master $name] $row $column
}

# a run of abutted items from a column: instance names, or "tap"; returns the next free column
proc groups::run {row column items prefix} {
    set index 0
    foreach item $items {
        if {$item eq "tap"} {
            tap $row $column ${prefix}_tap_[incr index]
            incr column
        } else {
            set inst [inst $item]
            place $inst $row $column
            incr column [sites_of $inst]
        }
    }
    return $column
}

# the tap pitch of a run of items
proc groups::check_taps {items} {
    variable tap_pitch
    set since 0
    foreach item $items {
        if {$item eq "tap"} {
            set since 0
            continue
        }
        incr since [sites_of [inst $item]]
        if {$since > $tap_pitch} {
            fail "more than $tap_pitch sites without a tap before $item"
        }
    }
}

proc groups::place_run {row_index column items prefix} {
    check_taps $items
    set row [row $row_index]
    set sites 0
    foreach item $items {
        incr sites [expr {$item eq "tap" ? 1 : [sites_of [inst $item]]}]
    }
    clear_taps $row $column [expr {$column + $sites - 1}]
    run $row $column $items $prefix
}

# TDC: start mux, then 16 slots of one pitch; each slot holds a buffer above and its flip-flop
# below, with a tap column in every fourth slot; the stop buffer sits in slot 7's free space
proc groups::tdc {} {
    variable tdc_row
    variable tdc_site
    set mux [inst core/start_mux]
    set stop [inst core/stop_buf]
    set ff_sites 0
    for {set k 0} {$k < 16} {incr k} {
        set ff_sites [expr {max($ff_sites, [sites_of [inst core/sampler$k]])}]
    }
    set pitch [expr {$ff_sites + 1}]
    set start [expr {$tdc_site + 1 + [sites_of $mux]}]
    set end [expr {$start + 16 * $pitch}]
    set upper [row [expr {$tdc_row + 1}]]
    set lower [row $tdc_row]
    foreach row [list $upper $lower] {
        clear_taps $row $tdc_site $end
    }
    set taps 0
    foreach row [list $upper $lower] name {buf ff} {
        tap $row $tdc_site tdc_tap_${name}_[incr taps]
        tap $row $end tdc_tap_${name}_[incr taps]
    }
    place $mux $upper [expr {$tdc_site + 1}]
    for {set k 0} {$k < 16} {incr k} {
        set column [expr {$start + $k * $pitch}]
        if {$k % 4 == 0} {
            tap $upper $column tdc_tap_buf_[incr taps]
            tap $lower $column tdc_tap_ff_[incr taps]
        }
        place [inst core/tap_buf$k] $upper [expr {$column + 1}]
        place [inst core/sampler$k] $lower [expr {$column + 1}]
    }
    set free [expr {$start + 7 * $pitch + 1 + [sites_of [inst core/tap_buf7]]}]
    set room [expr {$pitch - 1 - [sites_of [inst core/tap_buf7]]}]
    if {[sites_of $stop] > $room} {
        fail "the stop buffer does not fit beside tap_buf7"
    }
    place $stop $upper [expr {$free + ($room - [sites_of $stop]) / 2}]
}

# DCO: stages 0 to 2 with their trim inverters in the upper row, stages 3 and 4, the output
# buffer and the divide-by-2 in the lower row
proc groups::dco {} {
    variable dco_row
    variable dco_site
    set trims [lsort [lmap inst [[block] getInsts] {
        set name [$inst getName]
        if {![string match core/trim_* $name]} continue
        set name
    }]]
    if {[llength $trims] == 0} {
        fail "no trim inverters"
    }
    set upper {tap core/en_inv core/stage0 core/stage1}
    lappend upper {*}[lsearch -all -inline $trims core/trim_b?_s1_*] core/stage2
    lappend upper {*}[lsearch -all -inline $trims core/trim_b?_s2_*] tap
    set lower {tap core/stage3}
    lappend lower {*}[lsearch -all -inline $trims core/trim_b?_s3_*] tap core/stage4
    lappend lower {*}[lsearch -all -inline $trims core/trim_b?_s4_*] core/dco_buf core/div2_fb core/div2 tap
    place_run [expr {$dco_row + 1}] $dco_site $upper dco_upper
    place_run $dco_row $dco_site $lower dco_lower
}

groups::tdc
groups::dco
puts "place_groups: $groups::placed instances placed and fixed"
