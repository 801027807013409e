namespace eval char::latch {
    variable quick 20e-12     ;# slew of edges that only set up a state
    variable watch 0.1e-9     ;# quiet time before the first edge
    variable gap 0.3e-9       ;# between edges that set up a state, for the inner nodes to settle
}

# The data pin, the enable, the enable's open level and the output.
proc char::latch::pins {bench} {
    set cell [dict get $bench cell]
    return [list [dict get $cell data] [dict get $cell enable] [dict get $cell active] [dict get $cell output]]
}

# ---- SETTLING ----
# Time allowed for the output to finish an edge launched at an input's 50% point. The
# trial checks that it did, so a short allowance fails loudly rather than skewing a table.
proc char::latch::settle {bench slew load} {
    set factor [expr {[dict get $bench vdd] < 1.7 ? 2.5 : 1.0}]
    return [expr {0.5 * [char::bench::ramp $bench $slew] + $factor * (0.6e-9 + 40e3 * $load)}]
}

proc char::latch::settled {bench wave t level what} {
    set cell [dict get $bench cell]
    set q [char::bench::v $bench $wave [dict get $cell output]]
    set v [char::wave::at [dict get $wave time] $q $t]
    set vdd [dict get $bench vdd]
    set band [dict get $::char::settings rules band]
    if {$level && $v < (1 - $band) * $vdd || !$level && $v > $band * $vdd} {
        error [format "char::latch: %s: Q is %.3g V at %.4g ns, not yet at its %s rail" \
            $what $v [expr {$t * 1e9}] [expr {$level ? "high" : "low"}]]
    }
}

# ---- EDGE MEASUREMENTS ----
# Delay and slew of the output edge DIR launched at T50, or an error naming WHAT.
proc char::latch::edge {bench wave t50 dir what} {
    set cell [dict get $bench cell]
    set time [dict get $wave time]
    set q [char::bench::v $bench $wave [dict get $cell output]]
    set vdd [dict get $bench vdd]
    set at [char::wave::cross $time $q [expr {0.5 * $vdd}] $dir $t50]
    set slew [char::wave::slew $time $q $vdd $dir [dict get $bench lower] [dict get $bench upper] $t50]
    if {$at eq "" || $slew eq ""} {
        error "char::latch: $what: Q makes no whole $dir edge"
    }
    return [list [expr {$at - $t50}] [expr {$slew / [dict get $::char::settings thresholds slew_derate]}]]
}

# Internal energy of an edge: drawn from the supply over [T0, T1], less half the load's CV2
# (the share a rising output stores or a falling one returns) and the leakage.
proc char::latch::internal {bench wave t0 t1 load leakage} {
    set vdd [dict get $bench vdd]
    set drawn [char::bench::supply_energy $bench $wave $t0 $t1]
    return [expr {$drawn - 0.5 * $load * $vdd * $vdd - $leakage * ($t1 - $t0)}]
}

# ---- DELAY ARCS ----
# Data to output with the latch transparent: D rises, then falls. Returns a dict with
# rise, fall ({delay slew}) and energy_rise, energy_fall.
proc char::latch::through {bench slew load leakage} {
    variable watch
    lassign [pins $bench] data enable active
    set half [expr {0.5 * [char::bench::ramp $bench $slew]}]
    set t1 [expr {$watch + $half}]
    set t2 [expr {$t1 + [settle $bench $slew $load] + $half}]
    set stop [expr {$t2 + [settle $bench $slew $load]}]
    set wave [char::bench::run $bench [dict create \
        $data [list 0 [list [list $t1 $slew] [list $t2 $slew]]] \
        $enable [list $active {}]] $load $stop]
    set what [format "%s to Q at slew %.4g ns, load %.4g pF" $data [expr {$slew * 1e9}] [expr {$load * 1e12}]]
    settled $bench $wave [expr {$t2 - $half}] 1 $what
    settled $bench $wave $stop 0 $what
    return [dict create \
        rise [edge $bench $wave $t1 rise $what] fall [edge $bench $wave $t2 fall $what] \
        energy_rise [internal $bench $wave [expr {$t1 - $half}] [expr {$t2 - $half}] $load $leakage] \
        energy_fall [internal $bench $wave [expr {$t2 - $half}] $stop $load $leakage]]
}

# Enable to output: the latch holds the old value, D takes the new one, and the enable
# opens. Both output edges, one after the other.
proc char::latch::opening {bench slew load leakage} {
    variable watch
    variable quick
    variable gap
    lassign [pins $bench] data enable active
    set q2 [expr {0.5 * [char::bench::ramp $bench $quick]}]
    set half [expr {0.5 * [char::bench::ramp $bench $slew]}]
    set close1 [expr {$watch + $q2}]
    set d1 [expr {$close1 + $gap}]
    set t1 [expr {$d1 + $gap + $half}]
    set close2 [expr {$t1 + [settle $bench $slew $load] + $q2}]
    set d2 [expr {$close2 + $gap}]
    set t2 [expr {$d2 + $gap + $half}]
    set stop [expr {$t2 + [settle $bench $slew $load]}]
    set wave [char::bench::run $bench [dict create \
        $data [list 0 [list [list $d1 $quick] [list $d2 $quick]]] \
        $enable [list $active [list [list $close1 $quick] [list $t1 $slew] [list $close2 $quick] [list $t2 $slew]]]] \
        $load $stop]
    set what [format "%s to Q at slew %.4g ns, load %.4g pF" $enable [expr {$slew * 1e9}] [expr {$load * 1e12}]]
    settled $bench $wave [expr {$t1 - $half}] 0 $what
    settled $bench $wave [expr {$close2 - $q2}] 1 $what
    settled $bench $wave [expr {$t2 - $half}] 1 $what
    settled $bench $wave $stop 0 $what
    return [dict create \
        rise [edge $bench $wave $t1 rise $what] fall [edge $bench $wave $t2 fall $what] \
        energy_rise [internal $bench $wave [expr {$t1 - $half}] [expr {$close2 - $q2}] $load $leakage] \
        energy_fall [internal $bench $wave [expr {$t2 - $half}] $stop $load $leakage]]
}

# ---- CONSTRAINTS ----
# Half edges of the enable and D, and the time of the earlier of two events X apart.
proc char::latch::offsets {bench gslew dslew x} {
    set gh [expr {0.5 * [char::bench::ramp $bench $gslew]}]
    set dh [expr {0.5 * [char::bench::ramp $bench $dslew]}]
    return [list $gh $dh [expr {$::char::latch::watch + $dh + $gh + max(0.0, -$x)}]]
}

# The latch open, D holding the old value of edge DIR; D makes that edge at TD and the
# enable closes at TG. Returns {time q}.
proc char::latch::race {bench dir load gslew dslew td tg stop} {
    lassign [pins $bench] data enable active output
    set old [expr {$dir eq "rise" ? 0 : 1}]
    set wave [char::bench::run $bench [dict create \
        $data [list $old [list [list $td $dslew]]] \
        $enable [list $active [list [list $tg $gslew]]]] $load $stop]
    return [list [dict get $wave time] [char::bench::v $bench $wave $output]]
}

# One setup trial: D makes edge DIR at its slew; the enable closes X later (negative: before).
proc char::latch::setup_trial {bench dir load reference gslew dslew x} {
    set rules [dict get $::char::settings rules]
    lassign [offsets $bench $gslew $dslew $x] gh dh td
    set tg [expr {$td + $x}]
    set keep [expr {$tg + [dict get $rules keep_after_close_ns] * 1e-9}]
    set stop [expr {max($keep, $td + [settle $bench $dslew $load]) + 0.05e-9}]
    lassign [race $bench $dir $load $gslew $dslew $td $tg $stop] time q
    return [char::rules::switching $time $q -vdd [dict get $bench vdd] -dir $dir \
        -launch $td -reference $reference -keep $keep \
        -pushout [dict get $rules pushout] -band [dict get $rules band]]
}

# One hold trial: the enable closes, and D makes edge DIR X later (negative: before). Q must
# stand at the old value.
proc char::latch::hold_trial {bench dir load gslew dslew x} {
    set rules [dict get $::char::settings rules]
    lassign [offsets $bench $gslew $dslew $x] gh dh tg
    set td [expr {$tg + $x}]
    set stop [expr {max($tg, $td) + max($gh, $dh) + [dict get $rules keep_after_close_ns] * 1e-9}]
    lassign [race $bench $dir $load $gslew $dslew $td $tg $stop] time q
    return [char::rules::standing $time $q -vdd [dict get $bench vdd] \
        -level [expr {$dir eq "rise" ? 0 : 1}] -from 0 -until $stop -band [dict get $rules band]]
}

# One pulse trial: the latch holds the opposite of LEVEL, D takes LEVEL, and the enable
# opens for WIDTH (50% to 50%). Q must take LEVEL and keep it.
proc char::latch::pulse_trial {bench level slew width load reference} {
    variable quick
    set cell [dict get $bench cell]
    set rules [dict get $::char::settings rules]
    set q2 [expr {0.5 * [char::bench::ramp $bench $quick]}]
    set half [expr {0.5 * [char::bench::ramp $bench $slew]}]
    set close [expr {$::char::latch::watch + $q2}]
    set d [expr {$close + $::char::latch::gap}]
    set t1 [expr {$d + $::char::latch::gap + $half}]
    set t2 [expr {$t1 + $width}]
    set keep [expr {$t2 + [dict get $rules keep_after_close_ns] * 1e-9}]
    set stop [expr {$keep + $half + 0.05e-9}]
    set active [dict get $cell active]
    set wave [char::bench::run $bench [dict create \
        [dict get $cell data] [list [expr {1 - $level}] [list [list $d $quick]]] \
        [dict get $cell enable] [list $active [list [list $close $quick] [list $t1 $slew] [list $t2 $slew]]]] \
        $load $stop]
    set q [char::bench::v $bench $wave [dict get $cell output]]
    return [char::rules::switching [dict get $wave time] $q -vdd [dict get $bench vdd] \
        -dir [expr {$level ? "rise" : "fall"}] -launch $t1 -reference $reference -keep $keep \
        -pushout [dict get $rules pushout] -band [dict get $rules band]]
}

# The pass or fail of a trial, for the search.
proc char::latch::passes {command x} {
    return [dict get [{*}$command $x] pass]
}

# ---- INPUT PINS ----
# Data toggling with the latch closed: energy of each edge and the charge of the input.
proc char::latch::data_quiet {bench slew leakage} {
    variable watch
    variable quick
    variable gap
    lassign [pins $bench] data enable active
    set vdd [dict get $bench vdd]
    set q2 [expr {0.5 * [char::bench::ramp $bench $quick]}]
    set half [expr {0.5 * [char::bench::ramp $bench $slew]}]
    set close [expr {$watch + $q2}]
    set t1 [expr {$close + $q2 + $gap + $half}]
    set t2 [expr {$t1 + 2 * $half + 0.5e-9}]
    set stop [expr {$t2 + $half + 0.5e-9}]
    set wave [char::bench::run $bench [dict create \
        $data [list 0 [list [list $t1 $slew] [list $t2 $slew]]] \
        $enable [list $active [list [list $close $quick]]]] 0 $stop]
    set what [format "%s with the latch closed at slew %.4g ns" $data [expr {$slew * 1e9}]]
    settled $bench $wave $stop 0 $what
    set r0 [expr {$t1 - $half}]
    set f0 [expr {$t2 - $half}]
    return [dict create \
        energy_rise [internal $bench $wave $r0 $f0 0 $leakage] \
        energy_fall [internal $bench $wave $f0 $stop 0 $leakage] \
        cap_rise [expr {[char::bench::input_charge $bench $wave $data $r0 $f0] / $vdd}] \
        cap_fall [expr {-[char::bench::input_charge $bench $wave $data $f0 $stop] / $vdd}]]
}

# The enable toggling with D equal to Q, so that Q stands.
proc char::latch::enable_quiet {bench slew leakage} {
    variable watch
    lassign [pins $bench] data enable active
    set vdd [dict get $bench vdd]
    set half [expr {0.5 * [char::bench::ramp $bench $slew]}]
    set t1 [expr {$watch + $half}]
    set t2 [expr {$t1 + 2 * $half + 0.5e-9}]
    set stop [expr {$t2 + $half + 0.5e-9}]
    set wave [char::bench::run $bench [dict create \
        $data [list 0 {}] \
        $enable [list $active [list [list $t1 $slew] [list $t2 $slew]]]] 0 $stop]
    settled $bench $wave $stop 0 [format "%s toggling at slew %.4g ns" $enable [expr {$slew * 1e9}]]
    set a0 [expr {$t1 - $half}]
    set b0 [expr {$t2 - $half}]
    # the first edge closes the latch, the second opens it
    set first [expr {$active ? "fall" : "rise"}]
    set second [expr {$active ? "rise" : "fall"}]
    set charge1 [char::bench::input_charge $bench $wave $enable $a0 $b0]
    set charge2 [char::bench::input_charge $bench $wave $enable $b0 $stop]
    return [dict create \
        energy_$first [internal $bench $wave $a0 $b0 0 $leakage] \
        energy_$second [internal $bench $wave $b0 $stop 0 $leakage] \
        cap_$first [expr {abs($charge1) / $vdd}] cap_$second [expr {abs($charge2) / $vdd}]]
}

# ---- LEAKAGE ----
# Each state of D, the enable and Q, held long enough for the currents to die away; the
# mean supply power over the last third of each hold.
proc char::latch::leakage {bench} {
    variable quick
    lassign [pins $bench] data enable active
    set inactive [expr {1 - $active}]
    # A clocked inverter's stack node left floating by a state settles over tens of
    # microseconds at gmin 1e-15, and draws nanowatts until it has: 12 ns read 100 to 400
    # times the settled leakage of ug_latp_1, 10 us up to 1.6 times, 200 us within 1%.
    set hold 200e-6
    # states in order: D enable Q, the enable given as open (1) or closed (0)
    set states {{1 1 1} {0 1 0} {0 0 0} {1 0 0} {1 1 1} {1 0 1} {0 0 1}}
    set dedges {}
    set gedges {}
    set d 1
    set g 1
    set t 0.0
    set windows {}
    foreach state $states {
        lassign $state dn gn qn
        if {$gn != $g} {
            set t [expr {$t + 0.1e-9}]
            lappend gedges [list $t $quick]
            set g $gn
        }
        if {$dn != $d} {
            set t [expr {$t + 0.1e-9}]
            lappend dedges [list $t $quick]
            set d $dn
        }
        set t [expr {$t + $hold}]
        lappend windows [list $state [expr {$t - $hold / 3.0}] $t]
    }
    # ngspice's default gmin (1e-12 S on every junction) would draw several times the leakage.
    set session [dict get $bench session]
    char::session::run $session {{option abstol=1e-15 gmin=1e-15}}
    set failed [catch {char::bench::run $bench [dict create \
        $data [list 1 $dedges] \
        $enable [list [expr {$active ? 1 : 0}] $gedges]] 0 [expr {$t + 0.01e-9}]} wave]
    char::session::run $session {{option abstol=1e-12 gmin=1e-12}}
    if {$failed} {
        return -code error $wave
    }
    set vdd [dict get $bench vdd]
    set found {}
    foreach window $windows {
        lassign $window state t0 t1
        lassign $state dn gn qn
        settled $bench $wave $t1 $qn "leakage state $state"
        set power [expr {[char::bench::supply_energy $bench $wave $t0 $t1] / ($t1 - $t0)}]
        set level [expr {$gn ? $active : $inactive}]
        set when [format "%s%s&%s%s&%sQ" [expr {$dn ? "" : "!"}] $data \
            [expr {$level ? "" : "!"}] $enable [expr {$qn ? "" : "!"}]]
        if {![dict exists $found $when]} {
            dict set found $when $power
        }
    }
    return $found
}
