namespace eval char::search {}

# Bisection by a fixed count of steps between FAIL (an end where the cell fails) and PASS
# (an end where it passes). TRIAL is a command prefix; called with x it returns 1 or 0.
# Both ends are simulated first, and an unbracketed search is an error. With -probes N,
# N points spread over the passing side are tried after the bisection, and any failure
# there is an error: the response is not monotonic. Returns a dict: value (the passing end
# at the last step), fail (the failing end), trials, and log {{x result} ...}.
proc char::search::bisect {trial fail pass steps args} {
    set o [dict create -probes 0 -what "search"]
    foreach {key value} $args {
        if {![dict exists $o $key]} {
            error "char::search::bisect: unknown option $key"
        }
        dict set o $key $value
    }
    set what [dict get $o -what]
    foreach {name value} [list fail $fail pass $pass] {
        if {![ugard::is_number $value]} {
            error "$what: the $name end '$value' is not a number"
        }
    }
    if {![string is integer -strict $steps] || $steps < 1} {
        error "$what: the step count '$steps' is not a whole number above 0"
    }
    if {$fail == $pass} {
        error "$what: both ends are $pass"
    }
    set log {}

    # bracket both ends
    set at_pass [Try $trial $pass log $what]
    set at_fail [Try $trial $fail log $what]
    if {$at_pass && $at_fail} {
        error "$what does not bracket: the cell passes at both ends, $fail and $pass"
    }
    if {!$at_pass && !$at_fail} {
        error "$what does not bracket: the cell fails at both ends, $fail and $pass"
    }
    if {!$at_pass} {
        error "$what does not bracket: the cell fails at $pass and passes at $fail, the wrong way round"
    }

    set outer $pass
    for {set k 0} {$k < $steps} {incr k} {
        set middle [expr {0.5 * ($fail + $pass)}]
        if {[Try $trial $middle log $what]} {
            set pass $middle
        } else {
            set fail $middle
        }
    }

    # the passing side must pass throughout
    set probes [dict get $o -probes]
    for {set k 1} {$k <= $probes} {incr k} {
        set x [expr {$pass + ($outer - $pass) * $k / ($probes + 1.0)}]
        if {![Try $trial $x log $what]} {
            error "$what is not monotonic: the cell passes at $pass and fails at $x, on the passing side"
        }
    }
    return [dict create value $pass fail $fail trials [llength $log] log $log]
}

proc char::search::Try {trial x logname what} {
    upvar 1 $logname log
    set result [uplevel #0 [list {*}$trial $x]]
    if {$result ni {0 1}} {
        error "$what: the trial at $x returned '$result', not 1 or 0"
    }
    lappend log [list $x $result]
    return $result
}

# A search seeded from a neighbour's answer SEED: the range SEED -/+ SPAN x |SEED| (at
# least FLOOR) in STEPS steps. Where that range does not bracket, the full range FAIL..PASS
# is searched in FULLSTEPS steps. Trials of both tries are counted.
proc char::search::seeded {trial seed span floor steps fail pass fullsteps args} {
    set width [expr {max($span * abs($seed), $floor)}]
    if {$pass > $fail} {
        set near_fail [expr {$seed - $width}]
        set near_pass [expr {$seed + $width}]
    } else {
        set near_fail [expr {$seed + $width}]
        set near_pass [expr {$seed - $width}]
    }
    if {![catch {bisect $trial $near_fail $near_pass $steps {*}$args} result]} {
        dict set result seeded 1
        return $result
    }
    if {![string match "*does not bracket*" $result]} {
        return -code error $result
    }
    # the seeded range simulated both its ends
    set result [bisect $trial $fail $pass $fullsteps {*}$args]
    dict set result seeded 0
    dict incr result trials 2
    return $result
}
