# Liberty reader

source [file join [file dirname [info script]] common.tcl]

namespace eval libread {}

proc libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\\\n} $text { } text
    set tokens {}
    set position 0
    set length [string length $text]
    while {$position < $length} {
        if {![regexp -start $position {\A\s*} $text space]} {
            break
        }
        incr position [string length $space]
        if {$position >= $length} {
            break
        }
        set char [string index $text $position]
        if {$char eq "\""} {
            set end [string first "\"" $text [expr {$position + 1}]]
            if {$end < 0} {
                char::fail "unterminated string in Liberty"
            }
            lappend tokens [list string [string range $text [expr {$position + 1}] [expr {$end - 1}]]]
            set position [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend tokens [list punct $char]
            incr position
        } elseif {[regexp -start $position {\A[^\s"(){}:;,]+} $text word]} {
            lappend tokens [list word $word]
            incr position [string length $word]
        } else {
            char::fail "unreadable Liberty near \"[string range $text $position [expr {$position + 30}]]\""
        }
    }
    return $tokens
}

# A statement is {group NAME ARGS BODY}, {simple NAME VALUE} or {complex NAME ARGS}.
proc libread::parse {text} {
    set tokens [tokens $text]
    set index 0
    set body [statements $tokens index 0]
    if {$index != [llength $tokens]} {
        char::fail "Liberty has text after its last group"
    }
    return $body
}

proc libread::expect {tokens indexName value} {
    upvar $indexName index
    set token [lindex $tokens $index]
    if {[lindex $token 1] ne $value || [lindex $token 0] ne "punct"} {
        char::fail "Liberty: expected \"$value\", found \"[lindex $token 1]\""
    }
    incr index
}

proc libread::statements {tokens indexName nested} {
    upvar $indexName index
    set body {}
    while {$index < [llength $tokens]} {
        lassign [lindex $tokens $index] kind name
        if {$kind eq "punct" && $name eq "\}"} {
            if {!$nested} {
                char::fail "Liberty: unmatched \"\}\""
            }
            return $body
        }
        if {$kind eq "punct"} {
            char::fail "Liberty: unexpected \"$name\""
        }
        incr index
        lassign [lindex $tokens $index] kind next
        if {$kind eq "punct" && $next eq ":"} {
            incr index
            set value {}
            while {$index < [llength $tokens] && [lindex $tokens $index 1] ne ";"} {
                lappend value [lindex $tokens $index 1]
                incr index
            }
            expect $tokens index ";"
            lappend body [list simple $name [join $value " "]]
        } elseif {$kind eq "punct" && $next eq "("} {
            incr index
            set arguments {}
            while {$index < [llength $tokens] && !([lindex $tokens $index 0] eq "punct" && [lindex $tokens $index 1] eq ")")} {
                set token [lindex $tokens $index]
                if {[lindex $token 0] ne "punct"} {
                    lappend arguments [lindex $token 1]
                } elseif {[lindex $token 1] ne ","} {
                    char::fail "Liberty: unexpected \"[lindex $token 1]\" in the arguments of $name"
                }
                incr index
            }
            expect $tokens index ")"
            set token [lindex $tokens $index]
            if {[lindex $token 0] eq "punct" && [lindex $token 1] eq "\{"} {
                incr index
                set inner [statements $tokens index 1]
                expect $tokens index "\}"
                lappend body [list group $name $arguments $inner]
            } else {
                if {[lindex $token 0] eq "punct" && [lindex $token 1] eq ";"} {
                    incr index
                }
                lappend body [list complex $name $arguments]
            }
        } else {
            char::fail "Liberty: \"$name\" is followed by \"$next\""
        }
    }
    if {$nested} {
        char::fail "Liberty ends inside a group"
    }
    return $body
}

# optionally by first argument
proc libread::groups {body type {argument *}} {
    set found {}
    foreach statement $body {
        if {[lindex $statement 0] eq "group" && [lindex $statement 1] eq $type
            && [string match $argument [lindex $statement 2 0]]} {
            lappend found $statement
        }
    }
    return $found
}

proc libread::group {body type argument} {
    set found [groups $body $type $argument]
    if {[llength $found] != 1} {
        char::fail "Liberty: [llength $found] groups $type ($argument), not one"
    }
    return [lindex $found 0]
}

# default if missing
proc libread::attribute {body name args} {
    foreach statement $body {
        if {[lindex $statement 0] eq "simple" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    if {[llength $args] == 1} {
        return [lindex $args 0]
    }
    char::fail "Liberty: no attribute $name"
}

# bodies of a pin's timing groups from one related pin, of one timing type
proc libread::arcs {pin_body related type} {
    lmap timing [groups $pin_body timing] {
        set body [lindex $timing 3]
        if {[attribute $body related_pin ""] ne $related || [attribute $body timing_type combinational] ne $type} {
            continue
        }
        set body
    }
}

proc libread::complex {body name} {
    foreach statement $body {
        if {[lindex $statement 0] eq "complex" && [lindex $statement 1] eq $name} {
            return [lindex $statement 2]
        }
    }
    char::fail "Liberty: no $name"
}

# as {index_1 index_2 rows}
proc libread::table {group {what Liberty}} {
    set body [lindex $group 3]
    set index_1 [split_numbers [complex $body index_1] $what]
    set index_2 [split_numbers [complex $body index_2] $what]
    set rows [lmap row [complex $body values] {split_numbers [list $row] $what}]
    if {[llength $rows] != [llength $index_1]} {
        char::fail "Liberty table [lindex $group 1] has [llength $rows] rows for [llength $index_1] index_1 values"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            char::fail "Liberty table [lindex $group 1] has a row of [llength $row] for [llength $index_2] index_2 values"
        }
    }
    return [list $index_1 $index_2 $rows]
}

proc libread::split_numbers {arguments {what Liberty}} {
    set numbers {}
    foreach argument $arguments {
        foreach value [split $argument ,] {
            set value [string trim $value]
            if {![char::is_number $value]} {
                char::fail "$what: \"$value\" is not a number"
            }
            lappend numbers $value
        }
    }
    return $numbers
}

# bilinear interpolation
proc libread::lookup {table x y} {
    lassign $table index_1 index_2 rows
    lassign [bracket $index_1 $x] i fx
    lassign [bracket $index_2 $y] j fy
    set v00 [lindex $rows $i $j]
    set v01 [lindex $rows $i [expr {$j + 1}]]
    set v10 [lindex $rows [expr {$i + 1}] $j]
    set v11 [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}
}

proc libread::bracket {index value} {
    set last [expr {[llength $index] - 2}]
    if {$last < 0} {
        char::fail "Liberty table index has fewer than two points"
    }
    if {$value < [lindex $index 0] || $value > [lindex $index end]} {
        char::fail "$value lies outside the table index [lindex $index 0] to [lindex $index end]"
    }
    for {set i 0} {$i < $last && $value > [lindex $index [expr {$i + 1}]]} {incr i} {}
    set low [lindex $index $i]
    set high [lindex $index [expr {$i + 1}]]
    return [list $i [expr {($value - $low) / double($high - $low)}]]
}

# parses this cell only
# the parsed group KIND (NAME) of a Liberty's text, or {} when it has none
proc libread::find_group {text kind name path} {
    set start [string first "$kind (\"$name\")" $text]
    if {$start < 0} {
        set start [string first "$kind ($name)" $text]
    }
    if {$start < 0} {
        return {}
    }
    set depth 0
    set open [string first "\{" $text $start]
    if {$open < 0} {
        char::fail "$kind $name of $path has no body"
    }
    for {set position $open} {$position < [string length $text]} {incr position} {
        switch -- [string index $text $position] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    break
                }
            }
        }
    }
    if {$depth != 0} {
        char::fail "$kind $name of $path is not closed"
    }
    return [lindex [parse [string range $text $start $position]] 0]
}

proc libread::cell {path cell} {
    set group [find_group [char::read_file $path] cell $cell $path]
    if {$group eq ""} {
        char::fail "$path has no cell $cell"
    }
    return $group
}

proc libread::library {path} {
    set body [parse [char::read_file $path]]
    if {[llength $body] != 1 || [lindex $body 0 1] ne "library"} {
        char::fail "$path holds no single library group"
    }
    return [lindex $body 0]
}
