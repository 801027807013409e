namespace eval ugard {
    # Every rectangle a primitive makes, as {layer x0 y0 x1 y1} in internal units, in the
    # order made. Magic paints them as they come; in tclsh the list is the whole output.
    variable shapes {}
    variable labels {}
    variable measuring 0
}

# ugard::params PROC SPEC ARGLIST
# Checks a primitive's `-key value` arguments against SPEC and returns a dict of values,
# defaults filled in. SPEC is a list of {key kind default min max}; default "" means the key
# is required; min and max may be "" for no bound. Kinds:
#   length  a number of micrometres on the 0.005 um grid, min <= v <= max
#   int     an integer, min <= v <= max
#   enum    one of the words in min (a list); max unused
#   point   a pair of lengths {x y}
#   box     four lengths {x0 y0 x1 y1}, each side from min to max
#   list    any Tcl list, checked by the caller
# Nothing is painted before every key has passed; the message names the procedure, the
# parameter, its value and the limit.
proc ugard::params {procname spec arglist} {
    if {[llength $arglist] % 2} {
        error "$procname: parameters come in -key value pairs, got '$arglist'"
    }
    set known {}
    foreach s $spec { lappend known [lindex $s 0] }
    set given [dict create]
    foreach {k v} $arglist {
        if {[string index $k 0] ne "-"} {
            error "$procname: '$k' is not a -key"
        }
        set k [string range $k 1 end]
        if {$k ni $known} {
            error "$procname: unknown parameter '$k' (known: [join $known {, }])"
        }
        if {[dict exists $given $k]} {
            error "$procname: parameter '$k' given twice"
        }
        dict set given $k $v
    }
    set out [dict create]
    foreach s $spec {
        lassign $s key kind default min max
        if {[dict exists $given $key]} {
            set v [dict get $given $key]
        } elseif {$default ne ""} {
            set v $default
        } else {
            error "$procname: missing parameter '$key'"
        }
        switch -- $kind {
            length {
                if {![is_number $v]} {
                    error "$procname: $key='$v' is not a number"
                }
                if {$min ne "" && $v < $min - 1e-9} {
                    error "$procname: $key=$v is below $min um"
                }
                if {$max ne "" && $v > $max + 1e-9} {
                    error "$procname: $key=$v is above $max um"
                }
                if {[catch {i $v}]} {
                    error "$procname: $key=$v is off the [t grid] um grid"
                }
            }
            int {
                if {![regexp {^[-+]?(0|[1-9][0-9]*)$} $v]} {
                    error "$procname: $key='$v' is not an integer"
                }
                if {$min ne "" && $v < $min} {
                    error "$procname: $key=$v is below $min"
                }
                if {$max ne "" && $v > $max} {
                    error "$procname: $key=$v is above $max"
                }
            }
            enum {
                if {$v ni $min} {
                    error "$procname: $key='$v' is not one of [join $min {, }]"
                }
            }
            point {
                if {[llength $v] != 2} {
                    error "$procname: $key='$v' is not a pair {x y}"
                }
                _on_grid $procname $key $v "a pair of numbers"
            }
            box {
                if {[catch {llength $v} n] || $n != 4} {
                    error "$procname: $key='$v' is not a box {x0 y0 x1 y1}"
                }
                _on_grid $procname $key $v "a box of numbers"
                lassign $v x0 y0 x1 y1
                if {$x1 - $x0 < $min - 1e-9 || $y1 - $y0 < $min - 1e-9} {
                    error "$procname: $key=$v is [format %.3f [expr {$x1 - $x0}]] x [format %.3f [expr {$y1 - $y0}]] um, under $min um a side"
                }
                if {$max ne "" && ($x1 - $x0 > $max + 1e-9 || $y1 - $y0 > $max + 1e-9)} {
                    error "$procname: $key=$v is over $max um a side"
                }
            }
            list {
                if {[catch {llength $v}]} {
                    error "$procname: $key='$v' is not a list"
                }
            }
            default {
                error "ugard::params: bad kind '$kind' for $key in $procname"
            }
        }
        dict set out $key $v
    }
    return $out
}

# Each of the numbers of a point or box parameter on the grid.
proc ugard::_on_grid {procname key v what} {
    foreach c $v {
        if {![is_number $c]} {
            error "$procname: $key='$v' is not $what"
        }
        if {[catch {i $c}]} {
            error "$procname: $key=$v is off the [t grid] um grid"
        }
    }
}

# A decimal number as a parameter is written: Tcl's own test also takes NaN, Inf, hex and
# surrounding blanks, which would pass into the returned device.
proc ugard::is_number {v} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $v]
}

# ugard::emit LAYER X0 Y0 X1 Y1 (internal units): record a rectangle and, inside Magic,
# paint it. An empty or inverted rectangle is a bug in the caller.
proc ugard::emit {layer x0 y0 x1 y1} {
    variable shapes
    if {$x1 <= $x0 || $y1 <= $y0} {
        error "ugard::emit: empty $layer rectangle $x0 $y0 $x1 $y1"
    }
    lappend shapes [list $layer $x0 $y0 $x1 $y1]
    if {[in_magic]} {
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        paint $layer
    }
    return [list $x0 $y0 $x1 $y1]
}

# ugard::emit_label TEXT LAYER RECT ?PORTSPEC?: a label on a rectangle; inside Magic, a port
# when PORTSPEC (a list: index, class, use) is given.
proc ugard::emit_label {text layer rect {portspec {}}} {
    variable labels
    lappend labels [list $text $layer {*}$rect]
    if {[in_magic]} {
        lassign $rect x0 y0 x1 y1
        box values ${x0}i ${y0}i ${x1}i ${y1}i
        label $text FreeSans 0.1um 0 0 0 c $layer
        if {[llength $portspec]} {
            lassign $portspec idx class use
            select area label
            port make $idx
            port class $class
            port use $use
            select clear
        }
    }
}

proc ugard::in_magic {} {
    variable measuring
    if {$measuring} { return 0 }
    return [expr {[info commands ::magic::paint] ne "" || [info exists ::MAGIC_VERSION] || [info commands ::drc] ne ""}]
}

# ugard::measure SCRIPT: runs SCRIPT in the caller with nothing painted and nothing kept,
# and returns its result, so that a layout script can learn a drawing's extent first.
proc ugard::measure {script} {
    variable measuring
    variable shapes
    variable labels
    set saved [list $shapes $labels]
    set measuring 1
    try {
        return [uplevel 1 $script]
    } finally {
        set measuring 0
        lassign $saved shapes labels
    }
}

# ugard::reset: forget what was emitted (tests, and each new cell).
proc ugard::reset {} {
    variable shapes {}
    variable labels {}
}

# Rectangle helpers, internal units.
proc ugard::rect_union {a b} {
    lassign $a ax0 ay0 ax1 ay1
    lassign $b bx0 by0 bx1 by1
    return [list [expr {min($ax0,$bx0)}] [expr {min($ay0,$by0)}] [expr {max($ax1,$bx1)}] [expr {max($ay1,$by1)}]]
}
proc ugard::rect_grow {r d} {
    lassign $r x0 y0 x1 y1
    return [list [expr {$x0-$d}] [expr {$y0-$d}] [expr {$x1+$d}] [expr {$y1+$d}]]
}
# A well rectangle grown about its centre to nwell.1 where it is narrower.
proc ugard::well_rect {r} {
    lassign $r x0 y0 x1 y1
    set least [ri nwell.1]
    if {$x1 - $x0 < $least} {
        set d [expr {$least - ($x1 - $x0)}]
        set x0 [expr {$x0 - $d / 2}]
        set x1 [expr {$x0 + $least}]
    }
    if {$y1 - $y0 < $least} {
        set d [expr {$least - ($y1 - $y0)}]
        set y0 [expr {$y0 - $d / 2}]
        set y1 [expr {$y0 + $least}]
    }
    return [list $x0 $y0 $x1 $y1]
}

proc ugard::rect_i {r} {
    set out {}
    foreach v $r { lappend out [i [format %.3f $v]] }
    return $out
}

proc ugard::rect_um {r} {
    set out {}
    foreach v $r { lappend out [format %.3f [um $v]] }
    return $out
}
