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

# ---- GRID FIGURES ----
# A side's four tables (seconds), every point of a setup at 150 and 100 ps and of a hold at
# -300 ps, with KEY TABLE pairs (ps) replaced.
proc tables {args} {
    set found {}
    foreach key {setup_rise_table setup_fall_table hold_rise_table hold_fall_table} ps {150 100 -300 -300} {
        dict set found $key [lrepeat 3 [lrepeat 3 [expr {$ps * 1e-12}]]]
    }
    foreach {key table} $args {
        dict set found $key [lmap row $table {lmap value $row {expr {$value * 1e-12}}}]
    }
    return $found
}

proc grid_figure {ours kit name} {
    set lines [split [timing::table_figures [timing::table_summary $ours] [timing::table_summary $kit]] \n]
    return [lsearch -inline -glob $lines "$name = *"]
}

proc rounded {table} {
    return [lmap row $table {lmap value $row {format %.1f $value}}]
}

test table-worse-orders "at each point the worse edge is kept, whichever edge has it" -body {
    set rise {{120 300 -10} {50 60 70} {900 1 2}}
    set fall {{165 250 -5} {55 40 80} {800 3 1}}
    list [rounded [timing::worse_table $rise $fall]] [rounded [timing::worse_table $fall $rise]]
} -result {{{165.0 300.0 -5.0} {55.0 60.0 80.0} {900.0 3.0 2.0}} {{165.0 300.0 -5.0} {55.0 60.0 80.0} {900.0 3.0 2.0}}}

test table-hold-worse "the later hold of each point, the one nearer zero among negatives" -body {
    set found [tables hold_rise_table {{-78 -190 -256} {-175 -269 -329} {-201 -284 -348}} \
        hold_fall_table {{-115 -325 -604} {-61 -253 -521} {40 -135 -386}}]
    rounded [dict get [timing::table_summary $found] hold_table]
} -result {{-78.0 -190.0 -256.0} {-61.0 -253.0 -329.0} {40.0 -135.0 -348.0}}

test excess-greatest-points "the greatest excess, at whichever point it lies, and below zero too" -body {
    set twin {{100 200 300} {-100 -200 -300} {0 10 20}}
    list [timing::greatest_excess {{160 200 300} {-100 -190 -300} {0 10 20}} $twin] \
        [timing::greatest_excess {{110 200 300} {-100 -200 -300} {0 80 20}} $twin] \
        [timing::greatest_excess {{90 180 290} {-130 -205 -340} {-40 -20 15}} $twin]
} -result {60.0 70.0 -5.0}

# The bench prints what it measured; the limits are signoff's to apply.
test setup-table-excess-over "a worse setup 50.1 ps past the kit cell's at one point" -body {
    grid_figure [tables setup_rise_table {{150 150 150} {150 150 150} {150 250.1 150}}] \
        [tables setup_fall_table {{100 100 100} {100 100 100} {100 200 100}}] setup_table_excess_ps
} -result "setup_table_excess_ps = 50.1"

test setup-table-excess-under "a worse setup 49.9 ps past the kit cell's at one point" -body {
    grid_figure [tables setup_fall_table {{100 100 249.9} {100 100 100} {100 100 100}}] \
        [tables setup_rise_table {{150 150 200} {150 150 150} {150 150 150}}] setup_table_excess_ps
} -result "setup_table_excess_ps = 49.9"

test hold-table-excess-over "a worse hold 25.1 ps past the kit cell's at one point" -body {
    grid_figure [tables hold_fall_table {{-300 -300 -300} {-300 -164.9 -300} {-300 -300 -300}}] \
        [tables hold_rise_table {{-300 -300 -300} {-300 -190 -300} {-300 -300 -300}}] hold_table_excess_ps
} -result "hold_table_excess_ps = 25.1"

test hold-table-excess-under "a worse hold 24.9 ps past the kit cell's at one point" -body {
    grid_figure [tables hold_rise_table {{-300 -300 -300} {-165.1 -300 -300} {-300 -300 -300}}] \
        [tables hold_fall_table {{-300 -300 -300} {-190 -300 -300} {-300 -300 -300}}] hold_table_excess_ps
} -result "hold_table_excess_ps = 24.9"

test table-figure-lines "every line is name = number, both sides' tables then the two excesses" -body {
    set lines [split [timing::table_figures [timing::table_summary [tables]] [timing::table_summary [tables]]] \n]
    set names {}
    foreach line $lines {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![ugard::is_number $value]} {
            error "not a figure: $line"
        }
        lappend names $name
    }
    list [llength $names] [lrange $names 0 1] [lrange $names 8 9] [lrange $names 53 54] [lrange $names end-2 end]
} -result {110 {ug_setup_rise_table_0_0_ps ug_setup_rise_table_0_1_ps} {ug_setup_rise_table_2_2_ps ug_setup_fall_table_0_0_ps} {ug_hold_table_2_2_ps kit_setup_rise_table_0_0_ps} {kit_hold_table_2_2_ps setup_table_excess_ps hold_table_excess_ps}}

test table-missing "a table that is missing fails" -body {
    timing::table_summary [dict remove [tables] hold_fall_table]
} -returnCodes error -result "no hold_fall_table among the measurements"

test table-missing-row "a table short of a row of points fails" -body {
    timing::table_summary [tables setup_rise_table {{150 150 150} {150 150 150}}]
} -returnCodes error -result "setup_rise_table has 2 rows, not 3"

test table-missing-point "a row short of a point fails" -body {
    timing::table_summary [tables setup_fall_table {{100 100 100} {100 100} {100 100 100}}]
} -returnCodes error -result "setup_fall_table row 1 has 2 values, not 3"

test table-long-row "a row of four values fails" -body {
    timing::table_summary [tables hold_rise_table {{-300 -300 -300 -300} {-300 -300 -300} {-300 -300 -300}}]
} -returnCodes error -result "hold_rise_table row 0 has 4 values, not 3"

test table-garbled "a value that is no number fails" -body {
    timing::table_summary [dict replace [tables] hold_fall_table {{-3e-10 -3e-10 -3e-10} {-3e-10 -3e-10 -3e-10} {-3e-10 -3.0e-10ps -3e-10}}]
} -returnCodes error -result "hold_fall_table at 2 1: '-3.0e-10ps' is not a number"

test table-nan "a value of nan fails" -body {
    timing::worse_table {{1 2 3} {4 5 6} {7 8 9}} {{1 2 3} {4 nan 6} {7 8 9}}
} -returnCodes error -result "the fall table at 1 1: 'nan' is not a number"

test excess-kit-short "a kit table short of a row fails the excess" -body {
    timing::greatest_excess {{1 2 3} {4 5 6} {7 8 9}} {{1 2 3} {4 5 6}}
} -returnCodes error -result "the kit cell's table has 2 rows, not 3"

test excess-ours-garbled "a value of ours that is no number fails the excess" -body {
    timing::greatest_excess {{1 2 3} {4 5 6} {7 8 {}}} {{1 2 3} {4 5 6} {7 8 9}}
} -returnCodes error -result "our table at 2 2: '' is not a number"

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
    set points [lmap key {setup_rise setup_fall hold_rise hold_fall} {lindex [dict get $seeds $key] 0 0}]
    lmap value [list {*}$points [dict get $seeds pulse]] {format %.2f [expr {$value * 1e12}]}
} -result {120.18 164.94 -76.56 -115.30 147.04}

test seeds-tables "each setup and hold table whole, a row per GATE slew" -body {
    set seeds [timing::seeds [case seeds.lib] ug_latp_1 [char::cells::get ug_latp_1]]
    list [lmap row [dict get $seeds setup_rise] {lmap value $row {ps $value}}] \
        [lmap row [dict get $seeds hold_fall] {lmap value $row {ps $value}}]
} -result {{{120.182 245.459 347.070} {395.557 425.223 449.142} {1055.273 896.982 812.890}} {{-115.299 -325.391 -604.004} {-60.840 -253.158 -520.540} {40.413 -135.449 -385.644}}}

test seeds-point-missing "a table without the 1.5 ns point of D's slew fails" -body {
    timing::seeds [case no-point.lib] ug_latp_1 [char::cells::get ug_latp_1]
} -returnCodes error -match glob -result "*no-point.lib: ug_latp_1 setup of D fall: 1.5 ns is not a point of its index_2 (0.01 0.5 1.2)"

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

# ---- GRID SEARCHES ----
# A trial that passes from an edge of 50 ps plus a fifth of the two slews, and those edges
# over the grid (seconds).
set edge_trial {apply {{gslew dslew x} {dict create pass [expr {$x >= 50e-12 + 0.2 * ($gslew + $dslew)}]}}}

proc edges {} {
    set slews [timing::grid_slews]
    return [lmap g $slews {lmap d $slews {expr {50e-12 + 0.2 * ($g + $d)}}}]
}

# 1 where each point of TABLE passes and lies within LIMIT of its edge, else 0.
proc near_edges {table limit} {
    return [lmap row $table edge_row [edges] {
        lmap value $row edge $edge_row {expr {$value >= $edge && $value - $edge <= [$limit $edge]}}
    }]
}

# one step of a search from the edge plus and minus 30%, at least 20 ps
proc seeded_step {edge} {
    return [expr {2 * max(0.3 * abs($edge), 20e-12) / 32}]
}

proc kit_step {edge} {
    return 15e-12
}

test grid-slews "the grid of the Liberty tables, from the bench's own point" -body {
    lmap slew [timing::grid_slews] {ps $slew}
} -result {10.000 500.000 1500.000}

test grid-slews-off "a grid that does not start at the bench's point fails" -body {
    set timing::constraint_slew 0.02e-9
    try {
        timing::grid_slews
    } finally {
        set timing::constraint_slew 0.01e-9
    }
} -returnCodes error -result "the constraint grid starts at 0.01 ns, not at the bench's 0.02 ns"

test table-ours "each of our points from its own Liberty value, within a step of its edge" -body {
    set timing::notes {}
    set found [timing::table {name ug_latp_1} "setup of D rise" char::setup_range $edge_trial [edges]]
    list [near_edges $found seeded_step] [llength [lsearch -all -glob $timing::notes "ug_latp_1 setup of D rise at *"]]
} -result {{{1 1 1} {1 1 1} {1 1 1}} 9}

test table-kit "each of the kit cell's points from its neighbour, noted with its trials" -body {
    set timing::notes {}
    set found [timing::table {name kit} "setup of D rise" char::setup_range $edge_trial ""]
    list [near_edges $found kit_step] [llength [lsearch -all -glob $timing::notes "kit setup of D rise at *"]] \
        [lindex $timing::notes 0]
} -result {{{1 1 1} {1 1 1} {1 1 1}} 9 {kit setup of D rise at enable slew 0.01 ns, D slew 0.01 ns = 55.73 ps:}}

test table-ours-off "a Liberty value more than 30% off at one point fails the bench there" -body {
    set seeds [edges]
    lset seeds 1 2 [expr {2 * [lindex $seeds 1 2]}]
    timing::table {name ug_latp_1} "setup of D rise" char::setup_range $edge_trial $seeds
} -returnCodes error -match glob -result "ug_latp_1 setup of D rise at enable slew 0.5 ns, D slew 1.5 ns from its Liberty value 900.0 ps +/- 30% does not bracket: the cell passes at both ends, *, so the Liberty value is more than 30% off"

test table-ours-short "a seed table short of a row fails" -body {
    timing::table {name ug_latp_1} "hold of D fall" char::hold_range $edge_trial [lrange [edges] 0 1]
} -returnCodes error -result "ug_latp_1 hold of D fall seeds has 2 rows, not 3"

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

# The four constraints of D against GATE's fall (ps), by setup_rise, setup_fall, hold_rise
# and hold_fall, from table(KIND, DIR) of the point at GATE slew C and D slew D (ns).
proc constraints {table c d} {
    set values {}
    foreach kind {setup hold} {
        foreach dir {rise fall} {
            dict set values ${kind}_$dir [expr {1000 * [char::libread::nearest [{*}$table $kind $dir] $c $d]}]
        }
    }
    return $values
}

proc kit_constraint {kind dir} {
    return [kit_table D GATE ${kind}_falling ${dir}_constraint]
}

proc our_constraint {kind dir} {
    set path [file join $::root lib ugard__tt_025C_1v80.lib]
    set cell [char::libread::cell [char::libread::read $path ug_latp_1] ug_latp_1]
    return [char::libread::table [char::libread::timing [char::libread::pin $cell D] GATE ${kind}_falling] ${dir}_constraint]
}

# The run's four constraints of SIDE, each under its Liberty key, from figures NAME_ps with
# NAME one of setup_rise ... with SUFFIX added (_table_0_1 for a grid point).
proc run_constraints {run side suffix} {
    set values {}
    foreach key {setup_rise setup_fall hold_rise hold_fall} {
        dict set values $key [dict get $run ${side}_$key${suffix}_ps]
    }
    return $values
}

# For each of the bench's values, the Liberty entries within TOLERANCE ps of it.
proc near_entries {bench liberty tolerance} {
    set matches {}
    dict for {key value} $bench {
        set near {}
        dict for {other expected} $liberty {
            if {abs($value - $expected) <= $tolerance} {
                lappend near $other
            }
        }
        lappend matches $key $near
    }
    return $matches
}

# The same, where twice or the negative of a value within TOLERANCE of its own entry fails.
proc own_entries {bench liberty tolerance} {
    dict for {key value} $bench {
        foreach wrong [list [expr {2 * $value}] [expr {-$value}]] {
            if {abs($wrong - [dict get $liberty $key]) <= $tolerance} {
                error "$key: twice or the negative of the bench's value would pass"
            }
        }
    }
    return [near_entries $bench $liberty $tolerance]
}

# Each of the bench's four constraints of dlxtp_1 lies within 15 ps of the kit's own tt table
# at 0.01/0.01 ns, and no other of the four does: a swapped edge, a swapped setup and hold or
# a turned sign would land outside, and so would a factor of 2.
test kit-constraints-liberty "dlxtp_1 setup and hold at tt match the kit's Liberty, each its own entry alone" -body {
    own_entries [run_constraints [run_figures tt_025C_1v80.out] kit ""] [constraints kit_constraint 0.01 0.01] 15
} -result {setup_rise setup_rise setup_fall setup_fall hold_rise hold_rise hold_fall hold_fall}

# The same at GATE slew 0.01 ns and D slew 0.5 ns, where the bench lies within 10 ps of each
# entry and at least 73 ps from every other. Every entry of the point with the slews
# exchanged is 58 ps or more away, so a transposed table fails too.
test kit-grid-liberty "dlxtp_1 at GATE slew 0.01 ns, D slew 0.5 ns matches the kit's Liberty, each its own entry alone" -body {
    set bench [run_constraints [run_figures tt_025C_1v80.out] kit _table_0_1]
    list [own_entries $bench [constraints kit_constraint 0.01 0.5] 15] \
        [near_entries $bench [constraints kit_constraint 0.5 0.01] 15]
} -result {{setup_rise setup_rise setup_fall setup_fall hold_rise hold_rise hold_fall hold_fall} {setup_rise {} setup_fall {} hold_rise {} hold_fall {}}}

# Our cell's search starts from the committed Liberty value of the same point, so it lands
# within one step of it (0 to 4.3 ps at GATE slew 0.5 ns and D slew 1.5 ns). Every other
# entry of that point lies 52 ps or more away, and every entry of the exchanged point 22 ps
# or more.
test ug-grid-liberty "ug_latp_1 at GATE slew 0.5 ns, D slew 1.5 ns matches our committed Liberty, each its own entry alone" -body {
    set bench [run_constraints [run_figures tt_025C_1v80.out] ug _table_1_2]
    list [own_entries $bench [constraints our_constraint 0.5 1.5] 12] \
        [near_entries $bench [constraints our_constraint 1.5 0.5] 12]
} -result {{setup_rise setup_rise setup_fall setup_fall hold_rise hold_rise hold_fall hold_fall} {setup_rise {} setup_fall {} hold_rise {} hold_fall {}}}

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
# the enable's inverters swing twice, the data's inverter, the storage loop and the stacks
# of the clocked inverters once.
set toggles [dict create \
    ug_latp_1 {gn 2 gp 2 dn 1 x 1 xb 1 sn1 1 sp1 1 sn2 1 sp2 1 Q 1} \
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
