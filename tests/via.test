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

proc area_um2 {r} {
    lassign $r x0 y0 x1 y1
    expr {($x1 - $x0) * ($y1 - $y0) * 0.005 * 0.005}
}

# How far OUT reaches past IN on each side {left bottom right top}.
proc margins {in out} {
    lassign $in a b c d
    lassign $out e f g h
    list [expr {$a - $e}] [expr {$b - $f}] [expr {$g - $c}] [expr {$h - $d}]
}

# ---- PARAMETERS ----
test via-box-least {a box of 0.17 x 0.17 (ct.1) passes} -body {
    passes {ugard::via_stack -box {0 0 0.17 0.17}}
} -result ok

test via-box-narrow {a box 0.165 wide} -body {
    attempt {ugard::via_stack -box {0 0 0.165 0.17}}
} -result {1 {ugard::via_stack: box=0 0 0.165 0.17 is 0.165 x 0.170 um, under 0.17 um a side} 0}

test via-box-short {a box 0.165 tall} -body {
    attempt {ugard::via_stack -box {0 0 0.17 0.165}}
} -result {1 {ugard::via_stack: box=0 0 0.17 0.165 is 0.170 x 0.165 um, under 0.17 um a side} 0}

test via-box-missing {no box} -body {
    attempt {ugard::via_stack -to met2}
} -result {1 {ugard::via_stack: missing parameter 'box'} 0}

test via-box-garbled {a box of two numbers} -body {
    attempt {ugard::via_stack -box {0 0}}
} -result {1 {ugard::via_stack: box='0 0' is not a box {x0 y0 x1 y1}} 0}

test via-box-huge {a box 100.005 um long} -body {
    attempt {ugard::via_stack -box {0 0 100.005 0.17}}
} -result {1 {ugard::via_stack: box=0 0 100.005 0.17 is over 100 um a side} 0}

test via-to-word {to met3} -body {
    attempt {ugard::via_stack -box {0 0 1 1} -to met3}
} -result {1 {ugard::via_stack: to='met3' is not one of met1, met2} 0}

test via-rows-most {rows 64 passes in a box that holds them} -body {
    passes {ugard::via_stack -box {0 0 0.17 23.0} -rows 64}
} -result ok

test via-rows-above {rows 65} -body {
    attempt {ugard::via_stack -box {0 0 0.17 24} -rows 65}
} -result {1 {ugard::via_stack: rows=65 is above 64} 0}

test via-cols-negative {cols -1} -body {
    attempt {ugard::via_stack -box {0 0 1 1} -cols -1}
} -result {1 {ugard::via_stack: cols=-1 is below 0} 0}

# n mcons need 0.17 + (n - 1) 0.36 um of li1.
test via-rows-fit {rows 2 in a box 0.53 tall passes} -body {
    passes {ugard::via_stack -box {0 0 0.17 0.53} -rows 2}
} -result ok

test via-rows-short {rows 2 in a box 0.525 tall} -body {
    attempt {ugard::via_stack -box {0 0 0.17 0.525} -rows 2}
} -result {1 {ugard::via_stack: rows=2 needs 0.530 um of li1 for its mcons (ct.1, ct.2), the box gives 0.525 um} 0}

test via-cols-short {cols 3 in a box 0.885 wide} -body {
    attempt {ugard::via_stack -box {0 0 0.885 0.17} -cols 3}
} -result {1 {ugard::via_stack: cols=3 needs 0.890 um of li1 for its mcons (ct.1, ct.2), the box gives 0.885 um} 0}

# ---- GEOMETRY ----
test via-fill {rows and cols 0 fill the box: 0.17 x 1.0 holds 1 x 3 mcons, centred} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 1.0}]
    list [dict get $v mcons] [layer_rects mcon]
} -result {{3 1} {{0 11 34 45} {0 83 34 117} {0 155 34 189}}}

test via-met1-enclosure {met1 reaches m1.4 (0.03) past the mcons across and m1.5 (0.06) along the long axis} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 1.0}]
    margins {0 11 34 189} [dict get $v terminals met1]
} -result {6 18 6 18}

# A single mcon's met1 (0.23 x 0.29) is under m1.6 (0.083 um2): it is lengthened along the
# long axis, both ways, to 0.23 x 0.37.
test via-met1-area {one mcon: met1 lengthened to m1.6} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 0.17}]
    set m [dict get $v terminals met1]
    list $m [expr {[area_um2 $m] >= 0.083}]
} -result {{-20 -6 54 40} 1}

test via-met1-area-vertical {one mcon in a tall box: met1 lengthened along y} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 0.3}]
    set m [dict get $v terminals met1]
    list [expr {[lindex $m 2] - [lindex $m 0]}] [expr {[area_um2 $m] >= 0.083}]
} -result {46 1}

test via-met2 {to met2 on a 0.17 x 1.0 strip: 3 via1 areas of 0.26 at 0.32 pitch, met2 over them} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 1.0} -to met2]
    set vias [layer_rects via1]
    set sizes {}
    foreach r $vias { lassign $r a b c d; lappend sizes [list [expr {$c - $a}] [expr {$d - $b}]] }
    list [dict get $v vias] [lsort -unique $sizes] [expr {[lindex $vias 1 1] - [lindex $vias 0 1]}]
} -result {3 {{52 52}} 64}

# met2 reaches exactly 0.03 past the via1 areas along the axis (m2.5 - m2.4); met1 at least
# 0.03 (via.5a - via.4a), here more, since it also encloses the mcons by m1.5.
test via-met2-enclosure {met2 and met1 past the via1 areas} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 1.0} -to met2]
    set vias [layer_rects via1]
    set arr [list [lindex $vias 0 0] [lindex $vias 0 1] [lindex $vias end 2] [lindex $vias end 3]]
    list [margins $arr [dict get $v terminals met2]] [margins $arr [dict get $v terminals met1]]
} -result {{0 6 0 6} {0 17 0 17}}

test via-met2-area {one via: met2 0.26 x 0.32 already meets m2.6 (0.0676)} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 0.17 0.17} -to met2]
    set m [dict get $v terminals met2]
    list [expr {[lindex $m 2] - [lindex $m 0]}] [expr {[lindex $m 3] - [lindex $m 1]}] [expr {[area_um2 $m] >= 0.0676}]
} -result {64 52 1}

test via-met1-only {to met1: no via1, no met2} -body {
    ugard::reset
    set v [ugard::via_stack -box {0 0 1 1}]
    list [llength [layer_rects via1]] [llength [layer_rects metal2]] [dict get $v terminals met2]
} -result {0 0 {}}

# ugard::_least_area lengthens along the axis it is given, by an even number of steps.
test least-area-x {a 0.1 x 0.1 um rectangle grown along x to m2.6 (0.0676 um2): 0.68 um long} -body {
    ugard::_least_area {0 0 20 20} 0.0676 1
} -result {-58 0 78 20}

test least-area-y {the same along y} -body {
    ugard::_least_area {0 0 20 20} 0.0676 0
} -result {0 -58 20 78}

test least-area-met {a rectangle that meets the area is returned as it is} -body {
    ugard::_least_area {0 0 60 60} 0.083 1
} -result {0 0 60 60}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
