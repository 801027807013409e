package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ugard
source [file join $here cases pcell_sweep.tcl]
source [file join $root tools fingers.tcl]
set cases [file join $here cases pcells]
proc case {name} { return [file join $::cases $name.spice] }

# sweep_strap's lines for a netlist in tests/cases/pcells/, with the directory left out
proc strap {name} {
    set r [fingers::check_cell [case $name] sweep_strap]
    return [string map [list $::cases/ ""] [fingers::report $r]]
}

# the tool's exit status and output
proc tool {args} {
    set code [catch {exec [info nameofexecutable] [file join $::root tools check_pcells] {*}$args 2>@1} out opts]
    set status 0
    if {$code} {
        set status [lindex [dict get $opts -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status $out]
}

# ---- CLEAN ----
# The inputs are cut from build/extracted/sweep_strap.spice as `signoff extract
# signoff/pcells.toml` writes it: the .subckt line, its ten devices, G1's resistors and four
# capacitors.
test fingers-clean "sweep_strap's devices cut from the extracted netlist pass" -body {
    strap clean
} -result {{fingers sweep_strap: 3 cases, 10 devices: PASS}}

test fingers-continued "continuation lines in the .subckt line and in X lines parse" -body {
    strap continued
} -result {{fingers sweep_strap: 3 cases, 10 devices: PASS}}

test fingers-continued-device "X0 split over four lines keeps its nodes, w and l" -body {
    set d [lindex [fingers::devices [case continued] sweep_strap] 0]
    list [dict get $d name] [dict get $d g] [dict get $d b] [dict get $d model] [dict get $d w] [dict get $d l] [dict get $d line]
} -result {X0 G1__label9xt0 VSUB__label7xt3 sky130_fd_pr__nfet_01v8 1 0.15 4}

# ---- FINGER COUNT ----
test fingers-short "case 0 one finger short fails" -body {
    strap finger-short
} -result {{fingers sweep_strap: 3 cases, 9 devices: FAIL} {    case 0 (G0, nfet w=1.0 l=0.15 nf=4): devices expected 4, found 3}}

test fingers-extra "case 1 one finger over fails" -body {
    strap finger-extra
} -result {{fingers sweep_strap: 3 cases, 11 devices: FAIL} {    case 1 (G1, nfet w=1.0 l=0.15 nf=4): devices expected 4, found 5}}

# ---- W AND L ----
test fingers-w-over "one device's W a grid step over fails" -body {
    strap w-over
} -result {{fingers sweep_strap: 3 cases, 10 devices: FAIL} {    case 2 (G2, pfet w=2.0 l=0.15 nf=2): w expected 2.0, found 2.005 on X8}}

test fingers-w-under "one device's W a grid step under fails" -body {
    strap w-under
} -result {{fingers sweep_strap: 3 cases, 10 devices: FAIL} {    case 0 (G0, nfet w=1.0 l=0.15 nf=4): w expected 1.0, found 0.995 on X1}}

test fingers-l-over "one device's L a grid step over fails" -body {
    strap l-over
} -result {{fingers sweep_strap: 3 cases, 10 devices: FAIL} {    case 0 (G0, nfet w=1.0 l=0.15 nf=4): l expected 0.15, found 0.155 on X3}}

test fingers-l-under "one device's L a grid step under fails" -body {
    strap l-under
} -result {{fingers sweep_strap: 3 cases, 10 devices: FAIL} {    case 1 (G1, nfet w=1.0 l=0.15 nf=4): l expected 0.15, found 0.145 on X4}}

test fingers-tolerance "values within 1e-6 um are equal, 1.1e-6 um apart are not, in both orders" -body {
    list [fingers::same 1.0 1.0000009] [fingers::same 1.0000009 1.0] \
        [fingers::same 1.0 1.0000011] [fingers::same 1.0000011 1.0]
} -result {1 1 0 0}

# ---- MODEL AND GATES ----
test fingers-model "a pfet_01v8 where the case asks for pfet_01v8_hvt fails" -body {
    strap model
} -result {{fingers sweep_strap: 3 cases, 10 devices: FAIL} {    case 2 (G2, pfet w=2.0 l=0.15 nf=2): model expected sky130_fd_pr__pfet_01v8_hvt, found sky130_fd_pr__pfet_01v8 on X9}}

test fingers-stray "devices on G3 (no case 3 in sweep_strap) and on an unlabelled net fail" -body {
    strap stray
} -result {{fingers sweep_strap: 3 cases, 12 devices: FAIL} {    X10 (line 13): gate net G3 (node G3__label4xt2) is no case's gate} {    X11 (line 14): gate net a_180_n140# is no case's gate}}

test fingers-net "a node's net is its name up to __, or the whole name" -body {
    list [fingers::net G55__label90xt3] [fingers::net n6_1__a_4446_406t0] [fingers::net G12]
} -result {G55 n6_1 G12}

# ---- BAD INPUT ----
test fingers-missing "a missing netlist fails" -body {
    fingers::check_cell [case nofile] sweep_strap
} -returnCodes error -match glob -result "fingers: cannot read *nofile.spice: *"

test fingers-no-l "an X line without l= fails" -body {
    fingers::check_cell [case no-l] sweep_strap
} -returnCodes error -match glob -result "fingers: *no-l.spice line 5: no l=: X2 *"

test fingers-few-nodes "an X line with three nodes fails" -body {
    fingers::check_cell [case few-nodes] sweep_strap
} -returnCodes error -match glob -result "fingers: *few-nodes.spice line 10: 3 nodes where a fet has 4 (d g s b): X7 *"

test fingers-bad-number "a w that is not a number fails" -body {
    fingers::check_cell [case bad-number] sweep_strap
} -returnCodes error -match glob -result "fingers: *bad-number.spice line 8: w='1.O' is not a number: X5 *"

test fingers-other-cell "a netlist without the cell's .subckt fails" -body {
    fingers::check_cell [case other-cell] sweep_strap
} -returnCodes error -match glob -result "fingers: *other-cell.spice holds no .subckt sweep_strap"

test fingers-no-ends "a .subckt without .ends fails" -body {
    fingers::check_cell [case no-ends] sweep_strap
} -returnCodes error -match glob -result "fingers: *no-ends.spice: .subckt sweep_strap has no .ends"

test fingers-two-subckts "a netlist with the cell's .subckt twice fails" -body {
    fingers::check_cell [case two-subckts] sweep_strap
} -returnCodes error -match glob -result "fingers: *two-subckts.spice line 28: a second .subckt sweep_strap"

test fingers-w-twice "an X line with w= twice fails" -body {
    fingers::check_cell [case w-twice] sweep_strap
} -returnCodes error -match glob -result "fingers: *w-twice.spice line 9: w= given twice: X6 *"

test fingers-leading-plus "a continuation line with no statement before it fails" -body {
    fingers::check_cell [case leading-plus] sweep_strap
} -returnCodes error -match glob -result "fingers: *leading-plus.spice line 1: continuation line with no statement before it"

# ---- THE TOOL ----
test fingers-tool-usage "two arguments are a usage error, exit 2" -body {
    tool a b
} -result {2 {usage: tools/check_pcells [DIR]   (default build/extracted)}}

test fingers-tool-no-netlists "a folder without the netlists fails every cell, exit 1" -body {
    lassign [tool [file join $cases nodir]] status out
    set lines [split $out \n]
    list $status [llength $lines] [llength [lsearch -all -glob $lines "fingers *: cannot check: fingers: cannot read *nodir*"]]
} -result [list 1 [llength [pcell_sweep::cells]] [llength [pcell_sweep::cells]]]

# ---- COUNT FROM THE GEOMETRY ----
# sweep_nfet case 55 asks for w=2.0, l=0.15, nf=8. The fet primitive draws one ndiff strip
# 2.0 um high crossed by 8 poly gates 0.15 um wide, each between two contacted regions, so
# the strip holds 8 channels of 2.0 x 0.15 um: 8 devices on G55, each
# sky130_fd_pr__nfet_01v8 (w is not under 0.42) with W=2.0 and L=0.15, 16.0 um of W in all.
# The netlist is the real build/extracted/sweep_nfet.spice, which this test does not build:
# without it the test fails.
test fingers-count-nfet-55 "sweep_nfet case 55: the count on the extracted netlist is the geometry's" -body {
    set path [file join $root build extracted sweep_nfet.spice]
    set c [lindex [pcell_sweep::cases sweep_nfet] 55]
    set asked [list [dict get $c w] [dict get $c l] [dict get $c nf]]
    set r [fingers::check_cell $path sweep_nfet]
    set on {}
    foreach d [fingers::devices $path sweep_nfet] {
        if {[fingers::net [dict get $d g]] eq "G55"} { lappend on $d }
    }
    set wsum 0.0
    set ok 1
    foreach d $on {
        set wsum [expr {$wsum + [dict get $d w]}]
        if {![fingers::same [dict get $d w] 2.0] || ![fingers::same [dict get $d l] 0.15]
            || [dict get $d model] ne "sky130_fd_pr__nfet_01v8"} { set ok 0 }
    }
    list $asked [dict get $r counts 55] [llength $on] $ok [fingers::same $wsum 16.0]
} -result {{2.0 0.15 8} 8 8 1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
