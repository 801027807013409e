package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ugard

# attempt SCRIPT: reset, run SCRIPT, and return {code result number-of-shapes}.
proc attempt {script} {
    ugard::reset
    set code [catch {uplevel 1 $script} res]
    return [list $code $res [llength $::ugard::shapes]]
}

# passes SCRIPT: "ok" when SCRIPT runs without error and records at least one shape,
# otherwise what went wrong.
proc passes {script} {
    ugard::reset
    if {[catch {uplevel 1 $script} res]} {
        return "error: $res"
    }
    if {![llength $::ugard::shapes]} {
        return "no shapes recorded"
    }
    return ok
}

# The recorded rectangles of one layer, {x0 y0 x1 y1} each.
proc layer_rects {layer} {
    set out {}
    foreach s $::ugard::shapes {
        if {[lindex $s 0] eq $layer} { lappend out [lrange $s 1 end] }
    }
    return $out
}

# with_rule NAME VALUE SCRIPT: run SCRIPT with one rule value changed, then restore it.
proc with_rule {name value script} {
    set saved [dict get $::ugard::rules $name]
    dict set ::ugard::rules $name $value
    set code [catch {uplevel 1 $script} res opts]
    dict set ::ugard::rules $name $saved
    return -options $opts $res
}

# =============================== nfet ======================================================

# --- w -------------------------------------------------------------------------------------
test nfet-w-below {nfet w=0.355, one step below nfet_wmin} -body {
    attempt {ugard::nfet -w 0.355}
} -result {1 {ugard::nfet: w=0.355 is below 0.36 um} 0}

test nfet-w-least {nfet w=0.36 (nfet_wmin) passes} -body {
    passes {ugard::nfet -w 0.36}
} -result ok

test nfet-w-above {nfet w=20.005, one step above 20} -body {
    attempt {ugard::nfet -w 20.005}
} -result {1 {ugard::nfet: w=20.005 is above 20.0 um} 0}

test nfet-w-most {nfet w=20 passes} -body {
    passes {ugard::nfet -w 20}
} -result ok

test nfet-w-word {nfet w=abc} -body {
    attempt {ugard::nfet -w abc}
} -result {1 {ugard::nfet: w='abc' is not a number} 0}

test nfet-w-empty {nfet w={}} -body {
    attempt {ugard::nfet -w {}}
} -result {1 {ugard::nfet: w='' is not a number} 0}

test nfet-w-off-grid {nfet w=0.3625, inside the limits but off the grid} -body {
    attempt {ugard::nfet -w 0.3625}
} -result {1 {ugard::nfet: w=0.3625 is off the 0.005 um grid} 0}

test nfet-w-missing {nfet without -w} -body {
    attempt {ugard::nfet -nf 2}
} -result {1 {ugard::nfet: missing parameter 'w'} 0}

test nfet-no-args {nfet with no parameters at all} -body {
    attempt {ugard::nfet}
} -result {1 {ugard::nfet: missing parameter 'w'} 0}

# Tcl's own number test takes NaN, Inf, hex and blanks (probe case S5).
test nfet-w-nan {nfet w=NaN is not a number} -body {
    attempt {ugard::nfet -w NaN}
} -result {1 {ugard::nfet: w='NaN' is not a number} 0}

test nfet-w-inf {nfet w=Inf is not a number} -body {
    attempt {ugard::nfet -w Inf}
} -result {1 {ugard::nfet: w='Inf' is not a number} 0}

test nfet-w-hex {nfet w=0x1 is not a number} -body {
    attempt {ugard::nfet -w 0x1}
} -result {1 {ugard::nfet: w='0x1' is not a number} 0}

test nfet-w-blank {nfet w=' 0.5' is not a number} -body {
    attempt {ugard::nfet -w { 0.5}}
} -result {1 {ugard::nfet: w=' 0.5' is not a number} 0}

test nfet-nf-octal {nfet nf=010, which Tcl's expr reads as 8} -body {
    attempt {ugard::nfet -w 0.42 -nf 010}
} -result {1 {ugard::nfet: nf='010' is not an integer} 0}

test nfet-origin-nan {nfet origin {NaN 0}} -body {
    attempt {ugard::nfet -w 0.42 -origin {NaN 0}}
} -result {1 {ugard::nfet: origin='NaN 0' is not a pair of numbers} 0}

# --- l -------------------------------------------------------------------------------------
test nfet-l-below {nfet l=0.145, one step below 0.15} -body {
    attempt {ugard::nfet -w 0.42 -l 0.145}
} -result {1 {ugard::nfet: l=0.145 is below 0.15 um} 0}

test nfet-l-least {nfet l=0.15 passes} -body {
    passes {ugard::nfet -w 0.42 -l 0.15}
} -result ok

test nfet-l-above {nfet l=20.005} -body {
    attempt {ugard::nfet -w 0.42 -l 20.005}
} -result {1 {ugard::nfet: l=20.005 is above 20.0 um} 0}

test nfet-l-most {nfet l=20 passes} -body {
    passes {ugard::nfet -w 0.42 -l 20}
} -result ok

test nfet-l-off-grid {nfet l=0.1525} -body {
    attempt {ugard::nfet -w 0.42 -l 0.1525}
} -result {1 {ugard::nfet: l=0.1525 is off the 0.005 um grid} 0}

# special_nfet_01v8, the device under 0.42 um, has models for l from 0.15 up to but not
# including 0.18 um: ngspice finds no model for l = 0.18 in signoff's decks.
test nfet-special-l-most {nfet w=0.415 l=0.175 passes} -body {
    passes {ugard::nfet -w 0.415 -l 0.175}
} -result ok

test nfet-special-l-above {nfet w=0.415 l=0.18, one step past the special nfet's models} -body {
    attempt {ugard::nfet -w 0.415 -l 0.18}
} -result {1 {ugard::nfet: l=0.18 is above 0.175 um for w=0.415 (sky130_fd_pr__special_nfet_01v8 has no model past it)} 0}

test nfet-plain-l-long {nfet w=0.42 l=0.5 passes (nfet_01v8)} -body {
    passes {ugard::nfet -w 0.42 -l 0.5}
} -result ok

# --- nf ------------------------------------------------------------------------------------
test nfet-nf-0 {nfet nf=0} -body {
    attempt {ugard::nfet -w 0.42 -nf 0}
} -result {1 {ugard::nfet: nf=0 is below 1} 0}

test nfet-nf-1 {nfet nf=1 passes} -body {
    passes {ugard::nfet -w 0.42 -nf 1}
} -result ok

test nfet-nf-64 {nfet nf=64 passes} -body {
    passes {ugard::nfet -w 0.42 -nf 64}
} -result ok

test nfet-nf-65 {nfet nf=65} -body {
    attempt {ugard::nfet -w 0.42 -nf 65}
} -result {1 {ugard::nfet: nf=65 is above 64} 0}

test nfet-nf-word {nfet nf=two} -body {
    attempt {ugard::nfet -w 0.42 -nf two}
} -result {1 {ugard::nfet: nf='two' is not an integer} 0}

test nfet-nf-fraction {nfet nf=1.5} -body {
    attempt {ugard::nfet -w 0.42 -nf 1.5}
} -result {1 {ugard::nfet: nf='1.5' is not an integer} 0}

# --- the -key value form ---------------------------------------------------------------------
test nfet-unknown {nfet with an unknown parameter} -body {
    attempt {ugard::nfet -w 0.42 -foo 1}
} -result {1 {ugard::nfet: unknown parameter 'foo' (known: w, l, nf, origin, sd, gate, area, inset)} 0}

test nfet-pfet-only {nfet with pfet's -well} -body {
    attempt {ugard::nfet -w 0.42 -well 1}
} -result {1 {ugard::nfet: unknown parameter 'well' (known: w, l, nf, origin, sd, gate, area, inset)} 0}

test nfet-odd-args {nfet with a key and no value} -body {
    attempt {ugard::nfet -w 0.42 -nf}
} -result {1 {ugard::nfet: parameters come in -key value pairs, got '-w 0.42 -nf'} 0}

test nfet-not-key {nfet with a key without its dash} -body {
    attempt {ugard::nfet w 0.42}
} -result {1 {ugard::nfet: 'w' is not a -key} 0}

test nfet-twice {nfet with w given twice} -body {
    attempt {ugard::nfet -w 0.42 -w 0.5}
} -result {1 {ugard::nfet: parameter 'w' given twice} 0}

# --- origin --------------------------------------------------------------------------------
test nfet-origin-three {nfet origin of three numbers} -body {
    attempt {ugard::nfet -w 0.42 -origin {0 0 0}}
} -result {1 {ugard::nfet: origin='0 0 0' is not a pair {x y}} 0}

test nfet-origin-word {nfet origin {a 0}} -body {
    attempt {ugard::nfet -w 0.42 -origin {a 0}}
} -result {1 {ugard::nfet: origin='a 0' is not a pair of numbers} 0}

test nfet-origin-off-grid {nfet origin {0.0025 0}} -body {
    attempt {ugard::nfet -w 0.42 -origin {0.0025 0}}
} -result {1 {ugard::nfet: origin=0.0025 0 is off the 0.005 um grid} 0}

test nfet-origin-moves {nfet at origin {1 0.5}: its diffusion starts there} -body {
    ugard::reset
    ugard::nfet -w 0.42 -origin {1 0.5}
    lrange [lindex [layer_rects ndiff] 0] 0 1
} -result {200 100}

# --- sd ------------------------------------------------------------------------------------
test nfet-sd-short {nfet nf=2 with two -sd entries} -body {
    attempt {ugard::nfet -w 0.42 -nf 2 -sd {c c}}
} -result {1 {ugard::nfet: sd='c c' has 2 regions, nf=2 needs 3} 0}

test nfet-sd-long {nfet nf=1 with three -sd entries} -body {
    attempt {ugard::nfet -w 0.42 -nf 1 -sd {c n c}}
} -result {1 {ugard::nfet: sd='c n c' has 3 regions, nf=1 needs 2} 0}

test nfet-sd-word {nfet -sd holding x} -body {
    attempt {ugard::nfet -w 0.42 -nf 2 -sd {c x c}}
} -result {1 {ugard::nfet: sd='c x c' holds 'x', not c or n} 0}

test nfet-sd-right {nfet nf=2 with three -sd entries passes} -body {
    passes {ugard::nfet -w 0.42 -nf 2 -sd {c n c}}
} -result ok

# --- gate and area -------------------------------------------------------------------------
test nfet-gate-word {nfet -gate sideways} -body {
    attempt {ugard::nfet -w 0.42 -gate sideways}
} -result {1 {ugard::nfet: gate='sideways' is not one of none, top, bottom} 0}

test nfet-area-word {nfet -area core} -body {
    attempt {ugard::nfet -w 0.42 -area core}
} -result {1 {ugard::nfet: area='core' is not one of standardc, none} 0}

test nfet-area-none-below {nfet -area none w=0.415 (difftap.2 outside a standard-cell area)} -body {
    attempt {ugard::nfet -w 0.415 -area none}
} -result {1 {ugard::nfet: w=0.415 is below 0.42 um outside a standard-cell area (difftap.2)} 0}

test nfet-area-none-least {nfet -area none w=0.42 passes} -body {
    passes {ugard::nfet -w 0.42 -area none}
} -result ok

test nfet-area-standardc-0.415 {nfet w=0.415 inside a standard-cell area passes} -body {
    passes {ugard::nfet -w 0.415}
} -result ok

test nfet-channel-layer {nfet channel: scnmos in a standard-cell area, nmos outside} -body {
    ugard::reset
    ugard::nfet -w 0.42
    set a [llength [layer_rects scnmos]]
    ugard::reset
    ugard::nfet -w 0.42 -area none
    list $a [llength [layer_rects nmos]] [llength [layer_rects scnmos]]
} -result {1 1 0}

# --- inset ---------------------------------------------------------------------------------
test nfet-inset-bottom-below {nfet inset bottom 0.055, below licon.5c} -body {
    attempt {ugard::nfet -w 0.42 -inset {0.055 0.06}}
} -result {1 {ugard::nfet: inset bottom=0.055 is below 0.06 um (licon.5c)} 0}

test nfet-inset-top-below {nfet inset top 0.055, below licon.5c} -body {
    attempt {ugard::nfet -w 0.42 -inset {0.06 0.055}}
} -result {1 {ugard::nfet: inset top=0.055 is below 0.06 um (licon.5c)} 0}

test nfet-inset-least {nfet insets 0.06 pass} -body {
    passes {ugard::nfet -w 0.42 -inset {0.06 0.06}}
} -result ok

test nfet-inset-room-least {nfet w=0.36 with insets 0.06 and 0.13 leaves 0.17 for a contact and passes} -body {
    passes {ugard::nfet -w 0.36 -inset {0.06 0.13}}
} -result ok

test nfet-inset-room-short {nfet w=0.36 with insets 0.06 and 0.135 leaves 0.165} -body {
    attempt {ugard::nfet -w 0.36 -inset {0.06 0.135}}
} -result {1 {ugard::nfet: w=0.36 leaves no room for a contact (0.17 um between insets 0.06 and 0.135 um)} 0}

test nfet-inset-room-no-contacts {the same insets pass when no region is contacted} -body {
    passes {ugard::nfet -w 0.36 -inset {0.06 0.135} -sd {n n}}
} -result ok

test nfet-inset-garbled {nfet -inset of one number} -body {
    attempt {ugard::nfet -w 0.42 -inset 0.06}
} -result {1 {ugard::nfet: inset='0.06' is not a pair {x y}} 0}

test nfet-inset-contacts {the contacts sit the insets in from the strip's edges} -body {
    ugard::reset
    ugard::nfet -w 0.56 -inset {0.08 0.10}
    set out {}
    foreach c [layer_rects ndiffc] {
        lassign $c x0 y0 x1 y1
        lappend out [list $y0 $y1]
    }
    lsort -unique $out
} -result {{16 92}}

# --- model ---------------------------------------------------------------------------------
test nfet-model-special {nfet w=0.415 is the special nfet} -body {
    ugard::reset
    dict get [ugard::nfet -w 0.415] device model
} -result sky130_fd_pr__special_nfet_01v8

test nfet-model-least-special {nfet w=0.36 is the special nfet} -body {
    ugard::reset
    dict get [ugard::nfet -w 0.36] device model
} -result sky130_fd_pr__special_nfet_01v8

test nfet-model-plain {nfet w=0.42 is sky130_fd_pr__nfet_01v8} -body {
    ugard::reset
    dict get [ugard::nfet -w 0.42] device model
} -result sky130_fd_pr__nfet_01v8

test nfet-device {nfet device dict} -body {
    ugard::reset
    dict get [ugard::nfet -w 0.65 -l 0.18 -nf 2] device
} -result {model sky130_fd_pr__nfet_01v8 w 0.65 l 0.18 nf 2}

# --- fingers -------------------------------------------------------------------------------
test nfet-nf3-terminals {nf=3: gates g0 g1 g2 and regions sd0 to sd3} -body {
    ugard::reset
    lsort [dict keys [dict get [ugard::nfet -w 0.42 -nf 3] terminals]]
} -result {g0 g1 g2 sd0 sd1 sd2 sd3}

test nfet-nf3-length {nf=3: the diffusion is 0.265*2 + 0.28*2 + 0.15*3 = 1.54 um long} -body {
    ugard::reset
    ugard::nfet -w 0.42 -nf 3
    set d [layer_rects ndiff]
    lassign [lindex $d 0] x0 y0 x1 y1
    list [llength $d] [format %.3f [ugard::um [expr {$x1 - $x0}]]] [format %.3f [ugard::um [expr {$y1 - $y0}]]]
} -result {1 1.540 0.420}

test nfet-nf3-gates {nf=3: three poly gates l wide, poly.8 past the diffusion} -body {
    ugard::reset
    ugard::nfet -w 0.42 -nf 3
    set out {}
    foreach g [layer_rects poly] {
        lassign $g x0 y0 x1 y1
        lappend out [list [expr {$x1 - $x0}] $y0 $y1]
    }
    set out
} -result {{30 -26 110} {30 -26 110} {30 -26 110}}

# An end region is the larger of its contact's width (licon.5a + licon.1 + licon.11 = 0.265)
# and poly.7; an uncontacted end is poly.7.
test nfet-end-contact-wins {contacted ends, 0.265 > poly.7 0.25: nf=1 is 0.265*2 + 0.15 long} -body {
    ugard::reset
    ugard::nfet -w 0.42
    lassign [lindex [layer_rects ndiff] 0] x0 y0 x1 y1
    format %.3f [ugard::um [expr {$x1 - $x0}]]
} -result 0.680

test nfet-end-poly7-wins {contacted ends with poly.7 set to 0.3 > 0.265: nf=1 is 0.3*2 + 0.15 long} -body {
    with_rule poly.7 0.3 {
        ugard::reset
        ugard::nfet -w 0.42
    }
    lassign [lindex [layer_rects ndiff] 0] x0 y0 x1 y1
    format %.3f [ugard::um [expr {$x1 - $x0}]]
} -result 0.750

test nfet-end-uncontacted {sd {n c}: the uncontacted end is poly.7 (0.25)} -body {
    ugard::reset
    ugard::nfet -w 0.42 -sd {n c}
    lassign [lindex [layer_rects ndiff] 0] x0 y0 x1 y1
    format %.3f [ugard::um [expr {$x1 - $x0}]]
} -result 0.665

test nfet-inner-uncontacted {nf=2 sd {c n c}: the uncontacted middle is poly.2 (0.21)} -body {
    ugard::reset
    ugard::nfet -w 0.42 -nf 2 -sd {c n c}
    lassign [lindex [layer_rects ndiff] 0] x0 y0 x1 y1
    format %.3f [ugard::um [expr {$x1 - $x0}]]
} -result 1.040

# The gate bar is the span of the gates, widened to licon.1 + 2 * licon.8a (0.33 um) when
# the span is narrower. bar_width returns the bar's width (um) and whether it covers the gates
# with its centre within half a grid step of theirs (an odd span cannot be centred exactly).
proc bar_width {args} {
    ugard::reset
    set d [ugard::nfet -w 0.42 -gate top {*}$args]
    set nf [dict get $d device nf]
    lassign [dict get $d terminals g0] g0x0 - - gtop
    set g1x1 [lindex [dict get $d terminals g[expr {$nf - 1}]] 2]
    # the bar and each gate's joint to it start at the gates' top; the bar is the widest
    set bar {}
    foreach p [layer_rects poly] {
        lassign $p x0 y0 x1 y1
        if {$y0 == $gtop && ($bar eq "" || $x1 - $x0 > [lindex $bar 2] - [lindex $bar 0])} {
            set bar $p
        }
    }
    if {$bar eq ""} { return "no bar" }
    lassign $bar x0 y0 x1 y1
    set covers [expr {$x0 <= $g0x0 && $x1 >= $g1x1 && abs(($x0 + $x1) - ($g0x0 + $g1x1)) <= 1}]
    return [list [format %.3f [ugard::um [expr {$x1 - $x0}]]] $covers]
}

test nfet-bar-widened {nf=1 l=0.15: the bar is widened to 0.33, centred on the gate} -body {
    bar_width
} -result {0.330 1}

test nfet-bar-widened-just {nf=1 l=0.325: the bar is widened to 0.33} -body {
    bar_width -l 0.325
} -result {0.330 1}

test nfet-bar-span {nf=1 l=0.35: the bar is the gate's own width} -body {
    bar_width -l 0.35 -nf 1
} -result {0.350 1}

test nfet-bar-span-nf2 {nf=2: the bar spans both gates (0.15 + 0.28 + 0.15)} -body {
    bar_width -nf 2
} -result {0.580 1}

test nfet-gate-terminal {-gate bottom: a gate terminal below the diffusion, licon.14 from it} -body {
    ugard::reset
    set d [ugard::nfet -w 0.42 -gate bottom]
    lassign [dict get $d terminals gate] x0 y0 x1 y1
    set c [lindex [layer_rects polycont] 0]
    list [expr {$y1 <= 0}] [expr {0 - [lindex $c 3]}] [expr {$y1 - $y0}]
} -result {1 38 34}

# =============================== pfet ======================================================

test pfet-w-below {pfet w=0.415, one step below pfet_wmin} -body {
    attempt {ugard::pfet -w 0.415}
} -result {1 {ugard::pfet: w=0.415 is below 0.42 um} 0}

test pfet-w-least {pfet w=0.42 passes} -body {
    passes {ugard::pfet -w 0.42}
} -result ok

test pfet-w-missing {pfet without -w} -body {
    attempt {ugard::pfet -well 1}
} -result {1 {ugard::pfet: missing parameter 'w'} 0}

test pfet-model {pfet model} -body {
    ugard::reset
    dict get [ugard::pfet -w 0.42] device model
} -result sky130_fd_pr__pfet_01v8_hvt

test pfet-well-2 {pfet -well 2} -body {
    attempt {ugard::pfet -w 0.42 -well 2}
} -result {1 {ugard::pfet: well=2 is above 1} 0}

test pfet-well-word {pfet -well yes} -body {
    attempt {ugard::pfet -w 0.42 -well yes}
} -result {1 {ugard::pfet: well='yes' is not an integer} 0}

# The well is difftap.8 (0.18) around the diffusion, grown about its centre to nwell.1
# (0.84) where w + 0.36 falls short of it: w = 0.48 is the least that needs no growth.
proc pfet_well_margins {w} {
    ugard::reset
    ugard::pfet -w $w
    lassign [lindex [layer_rects pdiff] 0] dx0 dy0 dx1 dy1
    lassign [lindex [layer_rects nwell] 0] nx0 ny0 nx1 ny1
    list [expr {$dx0 - $nx0}] [expr {$dy0 - $ny0}] [expr {$nx1 - $dx1}] [expr {$ny1 - $dy1}] [expr {$ny1 - $ny0}]
}

test pfet-well-1 {pfet w=0.48 -well 1: n-well difftap.8 (0.18) around the diffusion, 0.84 tall} -body {
    pfet_well_margins 0.48
} -result {36 36 36 36 168}

test pfet-well-grown {pfet w=0.475 -well 1, one step under 0.48: the well grows one grid step, above} -body {
    pfet_well_margins 0.475
} -result {36 36 36 37 168}

test pfet-well-grown-least {pfet w=0.42 -well 1 (probe case S2): the well is 0.84 tall, not 0.78} -body {
    pfet_well_margins 0.42
} -result {36 42 36 42 168}

test pfet-well-0 {pfet -well 0: no n-well} -body {
    ugard::reset
    ugard::pfet -w 0.42 -well 0
    llength [layer_rects nwell]
} -result 0

test pfet-channel-layer {pfet channel: scpmoshvt in a standard-cell area, pmoshvt outside} -body {
    ugard::reset
    ugard::pfet -w 0.42
    set a [llength [layer_rects scpmoshvt]]
    ugard::reset
    ugard::pfet -w 0.42 -area none
    list $a [llength [layer_rects pmoshvt]]
} -result {1 1}

test pfet-nf-65 {pfet nf=65} -body {
    attempt {ugard::pfet -w 0.42 -nf 65}
} -result {1 {ugard::pfet: nf=65 is above 64} 0}

# The bbox is the union of the diffusion's, the gate bar's and the well's: with -gate top
# and -well 1 the well reaches further on the sides and below, the bar further above.
test pfet-bbox-union {pfet -gate top -well 1: bbox takes its sides from the well and its top from the bar} -body {
    ugard::reset
    set d [ugard::pfet -w 0.48 -gate top]
    set top 0
    foreach p [layer_rects poly] { set top [expr {max($top, [lindex $p 3])}] }
    list [dict get $d bbox] [lindex [layer_rects nwell] 0] $top
} -result {{-36 -36 172 187} {-36 -36 172 132} 187}

test rect-union-orders {rect_union takes each side from whichever rectangle reaches further, in both orders} -body {
    list [ugard::rect_union {0 10 100 50} {-5 20 90 60}] [ugard::rect_union {-5 20 90 60} {0 10 100 50}]
} -result {{-5 10 100 60} {-5 10 100 60}}

# =============================== tap =======================================================

# The least length is the greater of 2 * licon.7 + licon.1 (0.41) and psd.10b / licon.1
# rounded up to the grid (0.0701 / 0.17 = 0.4124 -> 0.415): here the area wins.
test tap-length-below {tap length=0.41, one step below the least (0.415)} -body {
    attempt {ugard::tap -type p -length 0.41}
} -result {1 {ugard::tap: length=0.41 is below 0.415 um} 0}

test tap-length-least {tap length=0.415 passes} -body {
    passes {ugard::tap -type p -length 0.415}
} -result ok

test tap-length-enclosure-wins-below {with psd.10b 0.05 (area length 0.295) the enclosure length 0.41 is the least: 0.405 fails} -body {
    with_rule psd.10b 0.05 { attempt {ugard::tap -type p -length 0.405} }
} -result {1 {ugard::tap: length=0.405 is below 0.410 um} 0}

test tap-length-enclosure-wins-least {with psd.10b 0.05, length 0.41 passes} -body {
    with_rule psd.10b 0.05 { passes {ugard::tap -type p -length 0.41} }
} -result ok

test tap-rule-restored {the rule changed for the tests above is back} -body {
    ugard::rule psd.10b
} -result 0.0701

test tap-length-above {tap length=100.005} -body {
    attempt {ugard::tap -type n -length 100.005}
} -result {1 {ugard::tap: length=100.005 is above 100.0 um} 0}

test tap-length-most {tap length=100 passes} -body {
    passes {ugard::tap -type n -length 100}
} -result ok

test tap-length-word {tap length=long} -body {
    attempt {ugard::tap -type n -length long}
} -result {1 {ugard::tap: length='long' is not a number} 0}

test tap-length-off-grid {tap length=0.4175} -body {
    attempt {ugard::tap -type n -length 0.4175}
} -result {1 {ugard::tap: length=0.4175 is off the 0.005 um grid} 0}

test tap-length-missing {tap without -length} -body {
    attempt {ugard::tap -type n}
} -result {1 {ugard::tap: missing parameter 'length'} 0}

test tap-type-missing {tap without -type} -body {
    attempt {ugard::tap -length 1}
} -result {1 {ugard::tap: missing parameter 'type'} 0}

test tap-type-q {tap type q} -body {
    attempt {ugard::tap -type q -length 1}
} -result {1 {ugard::tap: type='q' is not one of p, n} 0}

test tap-pitch-below {tap pitch=0.335, below licon.1 + licon.2} -body {
    attempt {ugard::tap -type p -length 1 -pitch 0.335}
} -result {1 {ugard::tap: pitch=0.335 is below 0.340 um} 0}

test tap-pitch-least {tap pitch=0.34 passes} -body {
    passes {ugard::tap -type p -length 1 -pitch 0.34}
} -result ok

test tap-pitch-above {tap pitch=10.005} -body {
    attempt {ugard::tap -type p -length 1 -pitch 10.005}
} -result {1 {ugard::tap: pitch=10.005 is above 10.0 um} 0}

test tap-pitch-most {tap pitch=10 passes} -body {
    passes {ugard::tap -type p -length 1 -pitch 10}
} -result ok

test tap-dir-word {tap dir d} -body {
    attempt {ugard::tap -type p -length 1 -dir d}
} -result {1 {ugard::tap: dir='d' is not one of h, v} 0}

test tap-well-p {tap -well 1 on a p tap} -body {
    attempt {ugard::tap -type p -length 1 -well 1}
} -result {1 {ugard::tap: well=1 is for an n tap, type=p has none} 0}

test tap-well-n {tap -well 1 on an n tap of 1 um (probe case S3): n-well difftap.10 (0.18) along it, grown to nwell.1 (0.84) across it} -body {
    ugard::reset
    set d [ugard::tap -type n -length 1 -well 1]
    list [dict get $d bbox] [layer_rects nwell]
} -result {{-36 -67 236 101} {{-36 -67 236 101}}}

test tap-well-n-vertical {tap -well 1 -dir v: the well is grown across the strip, in x} -body {
    ugard::reset
    ugard::tap -type n -length 1 -well 1 -dir v
    layer_rects nwell
} -result {{-67 -36 101 236}}

test tap-mcon-word {tap -mcon 2} -body {
    attempt {ugard::tap -type p -length 1 -mcon 2}
} -result {1 {ugard::tap: mcon=2 is above 1} 0}

test tap-unknown {tap with an unknown parameter} -body {
    attempt {ugard::tap -type p -length 1 -width 0.17}
} -result {1 {ugard::tap: unknown parameter 'width' (known: type, length, origin, dir, pitch, mcon, well)} 0}

test tap-contacts-2um {a 2.0 um tap at pitch 0.34 holds 5 licons (and 5 mcons with -mcon 1)} -body {
    ugard::reset
    set d [ugard::tap -type p -length 2.0 -pitch 0.34 -mcon 1]
    list [dict get $d contacts] [llength [layer_rects psubdiffcont]] [dict get $d mcons] [llength [layer_rects mcon]]
} -result {5 5 5 5}

test tap-contacts-placed {2.0 um tap: licons 0.34 apart, each at least licon.7 in from the ends} -body {
    ugard::reset
    ugard::tap -type p -length 2.0 -pitch 0.34
    set xs {}
    foreach c [layer_rects psubdiffcont] { lappend xs [lindex $c 0] }
    set steps {}
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] { lappend steps [expr {$b - $a}] }
    set last [lindex [layer_rects psubdiffcont] end]
    list [lsort -unique $steps] [expr {[lindex $xs 0] >= 24}] [expr {400 - [lindex $last 2] >= 24}]
} -result {68 1 1}

# Licons fit when 2 * licon.7 + licon.1 + (n - 1) * pitch <= length.
test tap-contacts-two {a 0.75 um tap at pitch 0.34 holds 2 licons} -body {
    ugard::reset
    dict get [ugard::tap -type n -length 0.75] contacts
} -result 2

test tap-contacts-one {a 0.745 um tap at pitch 0.34 holds 1 licon} -body {
    ugard::reset
    dict get [ugard::tap -type n -length 0.745] contacts
} -result 1

# -mcon 1 lays met1 over the mcons: m1.4 (0.03) across, m1.5 (0.06) past the end mcons, and
# at least m1.6 (0.083 um2); a probe found mcons with no met1 at all.
proc tap_met1 {args} {
    ugard::reset
    set d [ugard::tap {*}$args -mcon 1]
    set m [dict get $d terminals met1]
    lassign $m mx0 my0 mx1 my1
    set ms [layer_rects mcon]
    lassign [lindex $ms 0] ax0 ay0 - -
    lassign [lindex $ms end] - - bx1 by1
    set area [expr {($mx1 - $mx0) * ($my1 - $my0) * 0.005 * 0.005}]
    list [llength [layer_rects metal1]] [expr {$ax0 - $mx0}] [expr {$ay0 - $my0}] [expr {$mx1 - $bx1}] [expr {$my1 - $by1}] [expr {$area >= 0.083 - 1e-9}]
}

test tap-mcon-met1-h {a 2.0 um tap along x: met1 0.06 past the end mcons, 0.03 across} -body {
    tap_met1 -type p -length 2.0
} -result {1 18 6 18 6 1}

test tap-mcon-met1-v {a 2.0 um tap along y: the same, turned} -body {
    tap_met1 -type n -length 2.0 -dir v
} -result {1 6 18 6 18 1}

test tap-mcon-met1-area {a 0.415 um tap with one mcon: met1 lengthened to m1.6} -body {
    tap_met1 -type p -length 0.415 -dir v
} -result {1 6 20 6 20 1}

test tap-mcon-none {-mcon 0: no met1 and an empty met1 terminal} -body {
    ugard::reset
    set d [ugard::tap -type p -length 1]
    list [llength [layer_rects metal1]] [dict get $d terminals met1]
} -result {0 {}}

test tap-vertical {tap -dir v runs along y} -body {
    ugard::reset
    dict get [ugard::tap -type p -length 0.43 -dir v -origin {1 1}] terminals diff
} -result {200 200 234 286}

# =============================== frame =====================================================

test frame-width-2 {frame width 2 sites} -body {
    attempt {ugard::frame tcell 2 {}}
} -result {1 {ugard::frame: width=2 is below 4 sites (an n+ tap of 0.43 um, 0.505 um from each side)} 0}

# Three sites are 1.38 um; an n+ tap needs ntap_least_segment (0.43) with ntap_side_keepout
# (0.505) on each side, 1.44 um. No crossings at all is the most room a 3-site frame has.
test frame-width-3 {frame width 3 sites, one short of an n+ tap clear of both sides, fails} -body {
    attempt {ugard::frame tcell 3 {}}
} -result {1 {ugard::frame: width=3 is below 4 sites (an n+ tap of 0.43 um, 0.505 um from each side)} 0}

test frame-width-4 {frame width 4 sites (the least) passes, with no crossings} -body {
    passes {ugard::frame tcell 4 {}}
} -result ok

test frame-width-4 {frame width 4 passes} -body {
    passes {ugard::frame tcell 4 {}}
} -result ok

test frame-width-64 {frame width 64 passes} -body {
    passes {ugard::frame tcell 64 {}}
} -result ok

test frame-width-65 {frame width 65} -body {
    attempt {ugard::frame tcell 65 {}}
} -result {1 {ugard::frame: width=65 is above 64 sites} 0}

test frame-width-fraction {frame width 7.5} -body {
    attempt {ugard::frame tcell 7.5 {}}
} -result {1 {ugard::frame: width='7.5' is not a whole number of sites} 0}

test frame-width-word {frame width abc} -body {
    attempt {ugard::frame tcell abc {}}
} -result {1 {ugard::frame: width='abc' is not a whole number of sites} 0}

test frame-width-empty {frame width {}} -body {
    attempt {ugard::frame tcell {} {}}
} -result {1 {ugard::frame: width='' is not a whole number of sites} 0}

test frame-args-missing {frame without its crossings} -body {
    attempt {ugard::frame tcell 7}
} -result {1 {wrong # args: should be "ugard::frame cell width crossings ?arg ...?"} 0}

test frame-cell-name {frame with a cell name that is not one} -body {
    attempt {ugard::frame 1cell 7 {}}
} -result {1 {ugard::frame: cell='1cell' is not a cell name} 0}

# Left of the crossing the tap would run 0.505 to 0.77, shorter than 0.43: only the right one.
test frame-result {frame 7 sites with one crossing: its result} -body {
    ugard::reset
    ugard::frame tcell 7 {{1.0 1.17}}
} -result {width 3.220 height 5.440 crossings {{1.0 1.17}} ntaps {{1.400 2.635 2.715 2.805}} ptaps 0.145 upper_ptaps 0.145}

# --- crossings against the side edges (li.3 = 0.17) ------------------------------------------
test frame-crossing-left-near {crossing {0.1 0.27}, within li.3 of the left edge} -body {
    attempt {ugard::frame tcell 7 {{0.1 0.27}}}
} -result {1 {ugard::frame: crossing '0.1 0.27' comes within li.3 (0.17 um) of a side edge} 0}

test frame-crossing-left-step {crossing {0.165 0.335}, one step inside li.3 of the left edge} -body {
    attempt {ugard::frame tcell 7 {{0.165 0.335}}}
} -result {1 {ugard::frame: crossing '0.165 0.335' comes within li.3 (0.17 um) of a side edge} 0}

test frame-crossing-left-least {crossing {0.17 0.34}, li.3 from the left edge, passes} -body {
    passes {ugard::frame tcell 7 {{0.17 0.34}}}
} -result ok

test frame-crossing-right-least {crossing {2.88 3.05}, li.3 from the right edge of 3.22, passes} -body {
    passes {ugard::frame tcell 7 {{2.88 3.05}}}
} -result ok

test frame-crossing-right-step {crossing {2.885 3.055}, one step inside li.3 of the right edge} -body {
    attempt {ugard::frame tcell 7 {{2.885 3.055}}}
} -result {1 {ugard::frame: crossing '2.885 3.055' comes within li.3 (0.17 um) of a side edge} 0}

# --- crossings' own shape ----------------------------------------------------------------------
test frame-crossing-narrow {crossing 0.165 wide, narrower than li.1} -body {
    attempt {ugard::frame tcell 7 {{1.0 1.165}}}
} -result {1 {ugard::frame: crossing '1.0 1.165' is narrower than li.1 (0.17 um)} 0}

test frame-crossing-least-width {crossing 0.17 wide passes} -body {
    passes {ugard::frame tcell 7 {{1.0 1.17}}}
} -result ok

test frame-crossing-reversed {crossing {1.17 1.0}, its ends reversed} -body {
    attempt {ugard::frame tcell 7 {{1.17 1.0}}}
} -result {1 {ugard::frame: crossing '1.17 1.0' is narrower than li.1 (0.17 um)} 0}

test frame-crossing-one-number {crossing of one number} -body {
    attempt {ugard::frame tcell 7 {1.0}}
} -result {1 {ugard::frame: crossing '1.0' is not an extent {x0 x1} in um} 0}

test frame-crossing-words {crossing {a b}} -body {
    attempt {ugard::frame tcell 7 {{a b}}}
} -result {1 {ugard::frame: crossing 'a b' is not an extent {x0 x1} in um} 0}

test frame-crossing-flat {crossings written flat, {1.0 1.17} without its braces} -body {
    attempt {ugard::frame tcell 7 {1.0 1.17}}
} -result {1 {ugard::frame: crossing '1.0' is not an extent {x0 x1} in um} 0}

test frame-crossing-off-grid {crossing {1.0 1.1725}} -body {
    attempt {ugard::frame tcell 7 {{1.0 1.1725}}}
} -result {1 {ugard::frame: crossing '1.0 1.1725' is off the 0.005 um grid} 0}

test frame-crossings-order {crossings given right to left make the same frame as left to right} -body {
    ugard::reset
    set a [ugard::frame tcell 12 {{2.0 2.17} {3.2 3.6}}]
    set sa [lsort $::ugard::shapes]
    set ha $::ugard::frame_hints
    ugard::reset
    set b [ugard::frame tcell 12 {{3.2 3.6} {2.0 2.17}}]
    list [expr {$a eq $b}] [expr {$sa eq [lsort $::ugard::shapes]}] [expr {$ha eq $::ugard::frame_hints}]
} -result {1 1 1}

# --- room for an n+ tap (ntap_least_segment 0.43) --------------------------------------------
# In a 4-site frame (1.84 um) a crossing {x0 x1} leaves the left tap from 0.505 to x0 - 0.23
# and the right one from x1 + 0.23 to 1.335 (li.3, then licon.14 - li.3 + licon.5a).
test frame-ntap-left-least {4 sites, crossing {1.165 1.5}: a 0.43 um tap on the left passes} -body {
    ugard::reset
    dict get [ugard::frame tcell 4 {{1.165 1.5}}] ntaps
} -result {{0.505 2.635 0.935 2.805}}

test frame-ntap-left-short {4 sites, crossing {1.16 1.5}: 0.425 um on the left, none on the right} -body {
    ugard::reset
    ugard::frame tcell 4 {{1.16 1.5}}
} -returnCodes error -result {ugard::frame: crossings '{1.16 1.5}' leave no VPWR segment of 0.43 um for an n+ tap}

test frame-ntap-right-least {4 sites, crossing {0.34 0.675}: a 0.43 um tap on the right passes} -body {
    ugard::reset
    dict get [ugard::frame tcell 4 {{0.34 0.675}}] ntaps
} -result {{0.905 2.635 1.335 2.805}}

test frame-ntap-right-short {4 sites, crossing {0.34 0.68}: 0.425 um on the right, none on the left} -body {
    ugard::reset
    ugard::frame tcell 4 {{0.34 0.68}}
} -returnCodes error -result {ugard::frame: crossings '{0.34 0.68}' leave no VPWR segment of 0.43 um for an n+ tap}

test frame-ntap-none {4 sites, crossing {0.6 1.2} in the middle leaves no room on either side} -body {
    ugard::reset
    ugard::frame tcell 4 {{0.6 1.2}}
} -returnCodes error -result {ugard::frame: crossings '{0.6 1.2}' leave no VPWR segment of 0.43 um for an n+ tap}

test frame-ntap-none-paints-nothing {a frame that fails for want of n+ tap room leaves ::ugard::shapes empty} -body {
    attempt {ugard::frame tcell 4 {{0.6 1.2}}}
} -result {1 {ugard::frame: crossings '{0.6 1.2}' leave no VPWR segment of 0.43 um for an n+ tap} 0}

# The library's cell, drawn in tclsh from its layout script as it stands: its frame call and
# every primitive call in it must pass their checks.
test cell-ug_latp_1-draws {cells/ug_latp_1/ug_latp_1.tcl draws without error} -body {
    passes {
        source [file join $root cells ug_latp_1 ug_latp_1.tcl]
        ug_latp_1::draw
    }
} -result ok

# The VPWR li1 and the n+ taps' li1 lie on the VPWR line between the crossings; none may come
# within li.3 of a crossing, whatever the crossings (or the frame refuses them).
proc vpwr_li_clear {width crossings} {
    ugard::reset
    if {[catch {ugard::frame tcell $width $crossings} msg]} {
        return [expr {[string match "*crossing*" $msg] ? "refused" : "error: $msg"}]
    }
    set mid [ugard::i [ugard::t row_height]]
    set lh [expr {[ugard::i [ugard::t li_rail_width]] / 2}]
    set gap [ugard::ri li.3]
    set bad {}
    foreach r [layer_rects locali] {
        lassign $r x0 y0 x1 y1
        if {$y1 <= $mid - $lh || $y0 >= $mid + $lh} continue
        foreach c $crossings {
            set a [ugard::i [lindex $c 0]]
            set b [ugard::i [lindex $c 1]]
            if {!($x1 + $gap <= $a || $x0 >= $b + $gap)} {
                lappend bad [list $r $c]
            }
        }
    }
    return [expr {[llength $bad] ? "li1 within li.3 of a crossing: $bad" : "clear"}]
}

test frame-vpwr-clear-apart {crossings apart: the VPWR li1 keeps li.3 from each} -body {
    vpwr_li_clear 12 {{2.0 2.17} {3.2 3.6}}
} -result clear

test frame-vpwr-clear-overlapping {crossings {0.5 1.0} and {0.8 1.5} overlap: the VPWR li1 keeps li.3 from each, or the frame refuses them} -body {
    set r [vpwr_li_clear 7 {{0.5 1.0} {0.8 1.5}}]
    expr {$r in {clear refused} ? "ok" : $r}
} -result ok

test frame-vpwr-clear-nested {crossing {0.6 0.8} inside {0.5 1.5}: the VPWR li1 keeps li.3 from each, or the frame refuses them} -body {
    set r [vpwr_li_clear 7 {{0.5 1.5} {0.6 0.8}}]
    expr {$r in {clear refused} ? "ok" : $r}
} -result ok

# --- VPWR li1 pieces (probe case S4) ----------------------------------------------------------
# Each li1 piece on the VPWR line, as {x0 x1} in um: rectangles that overlap or touch are one.
proc vpwr_pieces {} {
    set mid [ugard::i [ugard::t row_height]]
    set rects {}
    foreach r [layer_rects locali] {
        lassign $r x0 y0 x1 y1
        if {$y0 <= $mid && $y1 >= $mid} { lappend rects [list $x0 $x1] }
    }
    set pieces {}
    foreach r [lsort -integer -index 0 $rects] {
        lassign $r a b
        if {[llength $pieces] && $a <= [lindex $pieces end 1]} {
            lset pieces end 1 [expr {max([lindex $pieces end 1], $b)}]
        } else {
            lappend pieces [list $a $b]
        }
    }
    set out {}
    foreach p $pieces { lappend out [list [format %.3f [ugard::um [lindex $p 0]]] [format %.3f [ugard::um [lindex $p 1]]]] }
    return $out
}

test frame-vpwr-no-stub-left {4 sites, crossing {1.165 1.5}: the 0.17 um piece right of it (no tap, no mcon) is not laid} -body {
    ugard::reset
    ugard::frame c_f05 4 {{1.165 1.5}}
    vpwr_pieces
} -result {{0.000 0.995}}

test frame-vpwr-no-stub-right {4 sites, crossing {0.34 0.675}: the 0.17 um piece left of it is not laid} -body {
    ugard::reset
    ugard::frame c_f07 4 {{0.34 0.675}}
    vpwr_pieces
} -result {{0.845 1.840}}

# A piece with an mcon and no tap is laid when it is li.6 / 0.17 = 0.33 um long or more:
# crossings {0.17 0.34} and {1.0 1.17} leave 0.51 to 0.83, and {1.01 1.18} 0.51 to 0.84.
test frame-vpwr-mcon-piece {12 sites: a piece 0.32 um long with the mcon at 0.69 is dropped (li.6), one 0.33 um long is kept} -body {
    ugard::reset
    ugard::frame tcell 12 {{0.17 0.34} {1.0 1.17}}
    set a [lindex [vpwr_pieces] 0]
    ugard::reset
    ugard::frame tcell 12 {{0.17 0.34} {1.01 1.18}}
    list $a [lindex [vpwr_pieces] 0]
} -result {{1.340 5.520} {0.510 0.840}}

# --- p+ tap sites ----------------------------------------------------------------------------
test frame-ptaps-empty {frame -ptaps {}} -body {
    attempt {ugard::frame tcell 7 {} -ptaps {}}
} -result {1 {ugard::frame: ptaps is empty; each VGND edge needs a p+ tap} 0}

test frame-ptaps-past-end {frame of 7 sites, -ptaps {7}} -body {
    attempt {ugard::frame tcell 7 {} -ptaps {7}}
} -result {1 {ugard::frame: ptap site '7' is outside 0 to 6} 0}

test frame-ptaps-last {frame of 7 sites, -ptaps {6} passes} -body {
    passes {ugard::frame tcell 7 {} -ptaps {6}}
} -result ok

test frame-ptaps-negative {frame -ptaps {-1}} -body {
    attempt {ugard::frame tcell 7 {} -ptaps {-1}}
} -result {1 {ugard::frame: ptap site '-1' is outside 0 to 6} 0}

test frame-ptaps-word {frame -ptaps {a}} -body {
    attempt {ugard::frame tcell 7 {} -ptaps {a}}
} -result {1 {ugard::frame: ptap site 'a' is outside 0 to 6} 0}

test frame-ptaps-first {frame of 7 sites, -ptaps {0} passes} -body {
    passes {ugard::frame tcell 7 {} -ptaps {0}}
} -result ok

test frame-ptaps-order {-ptaps {6 0} and {0 6} make the same shapes and implant hints} -body {
    ugard::reset
    ugard::frame tcell 7 {} -ptaps {0 6}
    set sa [lsort $::ugard::shapes]
    set ha $::ugard::frame_hints
    ugard::reset
    ugard::frame tcell 7 {} -ptaps {6 0}
    list [expr {$sa eq [lsort $::ugard::shapes]}] [expr {$ha eq $::ugard::frame_hints}]
} -result {1 1}

test frame-ptaps-columns {-ptaps {0 6}: two p+ taps at each VGND edge, centred on their sites' tracks} -body {
    ugard::reset
    set f [ugard::frame tcell 7 {} -ptaps {0 6}]
    list [dict get $f ptaps] [llength [layer_rects psubdiff]]
} -result {{0.145 2.905} 4}

test frame-upper-ptaps {-upper_ptaps {6}: the lower half's p+ tap in site 0, the upper half's in site 6} -body {
    ugard::reset
    set f [ugard::frame tcell 7 {} -upper_ptaps {6}]
    set H [ugard::i 5.44]
    set lower {}
    set upper {}
    foreach r [layer_rects psubdiff] {
        lassign $r x0 y0 x1 y1
        if {$y1 < $H / 2} { lappend lower [format %.3f [ugard::um $x0]] } else { lappend upper [format %.3f [ugard::um $x0]] }
    }
    list [dict get $f ptaps] [dict get $f upper_ptaps] $lower $upper
} -result {0.145 2.905 0.145 2.905}

test frame-upper-ptaps-empty {frame -upper_ptaps {}} -body {
    attempt {ugard::frame tcell 7 {} -upper_ptaps {}}
} -result {1 {ugard::frame: upper_ptaps is empty; each VGND edge needs a p+ tap} 0}

test frame-upper-ptaps-past-end {frame of 7 sites, -upper_ptaps {7}} -body {
    attempt {ugard::frame tcell 7 {} -upper_ptaps {7}}
} -result {1 {ugard::frame: upper ptap site '7' is outside 0 to 6} 0}

test frame-upper-ptaps-word {frame -upper_ptaps {a}} -body {
    attempt {ugard::frame tcell 7 {} -upper_ptaps {a}}
} -result {1 {ugard::frame: upper ptap site 'a' is outside 0 to 6} 0}

test frame-unknown-option {frame with an unknown option} -body {
    attempt {ugard::frame tcell 7 {} -ntaps {0}}
} -result {1 {ugard::frame: unknown parameter 'ntaps' (known: ptaps, upper_ptaps)} 0}

test frame-option-no-value {frame with -ptaps and no value} -body {
    attempt {ugard::frame tcell 7 {} -ptaps}
} -result {1 {ugard::frame: parameters come in -key value pairs, got '-ptaps'} 0}

# =============================== measure ===================================================

test measure-keeps-nothing {ugard::measure returns the drawing's result and keeps none of its shapes} -body {
    ugard::reset
    ugard::tap -type p -length 1
    set before $::ugard::shapes
    set d [ugard::measure {ugard::nfet -w 0.42 -nf 2}]
    list [dict get $d bbox] [expr {$::ugard::shapes eq $before}] [ugard::in_magic]
} -result {{0 -26 222 110} 1 0}

test measure-error {an error inside ugard::measure comes out, and the shapes are restored} -body {
    ugard::reset
    ugard::tap -type p -length 1
    set before $::ugard::shapes
    set code [catch {ugard::measure {ugard::nfet -w 0.42; ugard::nfet -w 0.1}} msg]
    list $code $msg [expr {$::ugard::shapes eq $before}] $::ugard::measuring
} -result {1 {ugard::nfet: w=0.1 is below 0.36 um} 1 0}

# =============================== pcon ======================================================
test pcon-li-follows {ugard::pcon 1 1 h: poly and li1 both long along x} -body {
    ugard::reset
    ugard::pcon 1 1 h
    list [layer_rects poly] [layer_rects locali]
} -result {{{167 173 233 227}} {{167 183 233 217}}}

test pcon-li-axis {ugard::pcon 1 1 h v: poly long along x, li1 long along y} -body {
    ugard::reset
    ugard::pcon 1 1 h v
    list [layer_rects poly] [layer_rects locali]
} -result {{{167 173 233 227}} {{183 167 217 233}}}

test pcon-li-axis-bad {a li1 axis that is neither v nor h fails before painting} -body {
    attempt {ugard::pcon 1 1 v x}
} -result {1 {ugard::pcon: li_axis='x' is not v or h} 0}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
