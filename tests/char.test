package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
namespace eval char {}
foreach part {settings wave rules search session} {
    source [file join $root char $part.tcl]
}
source [file join $root tcl ugard corners.tcl]
set cases [file join $here cases char]
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

# A piecewise-linear wave from {t v t v ...}, sampled every 1 ps.
proc wave {points} {
    set time {}
    set values {}
    set n [expr {[llength $points] / 2}]
    for {set k 0} {$k < $n - 1} {incr k} {
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] t0 v0 t1 v1
        set steps [expr {max(1, round(($t1 - $t0) / 1e-12))}]
        for {set j 0} {$j < $steps} {incr j} {
            lappend time [expr {$t0 + ($t1 - $t0) * $j / $steps}]
            lappend values [expr {$v0 + ($v1 - $v0) * $j / $steps}]
        }
    }
    lappend time [lindex $points end-1]
    lappend values [lindex $points end]
    return [list $time $values]
}

# ---- WAVE ----
test wave-cross "a rising crossing is interpolated" -body {
    lassign [wave {0 0 1e-9 0 2e-9 1.8}] t v
    format %.4g [expr {[char::wave::cross $t $v 0.9 rise] * 1e9}]
} -result 1.5
test wave-cross-none "no crossing gives an empty answer" -body {
    lassign [wave {0 0 1e-9 0.5}] t v
    char::wave::cross $t $v 0.9 rise
} -result {}
test wave-slew "20-80 slew of a 1 ns ramp is 0.6 ns" -body {
    lassign [wave {0 0 1e-9 0 2e-9 1.8 3e-9 1.8}] t v
    format %.4g [expr {[char::wave::slew $t $v 1.8 rise 0.2 0.8] * 1e9}]
} -result 0.6
test wave-range-orders "the range takes both extremes, in either order" -body {
    lassign [wave {0 0 1e-9 0.3 2e-9 -0.1 3e-9 0}] t v
    lassign [wave {0 0 1e-9 -0.1 2e-9 0.3 3e-9 0}] t2 v2
    list [char::wave::range $t $v 0 3e-9] [char::wave::range $t2 $v2 0 3e-9]
} -result {{-0.1 0.3} {-0.1 0.3}}
test wave-integral "the integral of a 1 V, 1 ns step" -body {
    lassign [wave {0 0 1e-12 1 1.001e-9 1 1.002e-9 0 2e-9 0}] t v
    format %.3g [expr {[char::wave::integral $t $v 0 2e-9] * 1e9}]
} -result 1

# ---- RULES: OUTPUT THAT MUST SWITCH ----
# Q rises through 0.9 V at 1 ns + DELAY after a launch at 1 ns; reference 100 ps.
proc rising {delay {after {}}} {
    set mid [expr {1e-9 + $delay}]
    return [wave [list 0 0 [expr {$mid - 20e-12}] 0 [expr {$mid + 20e-12}] 1.8 {*}$after]]
}
proc switching {wave {keep 3e-9}} {
    lassign $wave t v
    return [char::rules::switching $t $v -vdd 1.8 -dir rise -launch 1e-9 -reference 100e-12 -keep $keep]
}
test switch-pushout-in "a push-out just under 10% passes" -body {
    dict get [switching [rising 109.8e-12 {4e-9 1.8}]] pass
} -result 1
test switch-pushout-out "a push-out just over 10% fails" -body {
    dict get [switching [rising 110.2e-12 {4e-9 1.8}]] pass
} -result 0
test switch-falls-back "Q that reaches the new value and falls back before the keep time fails" -body {
    set w [rising 50e-12 {1.6e-9 1.8 1.7e-9 0 4e-9 0}]
    list [dict get [switching $w] pass] [dict get [switching $w] reason]
} -result {0 {Q leaves its new rail before the keep time}}
test switch-falls-after-keep "Q that falls back only after the keep time passes" -body {
    dict get [switching [rising 50e-12 {3.5e-9 1.8 3.6e-9 0 4e-9 0}]] pass
} -result 1
test switch-dip-in "a dip to 0.91 VDD after reaching the rail passes" -body {
    dict get [switching [rising 50e-12 {2e-9 1.8 2.1e-9 1.638 2.2e-9 1.8 4e-9 1.8}]] pass
} -result 1
test switch-dip-out "a dip to 0.89 VDD after reaching the rail fails" -body {
    dict get [switching [rising 50e-12 {2e-9 1.8 2.1e-9 1.602 2.2e-9 1.8 4e-9 1.8}]] pass
} -result 0
test switch-never "Q that never crosses 50% fails" -body {
    lassign [wave {0 0 4e-9 0.8}] t v
    dict get [char::rules::switching $t $v -vdd 1.8 -dir rise -launch 1e-9 -reference 1e-10 -keep 3e-9] pass
} -result 0
test switch-wrong-sense "a fall is not taken for a rise" -body {
    lassign [wave {0 1.8 1e-9 1.8 1.1e-9 0 4e-9 0}] t v
    dict get [char::rules::switching $t $v -vdd 1.8 -dir rise -launch 1e-9 -reference 1e-10 -keep 3e-9] pass
} -result 0
test switch-garbled-vdd "a vdd that is no number is an error" -body {
    lassign [rising 50e-12] t v
    char::rules::switching $t $v -vdd NaN -dir rise -launch 1e-9 -reference 1e-10 -keep 3e-9
} -returnCodes error -result "char::rules::switching: -vdd is 'NaN', not a number"
test switch-garbled-dir "a direction other than rise or fall is an error" -body {
    lassign [rising 50e-12] t v
    char::rules::switching $t $v -vdd 1.8 -dir up -launch 1e-9 -reference 1e-10 -keep 3e-9
} -returnCodes error -result "char::rules::switching: -dir is 'up', not rise or fall"
test switch-missing-reference "a missing reference delay is an error" -body {
    lassign [rising 50e-12] t v
    char::rules::switching $t $v -vdd 1.8 -dir rise -launch 1e-9 -keep 3e-9
} -returnCodes error -result "char::rules::switching: -reference is '', not a number"

# ---- RULES: OUTPUT THAT MUST STAND ----
proc standing {points level} {
    lassign [wave $points] t v
    return [dict get [char::rules::standing $t $v -vdd 1.8 -level $level -from 0 -until 4e-9] pass]
}
test stand-low-in "a low Q that rises to 0.179 V (under 10% of 1.8 V) passes" -body {
    standing {0 0 1e-9 0 1.1e-9 0.179 1.2e-9 0 4e-9 0} 0
} -result 1
test stand-low-out "a low Q that rises to 0.181 V fails" -body {
    standing {0 0 1e-9 0 1.1e-9 0.181 1.2e-9 0 4e-9 0} 0
} -result 0
test stand-high-in "a high Q that dips to 1.621 V passes" -body {
    standing {0 1.8 1e-9 1.8 1.1e-9 1.621 1.2e-9 1.8 4e-9 1.8} 1
} -result 1
test stand-high-out "a high Q that dips to 1.619 V fails" -body {
    standing {0 1.8 1e-9 1.8 1.1e-9 1.619 1.2e-9 1.8 4e-9 1.8} 1
} -result 0
test stand-worst-orders "the larger of two glitches decides, in either order" -body {
    list [standing {0 0 1e-9 0.1 1.5e-9 0 2e-9 0.2 2.5e-9 0 4e-9 0} 0] \
        [standing {0 0 1e-9 0.2 1.5e-9 0 2e-9 0.1 2.5e-9 0 4e-9 0} 0]
} -result {0 0}
test stand-garbled-level "a level other than 0 or 1 is an error" -body {
    lassign [wave {0 0 4e-9 0}] t v
    char::rules::standing $t $v -vdd 1.8 -level x -from 0 -until 4e-9
} -returnCodes error -result "char::rules::standing: -level is 'x', not 0 or 1"

# ---- SEARCH ----
proc above {edge x} { return [expr {$x >= $edge}] }
proc window {x} { return [expr {$x >= 0.2 && !($x > 0.55 && $x < 0.75)}] }
proc garbled {x} { return maybe }

test bisect-bracketed "a bracketed search lands on the passing side within its resolution" -body {
    set r [char::search::bisect {above 0.37} 0.0 1.0 10]
    list [expr {[dict get $r value] >= 0.37 && [dict get $r value] - 0.37 < 1.0 / 1024}] \
        [expr {[dict get $r fail] < 0.37}] [dict get $r trials]
} -result {1 1 12}
test bisect-descending "a search whose passing end is the lower one" -body {
    set r [char::search::bisect {apply {x {expr {$x <= -0.2}}}} 1.0 -1.0 12]
    expr {[dict get $r value] <= -0.2 && [dict get $r value] > -0.2 - 2.0 / 4096}
} -result 1
test bisect-both-pass "a search that passes at both ends is an error" -body {
    char::search::bisect {above -5} 0.0 1.0 10 -what "setup of D"
} -returnCodes error -result "setup of D does not bracket: the cell passes at both ends, 0.0 and 1.0"
test bisect-both-fail "a search that fails at both ends is an error" -body {
    char::search::bisect {above 5} 0.0 1.0 10
} -returnCodes error -result "search does not bracket: the cell fails at both ends, 0.0 and 1.0"
test bisect-reversed "a search whose ends are the wrong way round is an error" -body {
    char::search::bisect {above 0.5} 1.0 0.0 10
} -returnCodes error -result "search does not bracket: the cell fails at 0.0 and passes at 1.0, the wrong way round"
test bisect-non-monotonic "a failing window on the passing side is found by the probes" -body {
    char::search::bisect window 0.0 1.0 10 -probes 2
} -returnCodes error -match glob -result "search is not monotonic: the cell passes at 0.2* and fails at 0.73*"
test bisect-garbled-trial "a trial that answers neither 1 nor 0 is an error" -body {
    char::search::bisect garbled 0.0 1.0 4
} -returnCodes error -result "search: the trial at 1.0 returned 'maybe', not 1 or 0"
test bisect-garbled-end "an end that is no number is an error" -body {
    char::search::bisect {above 0.5} 0.0 nan 4
} -returnCodes error -result "search: the pass end 'nan' is not a number"
test bisect-no-steps "a step count of 0 is an error" -body {
    char::search::bisect {above 0.5} 0.0 1.0 0
} -returnCodes error -result "search: the step count '0' is not a whole number above 0"
test seeded-near "a seed near the answer searches the narrow range" -body {
    set r [char::search::seeded {above 0.37} 0.36 0.3 0.01 5 0.0 1.0 10]
    list [dict get $r seeded] [dict get $r trials] [expr {abs([dict get $r value] - 0.37) < 0.216 / 32}]
} -result {1 7 1}
test seeded-far "a seed far from the answer falls back to the full range, and counts every trial" -body {
    set r [char::search::seeded {above 0.9} 0.2 0.3 0.01 5 0.0 1.0 10]
    list [dict get $r seeded] [dict get $r trials] [expr {[dict get $r value] >= 0.9}]
} -result {0 14 1}

# ---- SESSION ----
test wrdata-good "wrdata's columns are read" -body {
    set r [char::session::read_wrdata [file join $cases wrdata-good.txt] {v(q) i(vvpwr)} 2e-9]
    list [llength [dict get $r time]] [expr {[lindex [dict get $r v(q)] end]}]
} -result {3 1.8}
test wrdata-nan "a nan in wrdata is an error" -body {
    char::session::read_wrdata [file join $cases wrdata-nan.txt] {v(q) i(vvpwr)} 2e-9
} -returnCodes error -match glob -result "*line 2 holds 'nan'"
test wrdata-short-row "a row with a missing column is an error" -body {
    char::session::read_wrdata [file join $cases wrdata-short.txt] {v(q) i(vvpwr)} 2e-9
} -returnCodes error -match glob -result "*line 2 has 2 columns, not 3"
test wrdata-cut "a transient that stopped short is an error" -body {
    char::session::read_wrdata [file join $cases wrdata-good.txt] {v(q) i(vvpwr)} 3e-9
} -returnCodes error -match glob -result "*stopped short of 3e-9 s"
test wrdata-missing "a missing wrdata file is an error" -body {
    char::session::read_wrdata [file join $cases no-such-file.txt] {v(q)} 2e-9
} -returnCodes error -match glob -result "*wrote no *no-such-file.txt"

test session-error "an ngspice error in a command fails the trial" -body {
    set deck "* resistor\nv1 a 0 1\nr1 a 0 1k\n.end\n"
    set s [char::session::open [file join $scratch session] $deck]
    set failed [catch {char::session::run $s {{no_such_command_here}}} message]
    char::session::close $s
    list $failed [string match "*no such command*" $message]
} -result {1 1}
test session-tran "a transient in a session returns its wave" -body {
    set deck "* rc\nv1 a 0 pwl(0 0 1 0)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    set s [char::session::open [file join $scratch tran] $deck]
    set w [char::session::tran $s {v1 {0 0 1e-10 0 2e-10 1}} {c1 1e-12} 5e-9 {v(b)}]
    char::session::close $s
    format %.3f [lindex [dict get $w v(b)] end]
} -result 0.992

cleanupTests
