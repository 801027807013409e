package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches timing.tcl]
set cases [file join $here cases timing]
set scratch [file join $root build tests timing]
file delete -force $scratch
file mkdir $scratch

set kit sky130_fd_sc_hd__dlxtp_1
set header [file join $scratch header.spice]
set f [open $header w]
puts $f "* tt_025C_1v80\n.lib \"[file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]\" tt"
puts $f ".temp 25\n.param vdd=1.8"
close $f

proc case {name} {
    return [file join $::cases $name]
}

# with_env {NAME VALUE ...} SCRIPT: run SCRIPT with those SIGNOFF_ settings, then restore.
proc with_env {settings script} {
    set saved [array get ::env SIGNOFF_*]
    array unset ::env SIGNOFF_*
    array set ::env $settings
    try {
        uplevel 1 $script
    } finally {
        array unset ::env SIGNOFF_*
        array set ::env $saved
    }
}

proc good_env {} {
    return [list SIGNOFF_CORNER tt_025C_1v80 SIGNOFF_DIR $::scratch SIGNOFF_HEADER $::header \
        SIGNOFF_NETLIST [case cells.spice] SIGNOFF_VDD 1.8]
}

# The name = number lines of a committed run of the bench.
proc run_figures {name} {
    set f [open [case $name]]
    set text [read $f]
    close $f
    set figures {}
    foreach {line key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict set figures $key $value
    }
    return $figures
}

# A side's measurements (seconds, joules), with KEY VALUE pairs replaced.
proc measured {args} {
    set found [dict create setup_rise 120e-12 setup_fall 165e-12 hold_rise -78e-12 \
        hold_fall -115e-12 pulse_one 100e-12 pulse_zero 147e-12 delay_rise 160e-12 \
        delay_fall 245e-12 energy 40e-15]
    foreach {key value} $args {
        dict set found $key $value
    }
    return $found
}

proc figure {ours kit name} {
    set lines [split [timing::figures [timing::summary $ours] [timing::summary $kit]] \n]
    return [lsearch -inline -glob $lines "$name = *"]
}

proc ps {seconds} {
    return [format %.3f [expr {$seconds * 1e12}]]
}

# ---- WORSE OF TWO ----
test setup-worse-orders "the later-closing setup is kept, whichever data edge has it" -body {
    list [format %.3f [dict get [timing::summary [measured setup_rise 120e-12 setup_fall 165e-12]] setup_ps]] \
        [format %.3f [dict get [timing::summary [measured setup_rise 165e-12 setup_fall 120e-12]] setup_ps]]
} -result {165.000 165.000}

test hold-worse-orders "the later hold is kept, the one nearer zero among negatives" -body {
    list [format %.3f [dict get [timing::summary [measured hold_rise -78e-12 hold_fall -115e-12]] hold_ps]] \
        [format %.3f [dict get [timing::summary [measured hold_rise -115e-12 hold_fall -78e-12]] hold_ps]]
} -result {-78.000 -78.000}

test pulse-worse-orders "the longer pulse width of the two levels is kept" -body {
    list [format %.3f [dict get [timing::summary [measured pulse_one 100e-12 pulse_zero 147e-12]] pulse_ps]] \
        [format %.3f [dict get [timing::summary [measured pulse_one 147e-12 pulse_zero 100e-12]] pulse_ps]]
} -result {147.000 147.000}

test delay-mean "the delay is the mean of rise and fall" -body {
    format %.3f [dict get [timing::summary [measured delay_rise 160e-12 delay_fall 245e-12]] delay_ps]
} -result 202.500

test summary-missing "a measurement that is missing fails" -body {
    timing::summary [dict remove [measured] hold_fall]
} -returnCodes error -result "no hold_fall among the measurements"

test summary-garbled "a measurement that is no number fails" -body {
    timing::summary [measured energy nan]
} -returnCodes error -result "no energy among the measurements"

test summary-negative-energy "an energy that is not above 0 fails" -body {
    timing::summary [measured energy -1e-15]
} -returnCodes error -result "energy -1e-15 is not above 0"

# ---- SPECIFICATION FIGURES ----
# The bench prints what it measured; the limits are signoff's to apply.
test setup-ratio-over "a setup ratio just over 1.25 is printed as it is" -body {
    figure [measured setup_rise 250.02e-12 setup_fall 100e-12] [measured setup_rise 200e-12 setup_fall 100e-12] setup_ratio
} -result "setup_ratio = 1.2501"

test setup-ratio-under "a setup ratio just under 1.25 is printed as it is" -body {
    figure [measured setup_rise 100e-12 setup_fall 249.98e-12] [measured setup_rise 100e-12 setup_fall 200e-12] setup_ratio
} -result "setup_ratio = 1.2499"

test hold-excess-over "a hold 25.1 ps later than the kit cell's" -body {
    figure [measured hold_rise -164.9e-12 hold_fall -300e-12] [measured hold_rise -190e-12 hold_fall -300e-12] hold_excess_ps
} -result "hold_excess_ps = 25.1"

test hold-excess-under "a hold 24.9 ps later than the kit cell's" -body {
    figure [measured hold_rise -300e-12 hold_fall -165.1e-12] [measured hold_rise -300e-12 hold_fall -190e-12] hold_excess_ps
} -result "hold_excess_ps = 24.9"

test hold-excess-low "a hold 500.1 ps earlier than the kit cell's" -body {
    figure [measured hold_rise -690.1e-12 hold_fall -700e-12] [measured hold_rise -190e-12 hold_fall -700e-12] hold_excess_ps
} -result "hold_excess_ps = -500.1"

test delay-ratio-over "a delay ratio just over 1.25" -body {
    figure [measured delay_rise 350.03e-12 delay_fall 400.03e-12] [measured delay_rise 280e-12 delay_fall 320e-12] delay_ratio
} -result "delay_ratio = 1.2501"

test energy-ratio-over "an energy ratio just over 1" -body {
    figure [measured energy 60.006e-15] [measured energy 60e-15] energy_ratio
} -result "energy_ratio = 1.0001"

test ratio-kit-zero "a kit setup of 0 forms no ratio" -body {
    figure [measured] [measured setup_rise -10e-12 setup_fall 0] setup_ratio
} -returnCodes error -result "the kit cell's setup_ps 0.0 is not above 0, so no ratio can be formed"

test figure-lines "every line is name = number, both sides then the four figures" -body {
    set lines [split [timing::figures [timing::summary [measured]] [timing::summary [measured]]] \n]
    set names {}
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![ugard::is_number $value]} {
            error "not a figure: $line"
        }
        lappend names $name
    }
    list [llength $names] [lrange $names 0 2] [lrange $names end-3 end]
} -result {30 {ug_setup_rise_ps ug_setup_fall_ps ug_setup_ps} {setup_ratio hold_excess_ps delay_ratio energy_ratio}}

# ---- INPUTS ----
test inputs-ok "both cells' ports and the corner's Liberty file" -body {
    with_env [good_env] {
        set in [timing::inputs [list ug_latp_1 $kit]]
        list [dict get $in ports ug] [dict get $in ports kit] [file tail [dict get $in liberty]] [dict get $in vdd]
    }
} -result {{D GATE VGND VPWR Q} {D GATE VGND VNB VPB VPWR Q} ugard__tt_025C_1v80.lib 1.8}

test inputs-no-netlist "no SIGNOFF_NETLIST fails" -body {
    with_env [dict remove [good_env] SIGNOFF_NETLIST] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -result "SIGNOFF_NETLIST is not set"

test inputs-missing-netlist "a netlist that is not there fails" -body {
    with_env [dict replace [good_env] SIGNOFF_NETLIST [case no-such.spice]] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -match glob -result "cannot read SIGNOFF_NETLIST *no-such.spice"

test inputs-missing-header "a header that is not there fails" -body {
    with_env [dict replace [good_env] SIGNOFF_HEADER [case no-such-header.spice]] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -match glob -result "cannot read SIGNOFF_HEADER *no-such-header.spice"

test inputs-no-kit-cell "a netlist without the kit cell fails" -body {
    with_env [dict replace [good_env] SIGNOFF_NETLIST [case no-kit.spice]] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -match glob -result "*no-kit.spice holds subcircuit sky130_fd_sc_hd__dlxtp_1 0 times, not once"

test inputs-no-liberty "a corner without our Liberty file fails" -body {
    with_env [dict replace [good_env] SIGNOFF_CORNER xx_000C_0v00] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -match glob -result "cannot read Liberty file */lib/ugard__xx_000C_0v00.lib"

test inputs-garbled-vdd "a supply that is no number fails" -body {
    with_env [dict replace [good_env] SIGNOFF_VDD 1v8] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -result "SIGNOFF_VDD '1v8' is not a positive number"

test inputs-no-dir "no SIGNOFF_DIR fails" -body {
    with_env [dict remove [good_env] SIGNOFF_DIR] { timing::inputs [list ug_latp_1 $kit] }
} -returnCodes error -result "SIGNOFF_DIR is not set"

test inputs-one-cell "one cell name alone fails" -body {
    with_env [good_env] { timing::inputs ug_latp_1 }
} -returnCodes error -result "usage: tclsh benches/timing.tcl CELL KIT_CELL"

test inputs-unknown-cell "a cell the characteriser does not describe fails" -body {
    with_env [good_env] { timing::inputs [list ug_nosuch_1 $kit] }
} -returnCodes error -match glob -result "char::cells: no description of cell ug_nosuch_1*"

# ---- SEEDS ----
test seeds-good "each constraint at the 0.01 ns point of its own table" -body {
    set seeds [timing::seeds [case seeds.lib] ug_latp_1 [char::cells::get ug_latp_1]]
    lmap key {setup_rise setup_fall hold_rise hold_fall pulse} {format %.2f [expr {[dict get $seeds $key] * 1e12}]}
} -result {120.18 164.94 -76.56 -115.30 147.04}

test seeds-garbled "a garbled seed fails" -body {
    timing::seeds [case garbled-seed.lib] ug_latp_1 [char::cells::get ug_latp_1]
} -returnCodes error -match glob -result "*garbled-seed.lib: values row 1 is not a list of numbers*"

test seeds-off-grid "a table without the 0.01 ns point fails" -body {
    timing::seeds [case off-grid.lib] ug_latp_1 [char::cells::get ug_latp_1]
} -returnCodes error -match glob -result "*off-grid.lib: ug_latp_1 hold of D rise: 0.01 ns is not a point of its index_1 (0.02 0.5 1.5)"

test seeds-no-pulse "a cell without a pulse width fails" -body {
    timing::seeds [case no-pulse.lib] ug_latp_1 [char::cells::get ug_latp_1]
} -returnCodes error -match glob -result "*has 0 min_pulse_width timing groups related to GATE, not one"

# ---- DECK ----
test deck-cells "each cell on its own supply branch, sources and load; the kit's wells tied" -body {
    with_env [good_env] {
        set deck [timing::deck [timing::inputs [list ug_latp_1 $kit]]]
    }
    list [lsearch -inline -glob [split $deck \n] xug*] [lsearch -inline -glob [split $deck \n] xkit*] \
        [lsearch -all -inline -glob [split $deck \n] {v*_vpwr *}] \
        [lsearch -inline -glob [split $deck \n] vkit_gate*]
} -result {{xug ug_d ug_gate 0 ug_vpwr ug_q ug_latp_1} {xkit kit_d kit_gate 0 0 kit_vpwr kit_vpwr kit_q sky130_fd_sc_hd__dlxtp_1} {{vug_vpwr vpwr_ ug_vpwr 0} {vkit_vpwr vpwr_ kit_vpwr 0}} {vkit_gate kit_gate 0 pwl(0 1.8 1 1.8)}}

test deck-no-vdd-net "no net of the deck is called vdd, the header's parameter" -body {
    with_env [good_env] {
        set deck [timing::deck [timing::inputs [list ug_latp_1 $kit]]]
    }
    regexp -nocase -line {^[xvc]\S*( \S+)* vdd( |$)} $deck
} -result 0

test deck-extra-port "a kit cell port that is neither supply nor pin fails" -body {
    with_env [dict replace [good_env] SIGNOFF_NETLIST [case extra-port.spice]] {
        timing::deck [timing::inputs [list ug_latp_1 $kit]]
    }
} -returnCodes error -result "sky130_fd_sc_hd__dlxtp_1: port KAPWR is neither a supply nor a pin of D, GATE, Q"

# ---- SEARCHES ----
test range-seeded "our cell's range is its Liberty value plus and minus 30%, in 5 steps" -body {
    lassign [timing::range {-0.3e-9 1.5e-9} 120e-12] fail pass steps
    list [ps $fail] [ps $pass] $steps
} -result {84.000 156.000 5}

test range-floor "a small Liberty value is searched at least 20 ps either way" -body {
    lassign [timing::range {-1.5e-9 0.8e-9} -10e-12] fail pass steps
    list [ps $fail] [ps $pass] $steps
} -result {-30.000 10.000 5}

test range-kit "the kit cell's range is the full bracket, in 10 steps" -body {
    timing::range {-0.3e-9 1.5e-9} ""
} -result {-0.3e-9 1.5e-9 10}

test bisect-seeded-found "a seeded search lands within a step of the edge" -body {
    set found [timing::bisect {name ug_latp_1} {apply {x {expr {$x >= 100e-12}}}} 84e-12 156e-12 5 120e-12 "setup of D rise"]
    list [expr {[dict get $found value] >= 100e-12 && [dict get $found value] < 100e-12 + 72e-12 / 32}] \
        [dict get $found trials]
} -result {1 7}

test bisect-seeded-off "a Liberty value more than 30% off fails the bench" -body {
    timing::bisect {name ug_latp_1} {apply {x {return 1}}} 84e-12 156e-12 5 120e-12 "setup of D rise"
} -returnCodes error -result "ug_latp_1 setup of D rise from its Liberty value 120.0 ps +/- 30% does not bracket: the cell passes at both ends, 84e-12 and 156e-12, so the Liberty value is more than 30% off"

test bisect-kit-off "an unbracketed full search of the kit cell fails" -body {
    timing::bisect {name kit} {apply {x {return 0}}} -0.3e-9 1.5e-9 10 "" "hold of D fall"
} -returnCodes error -result "kit hold of D fall does not bracket: the cell fails at both ends, -0.3e-9 and 1.5e-9"

# char::pulse_point stands in for the trial: level 1 stores from ONE up, level 0 from ZERO up.
proc with_pulse_edges {one zero script} {
    rename char::pulse_point real_pulse_point
    proc char::pulse_point {bench level slew load reference width} [format {
        return [expr {$width >= ($level ? %s : %s)}]
    } $one $zero]
    try {
        uplevel 1 $script
    } finally {
        rename char::pulse_point {}
        rename real_pulse_point char::pulse_point
    }
}

proc pulse_bench {} {
    return [dict create name ug_latp_1 ramp_per_slew [expr {1 / 0.6}]]
}

test pulses-worse-within "the worse level within the seeded range, the other below it" -body {
    with_pulse_edges 100e-12 147e-12 {
        set found [timing::pulses [pulse_bench] 0.01e-9 0.5e-15 {rise {1e-10} fall {1e-10}} 147e-12]
    }
    set one [dict get $found pulse_one]
    set zero [dict get $found pulse_zero]
    list [expr {$one >= 100e-12 && $one < 100e-12 + 86.3e-12 / 32}] \
        [expr {$zero >= 147e-12 && $zero < 147e-12 + 88.2e-12 / 32}]
} -result {1 1}

test pulses-both-below "both levels below the seeded range fail the bench" -body {
    with_pulse_edges 90e-12 95e-12 {
        timing::pulses [pulse_bench] 0.01e-9 0.5e-15 {rise {1e-10} fall {1e-10}} 147e-12
    }
} -returnCodes error -result "ug_latp_1 stores both levels below the range around its Liberty pulse width 147.0 ps, so the Liberty value is more than 30% off"

test pulses-above "a level above the seeded range fails the bench" -body {
    with_pulse_edges 100e-12 200e-12 {
        timing::pulses [pulse_bench] 0.01e-9 0.5e-15 {rise {1e-10} fall {1e-10}} 147e-12
    }
} -returnCodes error -match glob -result "ug_latp_1 pulse width storing 0 from its Liberty value 147.0 ps +/- 30% does not bracket: the cell fails at both ends, *, so the Liberty value is more than 30% off"

test pulses-triangle "a level that the edges' own triangle stores takes the triangle" -body {
    with_pulse_edges 10e-12 120e-12 {
        set found [timing::pulses [pulse_bench] 0.01e-9 0.5e-15 {rise {1e-10} fall {1e-10}} ""]
    }
    ps [dict get $found pulse_one]
} -result 16.667

# ---- END TO END ----
# Delay and energy of both cells in one session, against the committed run at tt.
test session-delay-energy "delay and energy of both cells as in the committed run, within 1%" -body {
    set run [run_figures tt_025C_1v80.out]
    with_env [good_env] {
        set in [timing::inputs [list ug_latp_1 $kit]]
    }
    set session [char::session::open [file join $scratch ngspice] [timing::deck $in]]
    set out {}
    try {
        foreach side {ug kit} name [list ug_latp_1 $kit] {
            set bench [timing::side_bench $session $side [dict get $in roles] 1.8]
            dict set bench name $name
            set delay [char::latch::opening $bench $timing::arc_slew $timing::arc_load 0.0]
            foreach dir {rise fall} {
                lappend out [format %.2f [expr {[lindex [dict get $delay $dir] 0] * 1e12 \
                    / [dict get $run ${side}_delay_${dir}_ps]}]]
            }
            lappend out [format %.2f [expr {[timing::energy $bench] * 1e15 / [dict get $run ${side}_energy_fj]}]]
            timing::rest $bench
        }
    } finally {
        char::session::close $session
    }
    set out
} -result {1.00 1.00 1.00 1.00 1.00 1.00}

# ---- HAND CHECK: THE KIT CELL AGAINST ITS LIBERTY ----
proc kit_table {pin related type kind} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set cell [char::libread::cell [char::libread::read $path $::kit] $::kit]
    set timing [char::libread::timing [char::libread::pin $cell $pin] $related $type]
    return [char::libread::table $timing $kind]
}

# Each of the bench's four constraints of dlxtp_1 lies within 15 ps of the kit's own tt table
# at 0.01/0.01 ns, and no other of the four does: a swapped edge, a swapped setup and hold or
# a turned sign would land outside, and so would a factor of 2.
test kit-constraints-liberty "dlxtp_1 setup and hold at tt match the kit's Liberty, each its own entry alone" -body {
    set run [run_figures tt_025C_1v80.out]
    foreach kind {setup hold} {
        foreach dir {rise fall} {
            set table [kit_table D GATE ${kind}_falling ${dir}_constraint]
            dict set liberty ${kind}_$dir [expr {1000 * [char::libread::nearest $table 0.01 0.01]}]
        }
    }
    set matches {}
    dict for {key value} $liberty {
        set near {}
        dict for {other expected} $liberty {
            if {abs([dict get $run kit_${key}_ps] - $expected) <= 15} {
                lappend near $other
            }
        }
        lappend matches $key $near
        foreach wrong [list [expr {2 * [dict get $run kit_${key}_ps]}] [expr {-[dict get $run kit_${key}_ps]}]] {
            if {abs($wrong - [dict get $liberty $key]) <= 15} {
                error "$key: twice or the negative of the bench's value would pass"
            }
        }
    }
    set matches
} -result {setup_rise setup_rise setup_fall setup_fall hold_rise hold_rise hold_fall hold_fall}

test kit-pulse-delay-liberty "dlxtp_1 pulse width within 15 ps and mean GATE-to-Q delay within 10% of the kit's Liberty" -body {
    set run [run_figures tt_025C_1v80.out]
    set pulse [expr {1000 * [char::libread::nearest [kit_table GATE GATE min_pulse_width rise_constraint] 0.01]}]
    set rise [expr {1000 * [char::libread::nearest [kit_table Q GATE rising_edge cell_rise] 0.0531329 0.00342157]}]
    set fall [expr {1000 * [char::libread::nearest [kit_table Q GATE rising_edge cell_fall] 0.0531329 0.00342157]}]
    set ratio [expr {[dict get $run kit_delay_ps] / (0.5 * ($rise + $fall))}]
    list [expr {abs([dict get $run kit_pulse_ps] - $pulse) <= 15}] \
        [expr {abs([dict get $run kit_pulse_zero_ps] - $pulse) <= 15}] \
        [expr {$ratio >= 0.9 && $ratio <= 1.1}]
} -result {1 0 1}

# ---- HAND CHECK: ENERGY AGAINST C V^2 ----
# Per unit of the kit's 1.8 V devices at tt, in fF/um2 and fF/um: the gate oxide (toxe
# 4.148 nm and 4.23 nm), the overlap cgso on each side, and the zero-bias junction: cjs on
# the area, cjsws on the perimeter and cjswgs along the gate edge.
set devices {
    sky130_fd_pr__nfet_01v8 {cox 8.32 overlap 0.245 area 1.35 perimeter 0.0367 gate_edge 0.238}
    sky130_fd_pr__special_nfet_01v8 {cox 8.32 overlap 0.245 area 1.35 perimeter 0.0367 gate_edge 0.238}
    sky130_fd_pr__pfet_01v8_hvt {cox 8.16 overlap 0.0593 area 0.743 perimeter 0.0924 gate_edge 0.247}
}

# Full swings per clock cycle of each net that the supply charges, read from each netlist:
# the enable's inverters swing twice, the data's inverter and the storage loop once.
set toggles [dict create \
    ug_latp_1 {gn 2 dn 1 x 1 xb 1 y 1 Q 1} \
    sky130_fd_sc_hd__dlxtp_1 {a_27_47 2 a_193_47 2 a_299_47 1 a_560_47 1 a_713_21 1 Q 1
        a_465_47 1 a_465_369 1 a_644_413 1 a_659_47 1}]

# The capacitance (fF) on each net of CELL in NETLIST: wiring, gates and junctions. A wire
# piece NET__x counts to NET.
proc net_caps {netlist cell} {
    set f [open $netlist]
    set text [read $f]
    close $f
    set caps {}
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            continue
        }
        if {!$inside} continue
        if {[string match x* $first]} {
            lassign $words name drain gate source body model
            set p [dict create]
            foreach pair [lrange $words 6 end] {
                dict set p {*}[split $pair =]
            }
            set unit [dict get $::devices $model]
            dict with p {
                add caps $gate [expr {[dict get $unit cox] * $w * $l + 2 * [dict get $unit overlap] * $w}]
                foreach node [list $drain $source] a [list $ad $as] per [list $pd $ps] {
                    add caps $node [expr {[dict get $unit area] * $a \
                        + [dict get $unit perimeter] * max(0, $per - $w) + [dict get $unit gate_edge] * $w}]
                }
            }
        } elseif {[string match c* $first]} {
            lassign $words name a b farads
            add caps $a [expr {$farads * 1e15}]
            add caps $b [expr {$farads * 1e15}]
        }
    }
    return $caps
}

proc add {name node femtofarads} {
    upvar 1 $name caps
    set net [lindex [split [string map {__ \x01} $node] \x01] 0]
    dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0.0) + $femtofarads}]
}

# E per cycle = VDD^2 x sum over nets of C x (toggles / 2): the supply gives C VDD^2 to each
# rising swing. The load is on Q.
proc cv2_energy {cell load vdd} {
    set caps [net_caps [case cells.spice] $cell]
    set sum 0.0
    dict for {net swings} [dict get $::toggles $cell] {
        set c [dict get $caps $net]
        if {$net eq "Q"} {
            set c [expr {$c + $load}]
        }
        set sum [expr {$sum + $c * $swings / 2.0}]
    }
    return [expr {$sum * $vdd * $vdd}]
}

test energy-cv2 "each cell's energy per cycle is 0.6 to 1.5 times its C V^2 sum, and twice or half of it is not" -body {
    set run [run_figures tt_025C_1v80.out]
    set out {}
    foreach side {ug kit} cell [list ug_latp_1 $kit] {
        set ratio [expr {[dict get $run ${side}_energy_fj] / [cv2_energy $cell 3.42157 1.8]}]
        lappend out [expr {$ratio >= 0.6 && $ratio <= 1.5}] [expr {2 * $ratio > 1.5 && $ratio / 2 < 0.6}]
    }
    set out
} -result {1 1 1 1}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
