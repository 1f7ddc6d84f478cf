# Structural Verilog reader for the cell map and the connectivity check

source [file join [file dirname [file dirname [file normalize [info script]]]] char common.tcl]

namespace eval netlist {}

proc netlist::fail_at {line message} {
    char::fail "line $line: $message"
}

# A token is {kind text line start end}; kinds are id, number and punct. Escaped
# identifiers lose their backslash and closing space. Comments and attributes are dropped.
proc netlist::tokens {text} {
    set tokens {}
    set position 0
    set line 1
    set length [string length $text]
    while {$position < $length} {
        regexp -start $position {\A\s*} $text space
        incr line [regexp -all \n $space]
        incr position [string length $space]
        if {$position >= $length} {
            break
        }
        set rest [string range $text $position [expr {$position + 1}]]
        if {$rest eq "//"} {
            set end [string first \n $text $position]
            set position [expr {$end < 0 ? $length : $end}]
            continue
        }
        if {$rest eq "/*" || $rest eq "(*"} {
            set close [expr {$rest eq "/*" ? "*/" : "*)"}]
            set end [string first $close $text [expr {$position + 2}]]
            if {$end < 0} {
                fail_at $line "unterminated [expr {$rest eq "/*" ? "comment" : "attribute"}]"
            }
            incr line [regexp -all \n [string range $text $position $end]]
            set position [expr {$end + 2}]
            continue
        }
        set start $position
        if {[regexp -start $position {\A\\(\S+)} $text word name]} {
            set token [list id $name]
        } elseif {[regexp -start $position {\A[A-Za-z_][A-Za-z0-9_$]*} $text word]} {
            set token [list id $word]
        } elseif {[regexp -start $position {\A(?:[0-9]+\s*)?'[sS]?[bBoOdDhH]\s*[0-9a-fA-FxXzZ_?]+|\A[0-9]+} $text word]} {
            set token [list number [regsub -all {\s} $word {}]]
        } elseif {[string first [string index $text $position] "()\[\]{},;.:=#"] >= 0} {
            set word [string index $text $position]
            set token [list punct $word]
        } else {
            fail_at $line "cannot read \"[string range $text $position [expr {$position + 20}]]\""
        }
        incr position [string length $word]
        lappend tokens [list {*}$token $line $start $position]
    }
    return $tokens
}

# Token stream with a cursor, shared by the parsing procedures below.
proc netlist::peek {{ahead 0}} {
    variable tokens
    variable index
    return [lindex $tokens [expr {$index + $ahead}]]
}

proc netlist::line {} {
    variable tokens
    variable index
    set token [lindex $tokens $index]
    if {$token eq ""} {
        return [lindex $tokens end 2]
    }
    return [lindex $token 2]
}

proc netlist::next {} {
    variable tokens
    variable index
    if {$index >= [llength $tokens]} {
        fail_at [line] "the netlist ends inside a statement"
    }
    set token [lindex $tokens $index]
    incr index
    return $token
}

proc netlist::is {text {ahead 0}} {
    set token [peek $ahead]
    expr {$token ne "" && [lindex $token 0] in {punct id} && [lindex $token 1] eq $text}
}

proc netlist::expect {text} {
    set token [next]
    if {[lindex $token 1] ne $text || [lindex $token 0] eq "number"} {
        fail_at [lindex $token 2] "expected \"$text\", found \"[lindex $token 1]\""
    }
    return $token
}

proc netlist::identifier {what} {
    set token [next]
    if {[lindex $token 0] ne "id"} {
        fail_at [lindex $token 2] "expected $what, found \"[lindex $token 1]\""
    }
    return $token
}

proc netlist::integer {} {
    set token [next]
    if {[lindex $token 0] ne "number" || ![string is digit -strict [lindex $token 1]]} {
        fail_at [lindex $token 2] "expected an index, found \"[lindex $token 1]\""
    }
    return [scan [lindex $token 1] %d]
}

proc netlist::range {} {
    if {![is "\["]} {
        return {}
    }
    next
    set msb [integer]
    expect :
    set lsb [integer]
    expect "\]"
    return [list $msb $lsb]
}

# {id NAME}, {bit NAME I}, {part NAME MSB LSB}, {const BITS}, {concat PARTS} or {repeat N EXPR}
proc netlist::expression {} {
    set token [next]
    lassign $token kind text line
    if {$kind eq "number"} {
        return [list const [constant_bits $text $line]]
    }
    if {$kind eq "punct" && $text eq "\{"} {
        if {[lindex [peek] 0] eq "number" && [is "\{" 1]} {
            set count [integer]
            next
            set inner [expression]
            expect "\}"
            expect "\}"
            return [list repeat $count $inner]
        }
        set parts [list [expression]]
        while {[is ,]} {
            next
            lappend parts [expression]
        }
        expect "\}"
        return [list concat $parts]
    }
    if {$kind ne "id"} {
        fail_at $line "expected a net, found \"$text\""
    }
    if {![is "\["]} {
        return [list id $text]
    }
    next
    set msb [integer]
    if {[is :]} {
        next
        set lsb [integer]
        expect "\]"
        return [list part $text $msb $lsb]
    }
    expect "\]"
    return [list bit $text $msb]
}

proc netlist::constant_bits {text line} {
    if {[string is digit -strict $text]} {
        set width 32
        set base d
        set digits $text
    } elseif {![regexp {^([0-9]*)'[sS]?([bBoOdDhH])([0-9a-fA-FxXzZ_?]+)$} $text -> width base digits]} {
        fail_at $line "cannot read the constant $text"
    }
    if {$width eq ""} {
        set width 32
    }
    set digits [string tolower [string map {_ {}} $digits]]
    set base [string tolower $base]
    set binary ""
    if {$base eq "d"} {
        if {![string is digit -strict $digits]} {
            set binary [string repeat x $width]
        } else {
            set value [scan $digits %lld]
            for {set bit 0} {$bit < $width} {incr bit} {
                set binary "[expr {($value >> $bit) & 1}]$binary"
            }
        }
    } else {
        set bits [dict get {b 1 o 3 h 4} $base]
        foreach digit [split $digits ""] {
            if {$digit in {x z ?}} {
                append binary [string repeat x $bits]
            } elseif {[scan $digit %x value] == 1 && $value < (1 << $bits)} {
                append binary [format %0${bits}b $value]
            } else {
                fail_at $line "cannot read the constant $text"
            }
        }
    }
    set binary [string range [string repeat 0 $width]$binary end-[expr {$width - 1}] end]
    return [lmap bit [split $binary ""] {string cat "1'b" $bit}]
}

# list of {pin expression-or-empty}
proc netlist::connections {} {
    expect (
    set connections {}
    if {[is )]} {
        next
        return $connections
    }
    while 1 {
        if {![is .]} {
            fail_at [line] "only named connections are read, found \"[lindex [peek] 1]\""
        }
        next
        set pin [identifier "a pin name"]
        expect (
        set expression {}
        if {![is )]} {
            set expression [expression]
        }
        expect )
        lappend connections [list [lindex $pin 1] $expression [lindex $pin 3] [lindex $pin 4]]
        if {[is ,]} {
            next
            continue
        }
        expect )
        return $connections
    }
}

proc netlist::declare {moduleName kind range names line} {
    upvar $moduleName module
    foreach name $names {
        if {$kind in {input output inout}} {
            if {[dict exists $module directions $name]} {
                fail_at $line "port $name is declared twice"
            }
            dict set module directions $name $kind
        }
        if {[dict exists $module ranges $name] && [dict get $module ranges $name] ne $range} {
            fail_at $line "$name is declared with two widths"
        }
        dict set module ranges $name $range
    }
}

proc netlist::names {} {
    set names [list [lindex [identifier "a name"] 1]]
    while {[is ,] && [lindex [peek 1] 0] eq "id" && [lindex [peek 1] 1] ni {input output inout}} {
        next
        lappend names [lindex [next] 1]
    }
    return $names
}

proc netlist::header {moduleName} {
    upvar $moduleName module
    if {[is #]} {
        fail_at [line] "module parameters are not read"
    }
    if {![is (]} {
        expect ";"
        return
    }
    next
    set ports {}
    while {![is )]} {
        set line [line]
        if {[lindex [peek] 1] in {input output inout}} {
            set kind [lindex [next] 1]
            if {[is wire] || [is reg]} {
                next
            }
            set range [range]
            set names [names]
            declare module $kind $range $names $line
            lappend ports {*}$names
        } else {
            lappend ports [lindex [identifier "a port name"] 1]
        }
        if {[is ,]} {
            next
        } elseif {![is )]} {
            fail_at [line] "cannot read the port list at \"[lindex [peek] 1]\""
        }
    }
    next
    expect ";"
    dict set module ports $ports
}

proc netlist::statement {moduleName} {
    upvar $moduleName module
    set first [peek]
    lassign $first kind word line
    if {$kind ne "id"} {
        fail_at $line "cannot read a statement that begins with \"$word\""
    }
    switch -- $word {
        input - output - inout - wire - tri - supply0 - supply1 {
            next
            if {$word in {input output inout} && ([is wire] || [is reg])} {
                next
            }
            declare module $word [range] [names] $line
            expect ";"
        }
        assign {
            next
            while 1 {
                set left [expression]
                expect =
                set right [expression]
                dict lappend module assigns [list $left $right $line]
                if {[is ,]} {
                    next
                    continue
                }
                expect ";"
                break
            }
        }
        module - reg - always - initial - function - task - parameter - localparam - integer - generate - specify - defparam {
            fail_at $line "\"$word\" is not read in a structural netlist"
        }
        default {
            set cell [next]
            if {[is #]} {
                fail_at $line "instance parameters are not read"
            }
            set name [identifier "an instance name"]
            if {[is "\["]} {
                fail_at $line "instance arrays are not read"
            }
            set connections [connections]
            if {![is ";"]} {
                fail_at $line "one instance a statement is read, found \"[lindex [peek] 1]\" after [lindex $name 1]"
            }
            next
            set instance [dict create cell [lindex $cell 1] line $line connections $connections \
                cell_span [lrange $cell 3 4]]
            set name [lindex $name 1]
            if {[dict exists $module instances $name]} {
                fail_at $line "instance $name appears twice"
            }
            dict set module instances $name $instance
        }
    }
}

# dict of module name -> {ports directions ranges assigns instances line}
proc netlist::parse {text} {
    variable tokens [tokens $text]
    variable index 0
    set modules {}
    while {$index < [llength $tokens]} {
        set token [next]
        if {[lindex $token 1] ne "module" || [lindex $token 0] ne "id"} {
            fail_at [lindex $token 2] "expected \"module\", found \"[lindex $token 1]\""
        }
        set name [lindex [identifier "a module name"] 1]
        if {[dict exists $modules $name]} {
            fail_at [lindex $token 2] "module $name appears twice"
        }
        set module [dict create ports {} directions {} ranges {} assigns {} instances {} line [lindex $token 2]]
        header module
        while 1 {
            if {$index >= [llength $tokens]} {
                fail_at [line] "module $name has no endmodule"
            }
            if {[is endmodule]} {
                next
                break
            }
            statement module
        }
        foreach port [dict get $module ports] {
            if {![dict exists $module directions $port]} {
                fail_at [dict get $module line] "port $port of $name has no direction"
            }
        }
        dict set modules $name $module
    }
    if {[dict size $modules] == 0} {
        char::fail "no module in the netlist"
    }
    return $modules
}

proc netlist::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
        char::fail "cannot read the netlist $path"
    }
    return [parse [char::read_file $path]]
}

# Bits of an expression in one module, most significant first
proc netlist::bits {module expression line} {
    set ranges [dict get $module ranges]
    switch -- [lindex $expression 0] {
        id {
            set name [lindex $expression 1]
            if {![dict exists $ranges $name] || [dict get $ranges $name] eq ""} {
                return [list $name]
            }
            lassign [dict get $ranges $name] msb lsb
            return [index_bits $name $msb $lsb]
        }
        bit - part {
            lassign $expression kind name msb lsb
            if {$kind eq "bit"} {
                set lsb $msb
            }
            if {![dict exists $ranges $name] || [dict get $ranges $name] eq ""} {
                fail_at $line "$name is not a vector"
            }
            lassign [dict get $ranges $name] top bottom
            foreach index [list $msb $lsb] {
                if {$index > max($top, $bottom) || $index < min($top, $bottom)} {
                    fail_at $line "$name\[$index\] is outside \[$top:$bottom\]"
                }
            }
            return [index_bits $name $msb $lsb]
        }
        const {
            return [lindex $expression 1]
        }
        concat {
            set bits {}
            foreach part [lindex $expression 1] {
                lappend bits {*}[bits $module $part $line]
            }
            return $bits
        }
        repeat {
            set inner [bits $module [lindex $expression 2] $line]
            return [lrepeat [lindex $expression 1] {*}$inner]
        }
    }
}

proc netlist::index_bits {name msb lsb} {
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend bits "$name\[$index\]"
    }
    return $bits
}

# the module that no other module of the file instantiates
proc netlist::top {modules} {
    set used {}
    dict for {name module} $modules {
        dict for {instance record} [dict get $module instances] {
            dict set used [dict get $record cell] 1
        }
    }
    set tops [lmap name [dict keys $modules] {expr {[dict exists $used $name] ? [continue] : $name}}]
    if {[llength $tops] != 1} {
        char::fail "the netlist has [llength $tops] top modules ([join $tops {, }]), not one"
    }
    return [lindex $tops 0]
}

proc netlist::find {key} {
    variable parent
    while {[info exists parent($key)] && $parent($key) ne $key} {
        set key $parent($key)
    }
    return $key
}

proc netlist::join_bits {a b} {
    variable parent
    foreach key [list $a $b] {
        if {![info exists parent($key)]} {
            set parent($key) $key
        }
    }
    set a [find $a]
    set b [find $b]
    if {$a ne $b} {
        set parent($b) $a
    }
}

proc netlist::scoped {prefix bit} {
    if {[string match "1'b?" $bit]} {
        return $bit
    }
    return $prefix$bit
}

proc netlist::walk {modules name prefix depth} {
    variable leaves
    if {$depth > 32} {
        char::fail "the hierarchy is deeper than 32 levels at $prefix"
    }
    set module [dict get $modules $name]
    foreach assign [dict get $module assigns] {
        lassign $assign left right line
        set leftBits [bits $module $left $line]
        set rightBits [bits $module $right $line]
        if {[llength $leftBits] != [llength $rightBits]} {
            fail_at $line "assign of [llength $rightBits] bits to [llength $leftBits]"
        }
        foreach a $leftBits b $rightBits {
            join_bits [scoped $prefix $a] [scoped $prefix $b]
        }
    }
    dict for {instance record} [dict get $module instances] {
        set cell [dict get $record cell]
        set line [dict get $record line]
        set path $prefix$instance
        if {[dict exists $modules $cell]} {
            set child [dict get $modules $cell]
            foreach connection [dict get $record connections] {
                lassign $connection pin expression
                if {![dict exists $child directions $pin]} {
                    fail_at $line "$instance connects $pin, which $cell has no port of"
                }
                if {$expression eq ""} {
                    continue
                }
                set outer [bits $module $expression $line]
                set inner [bits $child [list id $pin] $line]
                if {[llength $outer] != [llength $inner]} {
                    fail_at $line "$instance.$pin takes [llength $inner] bits, given [llength $outer]"
                }
                foreach a $outer b $inner {
                    join_bits [scoped $prefix $a] $path/$b
                }
            }
            walk $modules $cell $path/ [expr {$depth + 1}]
            continue
        }
        set pins {}
        foreach connection [dict get $record connections] {
            lassign $connection pin expression
            if {[dict exists $pins $pin]} {
                fail_at $line "$instance connects $pin twice"
            }
            set keys {}
            if {$expression ne ""} {
                set keys [lmap bit [bits $module $expression $line] {scoped $prefix $bit}]
            }
            foreach key $keys {
                join_bits $key $key
            }
            dict set pins $pin $keys
        }
        # an escaped top-level name such as \core/stage0 can meet a path through the hierarchy
        if {[dict exists $leaves $path]} {
            fail_at $line "instance $path is given twice"
        }
        dict set leaves $path [dict create cell $cell pins $pins line $line]
    }
}

# Flattened view: leaf instances by path, with pins on nets, the top's ports, and
# nets with their members ("path.pin" or "port NAME") and a readable name.
proc netlist::flatten {modules} {
    variable parent
    variable leaves {}
    array unset parent
    set top [top $modules]
    walk $modules $top "" 0

    set module [dict get $modules $top]
    set ports {}
    foreach port [dict get $module ports] {
        foreach bit [bits $module [list id $port] [dict get $module line]] {
            join_bits $bit $bit
            dict set ports $bit [find $bit]
        }
    }

    set names {}
    foreach key [array names parent] {
        set root [find $key]
        if {![dict exists $names $root] || [better $key [dict get $names $root]]} {
            dict set names $root $key
        }
    }

    set members {}
    set resolved {}
    dict for {path leaf} $leaves {
        dict for {pin keys} [dict get $leaf pins] {
            set nets [lmap key $keys {find $key}]
            dict set leaf pins $pin $nets
            foreach net $nets {
                dict lappend members $net $path.$pin
            }
        }
        dict set resolved $path $leaf
    }
    dict for {bit net} $ports {
        dict lappend members $net "port $bit"
    }
    dict create top $top leaves $resolved ports $ports members $members names $names
}

# Paths of instance NAME of a submodule instance in a flattened view: MODULE/NAME as flattened
# or escaped, or MODULE.NAME as a flat netlist with dots writes it.
proc netlist::locate {leaves module name} {
    lmap path [list $module/$name $module.$name] {expr {[dict exists $leaves $path] ? $path : [continue]}}
}

# constants first, then the shallowest, then the shortest name
proc netlist::better {name than} {
    set constant [string match "1'b?" $name]
    set other [string match "1'b?" $than]
    if {$constant != $other} {
        return $constant
    }
    set depth [regexp -all / $name]
    set otherDepth [regexp -all / $than]
    if {$depth != $otherDepth} {
        return [expr {$depth < $otherDepth}]
    }
    if {[string length $name] != [string length $than]} {
        return [expr {[string length $name] < [string length $than]}]
    }
    return [expr {[string compare $name $than] < 0}]
}

# MACRO name -> {width height class pins}, from a LEF file
proc netlist::lef_macros {path} {
    set macros {}
    set macro ""
    set number 0
    foreach line [split [char::read_file $path "cannot read the LEF $path"] \n] {
        incr number
        if {$macro eq ""} {
            if {[regexp {^\s*MACRO\s+(\S+)} $line -> macro]} {
                set record [dict create class "" pins {}]
                set start $number
            }
            continue
        }
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {
            dict lappend record pins $pin
        } elseif {[dict get $record class] eq "" && [regexp {^\s*CLASS\s+([^;]*?)\s*;} $line -> class]} {
            dict set record class $class
        } elseif {![dict exists $record width] && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![char::is_number $width] || ![char::is_number $height]} {
                char::fail "$path line $number: unparsed SIZE of $macro"
            }
            dict set record width $width
            dict set record height $height
        } elseif {[regexp {^\s*END\s+(\S+)\s*$} $line -> name] && $name eq $macro} {
            if {![dict exists $record width]} {
                char::fail "$path line $start: MACRO $macro has no SIZE"
            }
            dict set macros $macro $record
            set macro ""
        }
    }
    if {$macro ne ""} {
        char::fail "$path line $start: MACRO $macro has no END"
    }
    return $macros
}

# MACRO name -> list of its pins, from a LEF file
proc netlist::lef_pins {path} {
    dict map {macro record} [lef_macros $path] {
        dict get $record pins
    }
}
