package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches pcell_ion.tcl]
set cases [file join $here cases pcell_ion]

proc case {name} {
    return [file join $::cases $name]
}

proc text {name} {
    return [pcell_ion::read_input test [case $name]]
}

# rows of sweep_strap from a log
proc strap_rows {log} {
    pcell_ion::results [text $log] sweep_strap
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
    return [list SIGNOFF_DIR $::cases SIGNOFF_HEADER [case header.spice] \
        SIGNOFF_NETLIST [case strap.spice] SIGNOFF_VDD 1.8 SIGNOFF_TEMP 25]
}

# ---- WORST CASE ----
test worst-first "the least ratio is picked when it comes first" -body {
    set w [pcell_ion::least [strap_rows worst-first.log]]
    list [dict get $w k] [format %.4f [dict get $w ratio]]
} -result {0 0.9000}

test worst-last "the least ratio is picked when it comes last" -body {
    set w [pcell_ion::least [strap_rows worst-last.log]]
    list [dict get $w k] [format %.4f [dict get $w ratio]]
} -result {2 0.9000}

test worst-two-orders "two unequal ratios give the lesser in either order" -body {
    set a [dict create cell x k 0 ratio 0.97]
    set b [dict create cell x k 1 ratio 0.96]
    list [dict get [pcell_ion::least [list $a $b]] k] [dict get [pcell_ion::least [list $b $a]] k]
} -result {1 1}

test worst-none "no case to compare fails" -body {
    pcell_ion::least {}
} -returnCodes error -result "no case to compare"

# ---- FIGURES ----
# The bench prints what it measured; the limit of 0.95 is signoff's to apply.
test figure-under "a ratio just under 0.95 is printed as it is" -body {
    lindex [split [pcell_ion::figures [strap_rows under.log]] \n] 0
} -result "worst_ratio = 0.9499"

test figure-over "a ratio just over 0.95 is printed as it is" -body {
    lindex [split [pcell_ion::figures [strap_rows over.log]] \n] 0
} -result "worst_ratio = 0.9501"

test figure-lines "one line a case after worst_ratio, every one a number" -body {
    set out {}
    foreach line [split [pcell_ion::figures [strap_rows ok.log]] \n] {
        if {![regexp {^(\w+) = ([0-9.]+)$} $line -> name value]} { error "not a figure: $line" }
        lappend out $name [format %.4f $value]
    }
    set out
} -result {worst_ratio 0.8566 ratio_sweep_strap_0 0.8680 ratio_sweep_strap_1 0.9262 ratio_sweep_strap_2 0.8566}

test table-columns "the table has a header and a row a case" -body {
    set lines [split [string trim [pcell_ion::table [strap_rows ok.log]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 3]
} -result [list 4 "cell\tk\tkind\tw\tl\tnf\ttie\tstrap\tI_ref\tI_ext\tratio" \
    "sweep_strap\t2\tpfet\t2.0\t0.15\t2\ttap\tli1\t5.439066e-04\t4.658881e-04\t0.856559"]

# ---- CURRENTS ----
test current-missing "a case without its extracted current fails" -body {
    strap_rows missing.log
} -returnCodes error -result "sweep_strap case 1: no extracted drain current in the ngspice output"

test current-zero "a zero current fails" -body {
    strap_rows zero.log
} -returnCodes error -result "sweep_strap case 1: extracted drain current 0.0000000000e+00 A, not a positive current"

test current-negative "a current of the wrong sign fails" -body {
    strap_rows negative.log
} -returnCodes error -result "sweep_strap case 2: reference drain current -1.0000000000e-03 A, not a positive current"

test current-nan "a NaN current fails" -body {
    strap_rows nan.log
} -returnCodes error -result "sweep_strap case 1: current 'nan' is not a number"

test current-garbled "a garbled number fails" -body {
    strap_rows garbled.log
} -returnCodes error -result "sweep_strap case 1: current '9.9000000000e-0x' is not a number"

test current-cut "a line cut short fails" -body {
    strap_rows cut.log
} -returnCodes error -result "cannot read ngspice line: i(vd_sweep_strap_r_1) ="

test current-twice "a current printed twice fails" -body {
    strap_rows twice.log
} -returnCodes error -result "sweep_strap case 1: current printed twice"

# ---- NGSPICE LOG ----
test log-ok "a clean log at the corner's temperature passes" -body {
    pcell_ion::check_log [text ok.log] 25
} -result ""

test log-model-error "a device without a model fails" -body {
    pcell_ion::check_log [text model-error.log] 25
} -returnCodes error -match glob -result "ngspice: could not find a valid modelname (m.xe_sweep_nfet.x11.*"

test log-aborted "an operating point that does not converge fails" -body {
    pcell_ion::check_log [text aborted.log] 25
} -returnCodes error -result "ngspice: Error: Iteration limit reached"

test log-temp "a run at another temperature fails" -body {
    pcell_ion::check_log [text temp27.log] 25
} -returnCodes error -result "ngspice ran at 27.000000 C, not at SIGNOFF_TEMP 25 C"

test log-no-analysis "a log without an analysis fails" -body {
    pcell_ion::check_log [text no-analysis.log] 25
} -returnCodes error -result "the ngspice log names 0 analysis temperatures (), not one"

# ---- NETLIST ----
test deck-strap "each cell twice, every case on, a probe and a print for each copy" -body {
    set d [pcell_ion::deck sweep_strap /h.spice /n.spice [text strap.spice] /r.spice 1.8]
    list [regexp -all -line {^xe_sweep_strap .* sweep_strap$} $d] \
        [regexp -all -line {^xr_sweep_strap .* sweep_strap_ref$} $d] \
        [regexp -all -line {^vd_sweep_strap_[er]_[0-2] } $d] \
        [regexp -all -line {^print i\(vd_sweep_strap_[er]_[0-2]\)$} $d] \
        [lindex [regexp -inline -line {^xe_sweep_strap .*$} $d] 0] \
        [regexp -line {^vd_sweep_strap_e_2 d_sweep_strap_e_2 0 0$} $d] \
        [regexp -line {^vd_sweep_strap_r_0 ion_vdd d_sweep_strap_r_0 0$} $d]
} -result {1 1 6 6 {xe_sweep_strap d_sweep_strap_e_0 ion_vdd 0 d_sweep_strap_e_1 ion_vdd 0 d_sweep_strap_e_2 0 ion_vdd ion_vdd 0 sweep_strap} 1 1}

test deck-no-vdd-net "no net of the deck is called vdd, the header's parameter" -body {
    set d [pcell_ion::deck sweep_strap /h.spice /n.spice [text strap.spice] /r.spice 1.8]
    regexp -nocase -line {^[xv]\S*( \S+)* vdd( |$)} $d
} -result 0

test deck-port-order "ports are matched by name, over continuation lines" -body {
    set d [pcell_ion::deck sweep_strap /h.spice /n.spice [text strap-continued.spice] /r.spice 1.8]
    lindex [regexp -inline -line {^xe_sweep_strap .*$} $d] 0
} -result {xe_sweep_strap 0 d_sweep_strap_e_0 ion_vdd 0 d_sweep_strap_e_1 ion_vdd 0 d_sweep_strap_e_2 0 ion_vdd ion_vdd sweep_strap}

test deck-no-case "a case that the netlist lacks fails" -body {
    pcell_ion::deck sweep_strap /h.spice /n.spice [text strap-no-case2.spice] /r.spice 1.8
} -returnCodes error -result "sweep_strap case 2: port D2 is missing from the extracted netlist"

test deck-extra-port "a port of no case fails" -body {
    pcell_ion::deck sweep_strap /h.spice /n.spice [text strap-extra-port.spice] /r.spice 1.8
} -returnCodes error -result "sweep_strap: port D3 of the extracted netlist belongs to no case"

test deck-no-cell "a cell that the netlist lacks fails" -body {
    pcell_ion::deck sweep_strap /h.spice /n.spice [text other-cell.spice] /r.spice 1.8
} -returnCodes error -result "the netlist holds no subcircuit sweep_strap"

test deck-cell-twice "a cell in the netlist twice fails" -body {
    pcell_ion::deck sweep_strap /h.spice /n.spice [text strap-twice.spice] /r.spice 1.8
} -returnCodes error -result "the netlist holds subcircuit sweep_strap 2 times"

test reference-renamed "the reference subcircuit is CELL_ref, with the cell's ports" -body {
    set r [pcell_ion::reference sweep_strap]
    list [pcell_ion::subckt_ports $r sweep_strap_ref] [catch {pcell_ion::subckt_ports $r sweep_strap}]
} -result {{D0 G0 S0 D1 G1 S1 D2 G2 S2 B2 VSUB} 1}

# ---- INPUT FILES ----
test inputs-ok "good settings are read" -body {
    with_env [good_env] {
        set in [pcell_ion::inputs]
        list [dict get $in vdd] [dict get $in temp] [string match "*.subckt sweep_strap*" [dict get $in text]]
    }
} -result {1.8 25 1}

test inputs-no-header "a missing header fails" -body {
    with_env [dict replace [good_env] SIGNOFF_HEADER [case no-such-header.spice]] { pcell_ion::inputs }
} -returnCodes error -match glob -result "cannot read SIGNOFF_HEADER *no-such-header.spice"

test inputs-no-netlist "a missing netlist fails" -body {
    with_env [dict replace [good_env] SIGNOFF_NETLIST [case no-such-netlist.spice]] { pcell_ion::inputs }
} -returnCodes error -match glob -result "cannot read SIGNOFF_NETLIST *no-such-netlist.spice"

test inputs-netlist-folder "a netlist that is a folder fails" -body {
    with_env [dict replace [good_env] SIGNOFF_NETLIST $cases] { pcell_ion::inputs }
} -returnCodes error -match glob -result "cannot read SIGNOFF_NETLIST *pcell_ion"

test inputs-empty-netlist "an empty netlist fails" -body {
    with_env [dict replace [good_env] SIGNOFF_NETLIST [case empty.spice]] { pcell_ion::inputs }
} -returnCodes error -match glob -result "SIGNOFF_NETLIST *empty.spice is empty"

test inputs-unset "an unset header fails" -body {
    with_env [dict remove [good_env] SIGNOFF_HEADER] { pcell_ion::inputs }
} -returnCodes error -result "SIGNOFF_HEADER is not set"

test inputs-garbled-vdd "a supply that is not a number fails" -body {
    with_env [dict replace [good_env] SIGNOFF_VDD 1v8] { pcell_ion::inputs }
} -returnCodes error -result "SIGNOFF_VDD '1v8' is not a positive number"

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
