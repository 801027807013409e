namespace eval char::rules {}

# The options of rule RULE: DEFAULTS overridden by ARGS, each key of NUMBERS a decimal number.
proc char::rules::Options {rule defaults arguments numbers} {
    set o [dict create {*}$defaults]
    foreach {key value} $arguments {
        if {![dict exists $o $key]} {
            error "char::rules::$rule: unknown option $key"
        }
        dict set o $key $value
    }
    foreach key $numbers {
        if {![ugard::is_number [dict get $o $key]]} {
            error "char::rules::$rule: $key is '[dict get $o $key]', not a number"
        }
    }
    return $o
}

# ---- OUTPUT THAT MUST SWITCH ----
# Q must cross 50% in DIR after LAUNCH within (1 + pushout) times REFERENCE, reach the band
# of its new rail, and stay in that band from then until KEEP (the new value is kept).
# Returns {pass 0|1 delay D reason TEXT}.
proc char::rules::switching {time q args} {
    set o [Options switching {-vdd "" -dir "" -launch "" -reference "" -keep "" -pushout 0.10 -band 0.10} \
        $args {-vdd -launch -reference -keep -pushout -band}]
    dict with o {}
    if {${-dir} ni {rise fall}} {
        error "char::rules::switching: -dir is '${-dir}', not rise or fall"
    }
    if {${-reference} <= 0} {
        error "char::rules::switching: the reference delay ${-reference} is not above 0"
    }
    set half [expr {0.5 * ${-vdd}}]
    set t50 [char::wave::cross $time $q $half ${-dir} ${-launch}]
    if {$t50 eq ""} {
        return [list pass 0 delay "" reason "Q never crosses 50% after the launch"]
    }
    set delay [expr {$t50 - ${-launch}}]
    set limit [expr {(1 + ${-pushout}) * ${-reference}}]
    if {$delay > $limit} {
        return [list pass 0 delay $delay reason [format "delay %.4g ps is over %.4g ps" \
            [expr {$delay * 1e12}] [expr {$limit * 1e12}]]]
    }
    if {${-dir} eq "rise"} {
        set edge [expr {(1 - ${-band}) * ${-vdd}}]
    } else {
        set edge [expr {${-band} * ${-vdd}}]
    }
    set reached [char::wave::cross $time $q $edge ${-dir} ${-launch}]
    if {$reached eq "" || $reached > ${-keep}} {
        return [list pass 0 delay $delay reason "Q does not reach its new rail before the keep time"]
    }
    lassign [char::wave::range $time $q $reached ${-keep}] low high
    if {${-dir} eq "rise" && $low < $edge - 1e-9 || ${-dir} eq "fall" && $high > $edge + 1e-9} {
        return [list pass 0 delay $delay reason "Q leaves its new rail before the keep time"]
    }
    return [list pass 1 delay $delay reason ""]
}

# ---- OUTPUT THAT MUST STAND ----
# Q holds LEVEL (0 or 1) over [FROM, UNTIL] and may move at most band x VDD from its rail.
proc char::rules::standing {time q args} {
    set o [Options standing {-vdd "" -level "" -from "" -until "" -band 0.10} $args {-vdd -from -until -band}]
    dict with o {}
    if {${-level} ni {0 1}} {
        error "char::rules::standing: -level is '${-level}', not 0 or 1"
    }
    lassign [char::wave::range $time $q ${-from} ${-until}] low high
    if {${-level}} {
        set moved [expr {${-vdd} - $low}]
    } else {
        set moved [expr {$high}]
    }
    set limit [expr {${-band} * ${-vdd}}]
    if {$moved > $limit} {
        return [list pass 0 moved $moved reason [format "Q moves %.3g V, over %.3g V" $moved $limit]]
    }
    return [list pass 1 moved $moved reason ""]
}
