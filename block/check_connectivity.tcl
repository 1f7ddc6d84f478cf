#!/usr/bin/env tclsh
# Connectivity of the clock monitor core in a joined or final netlist

set here [file dirname [file normalize [info script]]]
source [file join $here netlist.tcl]
source [file join [file dirname $here] char cells.tcl]

namespace eval connectivity {
    # trim bit -> the stages that carry one of its inverters, once an inverter
    variable trim_table {0 {2} 1 {1 3} 2 {1 2 3 4} 3 {1 1 2 2 3 3 4 4}}
    variable taps 16
    variable view
    variable roles
}

proc connectivity::trim_inverters {} {
    variable trim_table
    set inverters {}
    dict for {bit stages} $trim_table {
        set seen {}
        foreach stage $stages {
            set copy [expr {[dict exists $seen $stage] ? [dict get $seen $stage] : 0}]
            dict set seen $stage [expr {$copy + 1}]
            lappend inverters [list trim_b${bit}_s${stage}_$copy $bit $stage]
        }
    }
    return $inverters
}

# our cell for each cell of either build, with the build's pin for each of ours
proc connectivity::load_roles {} {
    variable roles {}
    foreach cell [cells::names ours] {
        set info [cells::info $cell]
        dict set roles $cell [list $cell {}]
        set pins [expr {[dict exists $info kit_pins] ? [dict get $info kit_pins] : {}}]
        dict set roles [dict get $info kit] [list $cell $pins]
    }
}

proc connectivity::role {cell} {
    variable roles
    if {[dict exists $roles $cell]} {
        return [lindex [dict get $roles $cell] 0]
    }
    return $cell
}

# A core instance is core/NAME or core.NAME, or NAME in a netlist of the core alone.
proc connectivity::path {name {where core}} {
    variable view
    set leaves [dict get $view leaves]
    if {$where ne "core" || [dict get $view top] eq "clkmon_core"} {
        set found [expr {[dict exists $leaves $name] ? [list $name] : {}}]
    } else {
        set found [netlist::locate $leaves core $name]
    }
    if {[llength $found] == 0} {
        error "$name: no such instance"
    }
    if {[llength $found] > 1} {
        error "$name: found as [join $found { and }]"
    }
    return [lindex $found 0]
}

proc connectivity::cell_of {path} {
    variable view
    dict get $view leaves $path cell
}

# the build's name for one of our pins on this instance
proc connectivity::pin_name {path pin} {
    variable roles
    set cell [cell_of $path]
    if {[dict exists $roles $cell]} {
        set rename [lindex [dict get $roles $cell] 1]
        if {[dict exists $rename $pin]} {
            return [dict get $rename $pin]
        }
    }
    return $pin
}

proc connectivity::expect_role {path role} {
    variable roles
    set cell [cell_of $path]
    if {[role $cell] ne $role} {
        set kit [lindex [lmap {name entry} $roles {expr {[lindex $entry 0] eq $role && $name ne $role ? $name : [continue]}}] 0]
        error "$path: $cell, not $role or $kit"
    }
}

proc connectivity::net {path pin} {
    variable view
    set name [pin_name $path $pin]
    set pins [dict get $view leaves $path pins]
    if {![dict exists $pins $name]} {
        error "$path: no pin $name"
    }
    set nets [dict get $pins $name]
    if {[llength $nets] == 0} {
        error "$path: $name is unconnected"
    }
    if {[llength $nets] > 1} {
        error "$path: $name takes [llength $nets] bits"
    }
    return [lindex $nets 0]
}

proc connectivity::member {path pin} {
    return $path.[pin_name $path $pin]
}

proc connectivity::members {net} {
    variable view
    set members [dict get $view members]
    expr {[dict exists $members $net] ? [dict get $members $net] : {}}
}

proc connectivity::name {net} {
    variable view
    dict get $view names $net
}

# the net of a top-level port, and the nets that kit buffers carry it on to
proc connectivity::port_nets {port} {
    variable view
    set ports [dict get $view ports]
    if {![dict exists $ports $port]} {
        error "no port $port"
    }
    set nets [list [dict get $ports $port]]
    for {set index 0} {$index < [llength $nets]} {incr index} {
        foreach member [members [lindex $nets $index]] {
            if {![regexp {^(.*)\.A$} $member -> path] || ![dict exists $view leaves $path]
                || ![regexp {^sky130_fd_sc_hd__(clk)?buf_[0-9]+$} [cell_of $path]]} {
                continue
            }
            if {![catch {net $path X} next] && $next ni $nets} {
                lappend nets $next
            }
        }
    }
    return $nets
}

proc connectivity::on_port {path pin port problemsName} {
    upvar $problemsName problems
    if {[catch {
        set net [net $path $pin]
        if {$net ni [port_nets $port]} {
            lappend problems "$path: [pin_name $path $pin] on [name $net], not on $port"
        }
    } message]} {
        lappend problems $message
    }
}

proc connectivity::same {path pin net what problemsName} {
    upvar $problemsName problems
    set own [net $path $pin]
    if {$own ne $net} {
        lappend problems "$path: [pin_name $path $pin] on [name $own], not on $what [name $net]"
        return 0
    }
    return 1
}

proc connectivity::compare {label net expected problemsName} {
    upvar $problemsName problems
    set actual [members $net]
    set extra [lmap member $actual {expr {$member in $expected ? [continue] : $member}}]
    set missing [lmap member $expected {expr {$member in $actual ? [continue] : $member}}]
    if {[llength $extra]} {
        lappend problems "$label [name $net] also holds [join [lsort $extra] {, }]"
    }
    if {[llength $missing]} {
        lappend problems "$label [name $net] misses [join [lsort $missing] {, }]"
    }
}

proc connectivity::stage_nodes {} {
    set nodes {}
    for {set stage 0} {$stage < 5} {incr stage} {
        lappend nodes [net [path stage$stage] Y]
    }
    return $nodes
}

proc connectivity::check_ring {} {
    set problems {}
    set stages {}
    for {set stage 0} {$stage < 5} {incr stage} {
        if {[catch {
            set path [path stage$stage]
            expect_role $path [expr {$stage == 0 ? "dco_nand2b_1" : "dco_inv_1"}]
            lappend stages $path
        } message]} {
            lappend problems $message
        }
    }
    if {[llength $stages] < 5} {
        return $problems
    }
    if {[catch {stage_nodes} nodes]} {
        return [list $nodes]
    }

    # the loop
    for {set stage 0} {$stage < 5} {incr stage} {
        set previous [expr {($stage + 4) % 5}]
        set pin [expr {$stage == 0 ? "B" : "A"}]
        if {[catch {
            same [lindex $stages $stage] $pin [lindex $nodes $previous] "stage$previous's output" problems
        } message]} {
            lappend problems $message
        }
    }
    if {[catch {
        set enable [path en_inv]
        same [lindex $stages 0] A_N [net $enable Y] "en_inv's output" problems
        on_port $enable A dco_en problems
    } message]} {
        lappend problems $message
    }
    if {[llength [lsort -unique $nodes]] != 5} {
        lappend problems "stages share an output: [join [lmap node $nodes {name $node}] {, }]"
        return $problems
    }

    # each node holds its stage, its trim inverters and the next stage's inputs
    if {[catch {
        for {set stage 0} {$stage < 5} {incr stage} {
            set next [expr {($stage + 1) % 5}]
            set expected [list [member [lindex $stages $stage] Y] [member [lindex $stages $next] [expr {$next == 0 ? "B" : "A"}]]]
            foreach inverter [trim_inverters] {
                lassign $inverter name bit on
                if {$on == $stage} {
                    lappend expected [member [path $name] Z]
                }
                if {$on == $stage + 1} {
                    lappend expected [member [path $name] A]
                }
            }
            if {$stage == 4} {
                lappend expected [member [path dco_buf] A]
            }
            compare "stage$stage's output" [lindex $nodes $stage] $expected problems
        }
    } message]} {
        lappend problems $message
    }
    return $problems
}

proc connectivity::check_trim {} {
    variable view
    set problems {}
    if {[catch {stage_nodes} nodes]} {
        return [list "no ring to trim: $nodes"]
    }
    set listed {}
    foreach inverter [trim_inverters] {
        lassign $inverter name bit stage
        if {[catch {
            set path [path $name]
            lappend listed $path
            expect_role $path dco_tinv_1
            set enable [net $path EN]
            set bits [port_nets dco_trim\[$bit\]]
            if {$enable ni $bits} {
                lappend problems "$path: [pin_name $path EN] on [name $enable], not on dco_trim\[$bit\]"
            }
            set previous [expr {$stage - 1}]
            same $path A [lindex $nodes $previous] "stage$previous's output" problems
            same $path Z [lindex $nodes $stage] "stage$stage's output" problems
        } message]} {
            lappend problems $message
        }
    }
    dict for {path leaf} [dict get $view leaves] {
        if {[role [dict get $leaf cell]] eq "dco_tinv_1" && $path ni $listed} {
            lappend problems "$path: a trim inverter outside the trim table"
        }
    }
    return $problems
}

proc connectivity::check_line {} {
    variable taps
    set problems {}
    if {[catch {
        set mux [path start_mux]
        set tap [net $mux X]
        set first [path tap_buf0]
        compare "the start net" $tap [list [member $mux X] [member $first A]] problems
        same $mux A1 [net [path dco_buf] Y] "dco_buf's output" problems
        on_port $mux A0 tdc_start problems
        on_port $mux S tdc_sel problems
    } message]} {
        lappend problems $message
        return $problems
    }

    for {set index 0} {$index < $taps} {incr index} {
        if {[catch {
            set buffer [path tap_buf$index]
            set sampler [path sampler$index]
            expect_role $buffer tdc_buf_1
            expect_role $sampler tdc_dff_1
            set previous $tap
            set tap [net $buffer X]
            set source [expr {$index == 0 ? "the start net" : "tap_buf[expr {$index - 1}]'s output"}]
            same $buffer A $previous $source problems

            # exactly one sampler, its own
            set samplers {}
            set others {}
            foreach item [members $tap] {
                if {$item eq [member $buffer X]} {
                    continue
                }
                set holder [string range $item 0 [expr {[string last . $item] - 1}]]
                if {[regexp {\.D$} $item] && [role [cell_of $holder]] eq "tdc_dff_1"} {
                    lappend samplers $holder
                } elseif {$index == $taps - 1 || $item ne [member [path tap_buf[expr {$index + 1}]] A]} {
                    lappend others $item
                }
            }
            if {[llength $samplers] == 0} {
                lappend problems "$buffer: tap [name $tap] reaches no sampling flip-flop"
            } elseif {[llength $samplers] > 1} {
                lappend problems "$buffer: tap [name $tap] reaches [llength $samplers] sampling flip-flops ([join $samplers {, }])"
            } elseif {$samplers ne $sampler} {
                lappend problems "$buffer: tap [name $tap] reaches $samplers, not $sampler"
            }
            if {[llength $others]} {
                lappend problems "$buffer: tap [name $tap] also holds [join [lsort $others] {, }]"
            }
            if {[catch {net $sampler D} own]} {
                lappend problems $own
            } elseif {$own ne $tap} {
                lappend problems "$sampler: D on [name $own], not on $buffer's output [name $tap]"
            }
        } message]} {
            lappend problems $message
        }
    }
    return $problems
}

proc connectivity::check_stop {} {
    variable taps
    set problems {}
    if {[catch {
        set buffer [path stop_buf]
        set stop [net $buffer X]
        on_port $buffer A ref_clk problems
    } message]} {
        return [list $message]
    }
    set expected [list [member $buffer X]]
    for {set index 0} {$index < $taps} {incr index} {
        if {[catch {
            set sampler [path sampler$index]
            lappend expected [member $sampler CLK]
            set clock [net $sampler CLK]
            if {$clock ne $stop} {
                lappend problems "$sampler: CLK on [name $clock], off the stop net [name $stop]"
            }
        } message]} {
            lappend problems $message
        }
    }
    set extra [lmap member [members $stop] {expr {$member in $expected ? [continue] : $member}}]
    if {[llength $extra]} {
        lappend problems "the stop net [name $stop] also holds [join [lsort $extra] {, }]"
    }
    return $problems
}

proc connectivity::flip_flop_clock {member} {
    if {![regexp {^(.*)\.(CLK|CLK_N)$} $member -> path]} {
        return 0
    }
    set cell [cell_of $path]
    expr {[role $cell] in [cells::names flip_flops] || [regexp {^sky130_fd_sc_hd__(s|e)?df} $cell]}
}

proc connectivity::check_divider {} {
    set problems {}
    if {[catch {
        set divider [path div2]
        set feedback [path div2_fb]
        set driver [path dco_out_buf top]
        expect_role $divider tdc_dff_1
        expect_role $feedback dco_inv_1
        set half [net $divider Q]
        same $divider CLK [net [path dco_buf] Y] "dco_buf's output" problems
        same $divider D [net $feedback Y] "div2_fb's output" problems
        same $feedback A $half "the DCO/2 net" problems
        same $driver A $half "the DCO/2 net" problems
        on_port $driver X dco_out problems
    } message]} {
        lappend problems $message
        return $problems
    }

    # besides these, only the next divider's clock
    set known [list [member $divider Q] [member $feedback A] [member $driver A]]
    set clocks {}
    set others {}
    foreach item [members $half] {
        if {$item in $known} {
            continue
        }
        if {[flip_flop_clock $item]} {
            lappend clocks $item
        } else {
            lappend others $item
        }
    }
    if {[llength $clocks] == 0} {
        lappend problems "the DCO/2 net [name $half] clocks no next divider"
    } elseif {[llength $clocks] > 1} {
        lappend problems "the DCO/2 net [name $half] clocks [llength $clocks] flip-flops ([join [lsort $clocks] {, }])"
    }
    if {[llength $others]} {
        lappend problems "the DCO/2 net [name $half] also holds [join [lsort $others] {, }]"
    }
    return $problems
}

proc connectivity::run {path} {
    variable view
    set checks {
        ring {the ring} check_ring
        trim {the trim inverters} check_trim
        line {the TDC line} check_line
        stop {the stop net} check_stop
        divider {the DCO/2 net} check_divider
    }
    if {[catch {
        load_roles
        set view [netlist::flatten [netlist::read $path]]
    } message]} {
        puts "netlist: FAIL $message"
        puts "connectivity: FAIL"
        return 0
    }
    puts "netlist: $path, top [dict get $view top], [dict size [dict get $view leaves]] cells"

    set failed {}
    foreach {key label command} $checks {
        if {[catch {$command} problems]} {
            set problems [list "cannot check: $problems"]
        }
        if {[llength $problems]} {
            puts "$label: FAIL [join $problems {; }]"
            lappend failed $label
        } else {
            puts "$label: pass"
        }
    }
    if {[llength $failed]} {
        puts "connectivity: FAIL ([join $failed {, }])"
        return 0
    }
    puts "connectivity: pass"
    return 1
}

proc connectivity::main {argv} {
    if {[llength $argv] != 1} {
        char::fail "usage: tclsh block/check_connectivity.tcl NETLIST"
    }
    if {![run [lindex $argv 0]]} {
        exit 1
    }
}

char::entry check_connectivity [info script] $argv connectivity::main
