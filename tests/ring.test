package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ugard

proc attempt {script} {
    ugard::reset
    set code [catch {uplevel 1 $script} res]
    return [list $code $res [llength $::ugard::shapes]]
}

proc passes {script} {
    ugard::reset
    if {[catch {uplevel 1 $script} res]} { return "error: $res" }
    if {![llength $::ugard::shapes]} { return "no shapes recorded" }
    return ok
}

proc layer_rects {layer} {
    set out {}
    foreach s $::ugard::shapes {
        if {[lindex $s 0] eq $layer} { lappend out [lrange $s 1 end] }
    }
    return $out
}

# Least gap between any two rectangles of a list (internal units), by their x or y gap.
proc least_gap {rects} {
    set least 1e9
    foreach a $rects {
        foreach b $rects {
            if {$a eq $b} continue
            lassign $a ax0 ay0 ax1 ay1
            lassign $b bx0 by0 bx1 by1
            set gx [expr {max($bx0 - $ax1, $ax0 - $bx1)}]
            set gy [expr {max($by0 - $ay1, $ay0 - $by1)}]
            set least [expr {min($least, max($gx, $gy))}]
        }
    }
    return $least
}

# How far the rectangle OUT reaches past IN on each side {left bottom right top}.
proc margins {in out} {
    lassign $in a b c d
    lassign $out e f g h
    list [expr {$a - $e}] [expr {$b - $f}] [expr {$g - $c}] [expr {$h - $d}]
}

# ---- PARAMETERS ----
# The inner box holds a licon on each side, licon.2 clear of both inner corners:
# 2 * 0.17 + 0.17 = 0.51 um.
test ring-inner-least {inner 0.51 x 0.51 passes} -body {
    passes {ugard::guard_ring -type p -inner {0 0 0.51 0.51}}
} -result ok

test ring-inner-narrow {inner 0.505 wide, one step under 0.51} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 0.505 0.51}}
} -result {1 {ugard::guard_ring: inner=0 0 0.505 0.51 is 0.505 x 0.510 um, under 0.510 um a side} 0}

test ring-inner-short {inner 0.505 tall, one step under 0.51} -body {
    attempt {ugard::guard_ring -type n -inner {0 0 0.51 0.505}}
} -result {1 {ugard::guard_ring: inner=0 0 0.51 0.505 is 0.510 x 0.505 um, under 0.510 um a side} 0}

test ring-inner-reversed {inner with its corners swapped} -body {
    attempt {ugard::guard_ring -type p -inner {1 1 0 0}}
} -result {1 {ugard::guard_ring: inner=1 1 0 0 is -1.000 x -1.000 um, under 0.510 um a side} 0}

test ring-inner-three {inner of three numbers} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1}}
} -result {1 {ugard::guard_ring: inner='0 0 1' is not a box {x0 y0 x1 y1}} 0}

test ring-inner-word {inner holding a word} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 top}}
} -result {1 {ugard::guard_ring: inner='0 0 1 top' is not a box of numbers} 0}

test ring-inner-nan {inner holding NaN} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 NaN}}
} -result {1 {ugard::guard_ring: inner='0 0 1 NaN' is not a box of numbers} 0}

test ring-inner-off-grid {inner off the grid} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 1.0025}}
} -result {1 {ugard::guard_ring: inner=0 0 1 1.0025 is off the 0.005 um grid} 0}

test ring-inner-most {inner 200 um a side passes} -body {
    passes {ugard::guard_ring -type p -inner {0 0 200 200} -met1 0}
} -result ok

test ring-inner-too-big {inner 200.005 um wide} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 200.005 1}}
} -result {1 {ugard::guard_ring: inner=0 0 200.005 1 is over 200 um a side} 0}

test ring-inner-missing {no inner box} -body {
    attempt {ugard::guard_ring -type p}
} -result {1 {ugard::guard_ring: missing parameter 'inner'} 0}

test ring-type-missing {no type} -body {
    attempt {ugard::guard_ring -inner {0 0 1 1}}
} -result {1 {ugard::guard_ring: missing parameter 'type'} 0}

test ring-type-word {type q} -body {
    attempt {ugard::guard_ring -type q -inner {0 0 1 1}}
} -result {1 {ugard::guard_ring: type='q' is not one of p, n} 0}

test ring-width-below {width 0.165, one step under licon.1} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 1} -width 0.165}
} -result {1 {ugard::guard_ring: width=0.165 is below 0.17 um} 0}

test ring-width-least {width 0.17 passes} -body {
    passes {ugard::guard_ring -type p -inner {0 0 1 1} -width 0.17}
} -result ok

test ring-width-most {width 2.0 passes} -body {
    passes {ugard::guard_ring -type p -inner {0 0 1 1} -width 2.0}
} -result ok

test ring-width-above {width 2.005} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 1} -width 2.005}
} -result {1 {ugard::guard_ring: width=2.005 is above 2.0 um} 0}

test ring-met1-word {met1 2} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 1} -met1 2}
} -result {1 {ugard::guard_ring: met1=2 is above 1} 0}

test ring-unknown {an unknown parameter} -body {
    attempt {ugard::guard_ring -type p -inner {0 0 1 1} -pitch 0.34}
} -result {1 {ugard::guard_ring: unknown parameter 'pitch' (known: type, inner, width, met1)} 0}

# ---- GEOMETRY ----
test ring-diffusion {a p ring of width 0.3 around {0 0 1 1}: psubdiff from -0.3 to 1.3, no well} -body {
    ugard::reset
    set r [ugard::guard_ring -type p -inner {0 0 1 1} -width 0.3]
    list [dict get $r terminals outer] [llength [layer_rects psubdiff]] [llength [layer_rects nwell]]
} -result {{-60 -60 260 260} 4 0}

test ring-n-well {an n ring's well covers the ring and all inside it, difftap.10 (0.18) past the ring} -body {
    ugard::reset
    ugard::guard_ring -type n -inner {0 0 1 1} -width 0.3
    layer_rects nwell
} -result {{-96 -96 296 296}}

test ring-contacts-clear {the contact strips of two sides keep licon.2 (0.17) apart} -body {
    ugard::reset
    ugard::guard_ring -type p -inner {0 0 0.51 0.51}
    least_gap [layer_rects psubdiffcont]
} -result 34

test ring-contacts-inside {each contact strip lies inside the ring's diffusion, centred across it} -body {
    ugard::reset
    set r [ugard::guard_ring -type n -inner {0 0 1 1} -width 0.5]
    lindex [layer_rects nsubdiffcont] 0
} -result {34 -67 166 -33}

# The met1 loop is max(width, ct.1 + 2 m1.4 = 0.23): both orders.
test ring-met1-mcon-wins {width 0.17: the met1 loop is 0.23 wide, 0.03 past the ring on each side} -body {
    ugard::reset
    set r [ugard::guard_ring -type p -inner {0 0 1 1} -width 0.17]
    margins [dict get $r terminals outer] [list {*}[lrange [lindex [dict get $r terminals met1] 0] 0 1] {*}[lrange [lindex [dict get $r terminals met1] 1] 2 3]]
} -result {6 6 6 6}

test ring-met1-width-wins {width 0.3: the met1 loop is the ring's own width} -body {
    ugard::reset
    set r [ugard::guard_ring -type p -inner {0 0 1 1} -width 0.3]
    margins [dict get $r terminals outer] [list {*}[lrange [lindex [dict get $r terminals met1] 0] 0 1] {*}[lrange [lindex [dict get $r terminals met1] 1] 2 3]]
} -result {0 0 0 0}

test ring-met1-odd-width {width 0.175: the loop grows by a whole step on each side, keeping m1.4} -body {
    ugard::reset
    set r [ugard::guard_ring -type p -inner {0 0 1 1} -width 0.175]
    lindex [dict get $r terminals met1] 0
} -result {-41 -41 241 6}

# Every mcon lies inside the met1 loop by m1.4 (0.03) and inside the li1, and the mcons keep
# ct.2 (0.19) apart, for several sizes.
proc mcon_fit {args} {
    ugard::reset
    set r [ugard::guard_ring {*}$args]
    set m1 [dict get $r terminals met1]
    set li [dict get $r terminals li1]
    set bad {}
    foreach m [layer_rects mcon] {
        lassign $m x0 y0 x1 y1
        set ok_li 0
        foreach r2 $li {
            lassign $r2 a b c d
            if {$x0 >= $a && $y0 >= $b && $x1 <= $c && $y1 <= $d} { set ok_li 1 }
        }
        if {!$ok_li} { lappend bad "$m off li1" }
    }
    lassign [lindex $m1 0] ox0 oy0 - -
    lassign [lindex $m1 1] - - ox1 oy1
    foreach m [layer_rects mcon] {
        lassign $m x0 y0 x1 y1
        if {$x0 - $ox0 < 6 || $y0 - $oy0 < 6 || $ox1 - $x1 < 6 || $oy1 - $y1 < 6} { lappend bad "$m near the loop's outer edge" }
    }
    set g [least_gap [layer_rects mcon]]
    if {$g < 38} { lappend bad "mcons $g apart" }
    return [list [dict get $r mcons] [expr {[llength $bad] ? $bad : "fit"}]]
}

test ring-mcons-least {inner 0.51, width 0.17: two mcons on each of the bottom and top rows} -body {
    mcon_fit -type p -inner {0 0 0.51 0.51}
} -result {4 fit}

test ring-mcons-1um {inner 1 x 1, width 0.3: 4 on each row, 2 on each side} -body {
    mcon_fit -type n -inner {0 0 1 1} -width 0.3
} -result {12 fit}

# rows: -0.44 to 3.44 holds (3.88 - 0.17) / 0.36 + 1 = 11 mcons; sides: 0.19 to 0.61 holds 1
test ring-mcons-oblong {inner 3 x 0.8, width 0.5: 11 on each row, 1 on each side} -body {
    mcon_fit -type p -inner {0 0 3 0.8} -width 0.5
} -result {24 fit}

test ring-no-met1 {-met1 0: no met1, no mcons} -body {
    ugard::reset
    set r [ugard::guard_ring -type p -inner {0 0 1 1} -met1 0]
    list [llength [layer_rects metal1]] [llength [layer_rects mcon]] [dict get $r mcons]
} -result {0 0 0}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
