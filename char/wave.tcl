namespace eval char::wave {}

# Times at which V crosses LEVEL going DIR (rise, fall), from FROM on, interpolated.
proc char::wave::crossings {time v level dir {from -1e99}} {
    set found {}
    set t0 [lindex $time 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $v 1 end] {
        if {$t1 >= $from} {
            if {$dir eq "rise" && $v0 < $level && $v1 >= $level
                    || $dir eq "fall" && $v0 > $level && $v1 <= $level} {
                set t [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
                if {$t >= $from} {
                    lappend found $t
                }
            }
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# The first crossing, or "" when there is none.
proc char::wave::cross {time v level dir {from -1e99}} {
    return [lindex [crossings $time $v $level $dir $from] 0]
}

proc char::wave::at {time v t} {
    if {$t <= [lindex $time 0]} {
        return [lindex $v 0]
    }
    set t0 [lindex $time 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $time 1 end] v1 [lrange $v 1 end] {
        if {$t1 >= $t} {
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return [lindex $v end]
}

# {least greatest} of V over [T0, T1], the ends interpolated.
proc char::wave::range {time v t0 t1} {
    set low [at $time $v $t0]
    set high $low
    set end [at $time $v $t1]
    foreach value [list $end] {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    foreach t $time value $v {
        if {$t > $t0 && $t < $t1} {
            set low [expr {min($low, $value)}]
            set high [expr {max($high, $value)}]
        }
    }
    return [list $low $high]
}

# The integral of V over [T0, T1], by trapezoids.
proc char::wave::integral {time v t0 t1} {
    set sum 0.0
    set tp $t0
    set vp [at $time $v $t0]
    foreach t $time value $v {
        if {$t <= $t0} continue
        if {$t >= $t1} break
        set sum [expr {$sum + 0.5 * ($value + $vp) * ($t - $tp)}]
        set tp $t
        set vp $value
    }
    set vend [at $time $v $t1]
    return [expr {$sum + 0.5 * ($vend + $vp) * ($t1 - $tp)}]
}

# Slew between the lower and upper thresholds (shares of VDD) of the edge DIR after FROM,
# or "" when the edge does not complete.
proc char::wave::slew {time v vdd dir lower upper {from -1e99}} {
    if {$dir eq "rise"} {
        set a [cross $time $v [expr {$lower * $vdd}] rise $from]
        if {$a eq ""} { return "" }
        set b [cross $time $v [expr {$upper * $vdd}] rise $a]
    } else {
        set a [cross $time $v [expr {$upper * $vdd}] fall $from]
        if {$a eq ""} { return "" }
        set b [cross $time $v [expr {$lower * $vdd}] fall $a]
    }
    if {$b eq ""} { return "" }
    return [expr {$b - $a}]
}
