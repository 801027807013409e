namespace eval fingers {
    variable tolerance 1e-6     ;# um
}

# The netlist's statements as {line text} pairs, line being the first line's number:
# comment lines dropped, continuation lines joined to the statement before them.
proc fingers::statements {path} {
    if {[catch {
        set f [open $path r]
        try { set text [read $f] } finally { close $f }
    } err]} {
        error "fingers: cannot read $path: $err"
    }
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {
                error "fingers: $path line $n: continuation line with no statement before it"
            }
            lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}

# One X line as a dict: name, the four nodes d g s b, model, w, l and line.
proc fingers::parse_device {path n text} {
    set where "$path line $n"
    set words [regexp -all -inline {\S+} $text]
    set positional {}
    set params {}
    foreach word $words {
        if {[string first = $word] >= 0} {
            lassign [split $word =] key value
            set key [string tolower $key]
            if {[dict exists $params $key]} {
                error "fingers: $where: $key= given twice: $text"
            }
            dict set params $key $value
        } elseif {[dict size $params]} {
            error "fingers: $where: '$word' after the parameters: $text"
        } else {
            lappend positional $word
        }
    }
    set nodes [lrange $positional 1 end-1]
    if {[llength $nodes] != 4} {
        error "fingers: $where: [llength $nodes] nodes where a fet has 4 (d g s b): $text"
    }
    set dev [dict create name [lindex $positional 0] model [lindex $positional end] line $n]
    foreach node $nodes key {d g s b} {
        dict set dev $key $node
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "fingers: $where: no $key=: $text"
        }
        set value [dict get $params $key]
        if {![ugard::is_number $value]} {
            error "fingers: $where: $key='$value' is not a number: $text"
        }
        dict set dev $key $value
    }
    return $dev
}

# Every device of the cell's .subckt in a flat netlist, as parse_device gives them.
proc fingers::devices {path cell} {
    set found 0
    set inside 0
    set out {}
    foreach statement [statements $path] {
        lassign $statement n text
        set words [regexp -all -inline {\S+} $text]
        set card [string tolower [lindex $words 0]]
        if {$card eq ".subckt"} {
            if {$inside} {
                error "fingers: $path line $n: a .subckt inside .subckt $cell"
            }
            if {[lindex $words 1] eq $cell} {
                if {$found} {
                    error "fingers: $path line $n: a second .subckt $cell"
                }
                set found 1
                set inside 1
            }
        } elseif {$card eq ".ends"} {
            set inside 0
        } elseif {$inside && [string match {[xm]} [string index $card 0]]} {
            lappend out [parse_device $path $n $text]
        }
    }
    if {!$found} {
        error "fingers: $path holds no .subckt $cell"
    }
    if {$inside} {
        error "fingers: $path: .subckt $cell has no .ends"
    }
    return $out
}

# The net of a node: Magic names a node of a resistive net NET__suffix.
proc fingers::net {node} {
    set i [string first __ $node]
    if {$i < 0} { return $node }
    return [string range $node 0 [expr {$i - 1}]]
}

proc fingers::same {a b} {
    variable tolerance
    return [expr {abs($a - $b) <= $tolerance}]
}

# Checks the devices of one sweep cell against its cases. Returns a dict: cell, cases and
# devices (counts), counts (case k to the number of devices on G<k>), failures (one line
# each) and pass.
proc fingers::check_cell {path cell} {
    set devs [devices $path $cell]
    set cases [pcell_sweep::cases $cell]
    set byk {}
    set gates {}
    foreach c $cases {
        set k [dict get $c k]
        dict set gates G$k $k
        dict set byk $k {}
    }

    # devices by case
    set failures {}
    foreach d $devs {
        set g [net [dict get $d g]]
        if {![dict exists $gates $g]} {
            set node [expr {$g eq [dict get $d g] ? "" : " (node [dict get $d g])"}]
            lappend failures "[dict get $d name] (line [dict get $d line]): gate net $g$node is no case's gate"
            continue
        }
        dict lappend byk [dict get $gates $g] $d
    }

    # each case against its request
    set counts {}
    foreach c $cases {
        set k [dict get $c k]
        set on [dict get $byk $k]
        dict set counts $k [llength $on]
        set head "case $k (G$k, [dict get $c kind] w=[dict get $c w] l=[dict get $c l] nf=[dict get $c nf])"
        if {[llength $on] != [dict get $c nf]} {
            lappend failures "$head: devices expected [dict get $c nf], found [llength $on]"
        }
        set want [dict create model [pcell_sweep::model $c] w [dict get $c w] l [dict get $c l]]
        foreach key {model w l} {
            set off {}
            foreach d $on {
                set v [dict get $d $key]
                set ok [expr {$key eq "model" ? $v eq [dict get $want $key] : [same $v [dict get $want $key]]}]
                if {!$ok} { dict lappend off $v [dict get $d name] }
            }
            dict for {v names} $off {
                lappend failures "$head: $key expected [dict get $want $key], found $v on [join $names {, }]"
            }
        }
    }
    return [dict create cell $cell cases [llength $cases] devices [llength $devs] counts $counts \
        failures $failures pass [expr {![llength $failures]}]]
}

# The tool's lines for one cell: the verdict, then each failure indented.
proc fingers::report {result} {
    set verdict [expr {[dict get $result pass] ? "PASS" : "FAIL"}]
    set out [list [format "fingers %s: %d cases, %d devices: %s" [dict get $result cell] \
        [dict get $result cases] [dict get $result devices] $verdict]]
    foreach f [dict get $result failures] {
        lappend out "    $f"
    }
    return $out
}
