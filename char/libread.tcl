namespace eval char::libread {
    # a string, a comment, a line continuation, punctuation, a word; then the broken ones
    variable token_re {"(?:[^"\\\n]|\\.)*"|/\*(?:[^*]|\*+[^*/])*\*+/|\\[ \t\r]*\n|[(){}:;,]|(?:[^\s(){}:;,"\\/]|/(?!\*))+|/\*|"|\\}
    variable number_lists {index_1 index_2 index_3 values}

    # parser state: tokens, their offsets, the next token, and the text's line count so far
    variable tokens {}
    variable offsets {}
    variable position 0
    variable text ""
    variable first_line 1
    variable counted_offset 0
    variable counted_line 1
}

source [file join [file dirname [file normalize [info script]]] .. tcl ugard corners.tcl]

proc char::libread::Fail {msg} {
    return -code error -errorcode {CHAR LIBREAD} $msg
}

# ---- TOKENS AND GROUPS ----
proc char::libread::LineAt {offset} {
    variable text
    variable first_line
    variable counted_offset
    variable counted_line
    if {$offset < $counted_offset} {
        set counted_offset 0
        set counted_line $first_line
    }
    incr counted_line [regexp -all {\n} [string range $text $counted_offset [expr {$offset - 1}]]]
    set counted_offset $offset
    return $counted_line
}

proc char::libread::Where {} {
    variable tokens
    variable offsets
    variable position
    variable text
    if {$position >= [llength $tokens]} {
        return "line [LineAt [string length $text]] (end of text)"
    }
    return "line [LineAt [lindex $offsets $position]] at '[lindex $tokens $position]'"
}

proc char::libread::Next {} {
    variable tokens
    variable position
    if {$position >= [llength $tokens]} {
        Fail "unexpected end of text ([Where])"
    }
    set t [lindex $tokens $position]
    incr position
    return $t
}

proc char::libread::Peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc char::libread::IsValue {t} {
    return [expr {$t ne "" && [string first [string index $t 0] "(){}:;,"] < 0}]
}

proc char::libread::Unquote {t} {
    if {[string index $t 0] eq "\""} {
        return [string range $t 1 end-1]
    }
    return $t
}

proc char::libread::CheckNumbers {key values} {
    set row 0
    foreach value $values {
        incr row
        foreach word [split $value ,] {
            if {![ugard::is_number [string trim $word]]} {
                Fail "$key row $row is not a list of numbers: \"$value\" ([Where])"
            }
        }
    }
}

# One group body up to its closing brace (or the end, for the top level).
proc char::libread::Body {kind arguments line top} {
    variable tokens
    variable offsets
    variable position
    variable number_lists
    set attributes {}
    set groups {}
    while 1 {
        if {$position >= [llength $tokens]} {
            if {$top} break
            Fail "unbalanced braces: group $kind ([join $arguments ,]) of line $line has no closing brace"
        }
        set t [Next]
        if {$t eq "\}"} {
            if {$top} {
                incr position -1
                Fail "unbalanced braces: '\}' with no open group ([Where])"
            }
            break
        }
        if {![IsValue $t] || [string index $t 0] eq "\""} {
            incr position -1
            Fail "expected an attribute or group name ([Where])"
        }
        set name $t
        set name_offset [lindex $offsets [expr {$position - 1}]]
        set t [Next]
        if {$t eq ":"} {
            set value [Next]
            if {![IsValue $value]} {
                incr position -1
                Fail "attribute $name has no value ([Where])"
            }
            if {[Peek] eq ";"} {incr position}
            lappend attributes $name [Unquote $value]
            continue
        }
        if {$t ne "("} {
            incr position -1
            Fail "expected ':' or '(' after $name ([Where])"
        }
        set values {}
        if {[Peek] eq ")"} {
            incr position
        } else {
            while 1 {
                set value [Next]
                if {![IsValue $value]} {
                    incr position -1
                    Fail "$name has a missing or broken argument ([Where])"
                }
                lappend values [Unquote $value]
                set t [Next]
                if {$t eq ")"} break
                if {$t ne ","} {
                    incr position -1
                    Fail "expected ',' or ')' in $name ([Where])"
                }
            }
        }
        if {[Peek] eq "\{"} {
            incr position
            lappend groups [Body $name $values [LineAt $name_offset] 0]
            continue
        }
        if {$name in $number_lists} {
            CheckNumbers $name $values
        }
        if {[Peek] eq ";"} {incr position}
        lappend attributes $name $values
    }
    return [dict create kind $kind args $arguments name [lindex $arguments 0] line $line \
        attributes $attributes groups $groups]
}

# The one group of TEXT (a library, or a cell's group alone), as a dict: kind, args, name
# (the first argument), line, attributes (a list of name and value, in file order; a
# complex attribute's value is its list of arguments) and groups (the child groups).
proc char::libread::parse {source {line 1}} {
    variable token_re
    variable tokens
    variable offsets
    variable position
    variable text
    variable first_line
    variable counted_offset
    variable counted_line
    set text $source
    set first_line $line
    set counted_offset 0
    set counted_line $line
    set tokens {}
    set offsets {}
    foreach span [regexp -all -inline -indices -- $token_re $text] {
        lassign $span s e
        set t [string range $text $s $e]
        switch -- [string range $t 0 1] {
            "/*" {
                if {[string length $t] < 4} {
                    Fail "unterminated comment at line [LineAt $s]"
                }
                continue
            }
            "\"" {
                Fail "unterminated string at line [LineAt $s]"
            }
        }
        if {[string index $t 0] eq "\\"} {
            if {$t eq "\\"} {
                Fail "stray backslash at line [LineAt $s]"
            }
            continue
        }
        lappend tokens $t
        lappend offsets $s
    }
    set position 0
    set body [Body "" {} $line 1]
    set top [dict get $body groups]
    if {[llength [dict get $body attributes]] || [llength $top] != 1} {
        Fail "the text holds [llength $top] groups and [expr {[llength [dict get $body attributes]] / 2}] attributes at its top level, not one group"
    }
    set text ""
    set tokens {}
    set offsets {}
    return [lindex $top 0]
}

# ---- CELLS OF A FILE ----
# Offset of the brace that closes the group opened by the brace at OPEN.
proc char::libread::Closing {source open what} {
    set depth 0
    set i $open
    while {[regexp -start $i -indices {[{}"]|/\*} $source m]} {
        set i [lindex $m 0]
        switch -- [string index $source $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {return $i}
            }
            "\"" {
                if {![regexp -start $i -indices {"(?:[^"\\\n]|\\.)*"} $source s] || [lindex $s 0] != $i} {
                    Fail "unterminated string in $what"
                }
                set i [lindex $s 1]
            }
            default {
                set i [string first "*/" $source [expr {$i + 2}]]
                if {$i < 0} {
                    Fail "unterminated comment in $what"
                }
                incr i
            }
        }
        incr i
    }
    Fail "unbalanced braces: $what has no closing brace"
}

proc char::libread::LinesBefore {source offset} {
    return [expr {1 + [regexp -all {\n} [string range $source 0 [expr {$offset - 1}]]]}]
}

# {text line} of cell NAME's group in the library text SOURCE.
proc char::libread::cell_text {source name} {
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        Fail "cell name $name is not a plain name"
    }
    set re [string map [list NAME $name] {\mcell\s*\(\s*"?NAME"?\s*\)\s*\{}]
    set found [regexp -all -indices -inline -- $re $source]
    if {![llength $found]} {
        Fail "no cell $name"
    }
    if {[llength $found] > 1} {
        Fail "cell $name is defined [llength $found] times"
    }
    lassign [lindex $found 0] start end
    set close [Closing $source $end "cell $name"]

    # A brace missing inside the cell lets it swallow the library's own closing brace.
    set i [expr {$close + 1}]
    while 1 {
        if {![regexp -start $i -indices {\S} $source m]} {
            Fail "unbalanced braces: cell $name runs to the end of the text"
        }
        set i [lindex $m 0]
        if {[string range $source $i [expr {$i + 1}]] ne "/*"} break
        set i [string first "*/" $source [expr {$i + 2}]]
        if {$i < 0} {
            Fail "unterminated comment after cell $name"
        }
        incr i 2
    }
    return [list [string range $source $start $close] [LinesBefore $source $start]]
}

# The library header of SOURCE (everything before its first cell), closed with a brace.
proc char::libread::header_text {source} {
    if {![regexp -indices {\mlibrary\s*\([^)]*\)\s*\{} $source m]} {
        Fail "no library group"
    }
    set depth 0
    set i [lindex $m 1]
    while {[regexp -start $i -indices {[{}"]|/\*|\mcell\s*\(} $source m]} {
        set i [lindex $m 0]
        switch -glob -- [string index $source $i] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {return $source}
            }
            "\"" {
                if {![regexp -start $i -indices {"(?:[^"\\\n]|\\.)*"} $source s] || [lindex $s 0] != $i} {
                    Fail "unterminated string in the library header"
                }
                set i [lindex $s 1]
            }
            "/" {
                set i [string first "*/" $source [expr {$i + 2}]]
                if {$i < 0} {
                    Fail "unterminated comment in the library header"
                }
                incr i
            }
            default {
                if {$depth == 1} {
                    return "[string range $source 0 [expr {$i - 1}]]\n\}\n"
                }
                set i [lindex $m 1]
            }
        }
        incr i
    }
    Fail "unbalanced braces: the library group has no closing brace"
}

# The library of PATH. With CELLS, only its header and those cells are parsed.
proc char::libread::read {path args} {
    if {[llength $args] > 1} {
        Fail "usage: char::libread::read PATH ?CELLS?"
    }
    if {[catch {open $path r} chan]} {
        Fail "cannot read Liberty file $path: $chan"
    }
    set source [::read $chan]
    close $chan
    try {
        if {![llength $args]} {
            return [parse $source]
        }
        set library [parse [header_text $source]]
        foreach name [lindex $args 0] {
            lassign [cell_text $source $name] cell line
            dict lappend library groups [parse $cell $line]
        }
        return $library
    } trap {CHAR LIBREAD} {msg} {
        Fail "$path: $msg"
    }
}

# ---- LOOK-UPS ----
# The first value of attribute KEY of GROUP; without it, DEFAULT or an error.
proc char::libread::attr {group key args} {
    foreach {k v} [dict get $group attributes] {
        if {$k eq $key} {return $v}
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    Fail "[Describe $group] has no attribute $key"
}

proc char::libread::attrs {group key} {
    set found {}
    foreach {k v} [dict get $group attributes] {
        if {$k eq $key} {lappend found $v}
    }
    return $found
}

proc char::libread::Describe {group} {
    set kind [dict get $group kind]
    if {[dict get $group name] ne ""} {
        return "$kind [dict get $group name] (line [dict get $group line])"
    }
    return "$kind group of line [dict get $group line]"
}

# Child groups of GROUP of kind KIND, and named NAME if given.
proc char::libread::groups {group kind args} {
    set found {}
    foreach g [dict get $group groups] {
        if {[dict get $g kind] ne $kind} continue
        if {[llength $args] && [dict get $g name] ne [lindex $args 0]} continue
        lappend found $g
    }
    return $found
}

proc char::libread::group {group kind name} {
    set found [groups $group $kind $name]
    if {[llength $found] != 1} {
        Fail "[Describe $group] has [llength $found] $kind groups named $name, not one"
    }
    return [lindex $found 0]
}

proc char::libread::cell {library name} {
    return [group $library cell $name]
}

proc char::libread::pin {cell name} {
    return [group $cell pin $name]
}

# Timing groups of PIN: a list of dicts {related_pin R timing_type T group G}. Every
# attribute is read from the whole group, since the kit writes timing_type after the tables.
proc char::libread::timings {pin} {
    set found {}
    foreach g [groups $pin timing] {
        lappend found [dict create related_pin [attr $g related_pin] \
            timing_type [attr $g timing_type combinational] group $g]
    }
    return $found
}

# The one timing group of PIN with RELATED and TYPE.
proc char::libread::timing {pin related type} {
    set found {}
    foreach t [timings $pin] {
        if {[dict get $t related_pin] eq $related && [dict get $t timing_type] eq $type} {
            lappend found [dict get $t group]
        }
    }
    if {[llength $found] != 1} {
        Fail "[Describe $pin] has [llength $found] $type timing groups related to $related, not one"
    }
    return [lindex $found 0]
}

proc char::libread::NumberList {group key} {
    set value [attr $group $key]
    if {[llength $value] != 1} {
        Fail "$key of [Describe $group] has [llength $value] arguments, not one"
    }
    return [lmap word [split [lindex $value 0] ,] {expr {double([string trim $word])}}]
}

# Table KIND (cell_rise, rise_constraint, ...) of GROUP as a dict {index_1 index_2 values}:
# values is a list of rows, one per index_1 point, or a plain list for a table of one index.
proc char::libread::table {group kind} {
    set found [groups $group $kind]
    if {[llength $found] != 1} {
        Fail "[Describe $group] has [llength $found] $kind tables, not one"
    }
    set t [lindex $found 0]
    set what "$kind table of line [dict get $t line]"
    set index_1 [NumberList $t index_1]
    set rows [attr $t values]
    if {[attrs $t index_2] eq ""} {
        if {[llength $rows] != 1} {
            Fail "$what has one index and [llength $rows] rows of values"
        }
        set values [lmap word [split [lindex $rows 0] ,] {expr {double([string trim $word])}}]
        if {[llength $values] != [llength $index_1]} {
            Fail "$what has [llength $values] values and [llength $index_1] index_1 points"
        }
        return [dict create index_1 $index_1 index_2 {} values $values]
    }
    set index_2 [NumberList $t index_2]
    if {[llength $rows] != [llength $index_1]} {
        Fail "$what has [llength $rows] rows and [llength $index_1] index_1 points"
    }
    set values {}
    set n 0
    foreach row $rows {
        incr n
        set numbers [lmap word [split $row ,] {expr {double([string trim $word])}}]
        if {[llength $numbers] != [llength $index_2]} {
            Fail "$what row $n has [llength $numbers] values and [llength $index_2] index_2 points"
        }
        lappend values $numbers
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

# ---- TABLE VALUES ----
# Index of the point of AXIS nearest X; the lower one on a tie.
proc char::libread::nearest_index {axis x} {
    set best 0
    set i 0
    foreach point $axis {
        if {abs($point - $x) < abs([lindex $axis $best] - $x)} {
            set best $i
        }
        incr i
    }
    return $best
}

# {i0 i1 fraction} of X on AXIS; outside the axis the end segment is extended.
proc char::libread::Segment {axis x} {
    set n [llength $axis]
    if {$n == 1} {
        return {0 0 0.0}
    }
    set i 0
    while {$i < $n - 2 && $x > [lindex $axis [expr {$i + 1}]]} {
        incr i
    }
    set a [lindex $axis $i]
    set b [lindex $axis [expr {$i + 1}]]
    return [list $i [expr {$i + 1}] [expr {($x - $a) / ($b - $a)}]]
}

proc char::libread::CheckPoint {table coordinates} {
    set want [expr {[llength [dict get $table index_2]] ? 2 : 1}]
    if {[llength $coordinates] != $want} {
        Fail "a table of $want indexes needs $want coordinates, not [llength $coordinates]"
    }
}

# Value of TABLE at the grid point nearest X (and Y).
proc char::libread::nearest {table x args} {
    CheckPoint $table [list $x {*}$args]
    set i [nearest_index [dict get $table index_1] $x]
    if {![llength $args]} {
        return [lindex [dict get $table values] $i]
    }
    set j [nearest_index [dict get $table index_2] [lindex $args 0]]
    return [lindex [dict get $table values] $i $j]
}

# Value of TABLE at X (and Y), interpolated linearly along each index.
proc char::libread::at {table x args} {
    CheckPoint $table [list $x {*}$args]
    lassign [Segment [dict get $table index_1] $x] i0 i1 fx
    set values [dict get $table values]
    if {![llength $args]} {
        set a [lindex $values $i0]
        set b [lindex $values $i1]
        return [expr {$a + $fx * ($b - $a)}]
    }
    lassign [Segment [dict get $table index_2] [lindex $args 0]] j0 j1 fy
    set low [expr {[lindex $values $i0 $j0] + $fy * ([lindex $values $i0 $j1] - [lindex $values $i0 $j0])}]
    set high [expr {[lindex $values $i1 $j0] + $fy * ([lindex $values $i1 $j1] - [lindex $values $i1 $j0])}]
    return [expr {$low + $fx * ($high - $low)}]
}
