package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ugard
set cases [file join $here cases views]

# lef_frame LEF MACRO: {sites height site} of a macro, or an error naming what is wrong.
proc lef_frame {lef macro} {
    lassign [ugard::lef_size $lef $macro] w h
    set n [ugard::sites_of $w]
    if {abs($h - [ugard::t height]) > 0.0005} {
        error "$macro is $h um tall, not [ugard::t height]"
    }
    set text [join [ugard::_lines views $lef] \n]
    if {![regexp {\n\s*SITE\s+(\S+)\s*;} $text -> site]} {
        error "$macro names no SITE"
    }
    return [list $n $h $site]
}

test sites-of-7 "3.22 um is 7 sites" -body { ugard::sites_of 3.22 } -result 7
test sites-of-off "3.225 um is not a whole number of sites" -body {
    ugard::sites_of 3.225
} -returnCodes error -result "ugard::sites_of: 3.225 um is not a whole number of 0.46 um sites"
test sites-of-garbled "a word is not a width" -body {
    ugard::sites_of 3.2x
} -returnCodes error -result "ugard::sites_of: '3.2x' is not a width"
test sites-of-zero "0 is not a width" -body {
    ugard::sites_of 0
} -returnCodes error -result "ugard::sites_of: '0' is not a width"

test frame-off-grid "a LEF 0.005 um off the site grid fails" -body {
    lef_frame [file join $cases off-grid.lef] ug_cell
} -returnCodes error -match glob -result "*3.225 um is not a whole number*"
test frame-single-height "a single-height LEF fails" -body {
    lef_frame [file join $cases single-height.lef] ug_cell
} -returnCodes error -result "ug_cell is 2.720 um tall, not 5.44"

foreach lef [lsort [glob -directory [file join $root lef] *.lef]] {
    set cell [file rootname [file tail $lef]]
    if {$cell eq [ugard::t site_name]} continue
    test committed-$cell "lef/$cell.lef: whole sites, the template's height, site ugard_dbl" -body {
        lassign [lef_frame $lef $cell] n h site
        list [expr {$n >= 1}] $site
    } -result [list 1 [ugard::t site_name]]
}

# pin_crossings LEF MACRO PIN: the hd li1 track crossings (x = 0.23 + 0.46 k, y = 0.17 +
# 0.34 j) whose whole li1-wide square (0.17 um, an mcon's landing) the pin's li1 RECTs cover
# together (Magic writes a pin's polygon as several RECTs); an error if the pin has no li1
# RECT. Only RECTs spanning the square's whole width count, so the answer errs short.
proc pin_crossings {lef macro pin} {
    set lines [ugard::_lines views $lef]
    set inm 0; set inp 0; set layer ""; set rects {}
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        switch -- [lindex $w 0] {
            MACRO { set inm [expr {[lindex $w 1] eq $macro}] }
            PIN { if {$inm} { set inp [expr {[lindex $w 1] eq $pin}] } }
            LAYER { set layer [lindex $w 1] }
            RECT { if {$inm && $inp && $layer eq "li1"} { lappend rects [lrange $w 1 4] } }
            END { if {[lindex $w 1] eq $pin} { set inp 0 } }
        }
    }
    if {![llength $rects]} { error "$macro has no li1 RECT in PIN $pin" }
    set h [expr {[ugard::rule li.1] / 2}]
    set out {}
    set xmax 0
    foreach r $rects { set xmax [expr {max($xmax, [lindex $r 2])}] }
    for {set k 0} {[ugard::track_x $k] < $xmax} {incr k} {
        set x [ugard::track_x $k]
        # y-extents of the RECTs that span the square's width, merged
        set ys {}
        foreach r $rects {
            lassign $r x0 y0 x1 y1
            if {$x - $h >= $x0 - 1e-6 && $x + $h <= $x1 + 1e-6} { lappend ys [list $y0 $y1] }
        }
        if {![llength $ys]} continue
        set merged {}
        foreach iv [lsort -real -index 0 $ys] {
            lassign $iv a b
            if {[llength $merged] && $a <= [lindex $merged end 1] + 1e-6} {
                lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
            } else {
                lappend merged [list $a $b]
            }
        }
        foreach iv $merged {
            lassign $iv a b
            for {set j 0} {[ugard::track_y $j] < $b} {incr j} {
                set y [ugard::track_y $j]
                if {$y - $h >= $a - 1e-6 && $y + $h <= $b + 1e-6} {
                    lappend out [list [format %.2f $x] [format %.2f $y]]
                }
            }
        }
    }
    return [lsort -unique $out]
}

test pin-off-track "a pin 0.005 um short of the crossing (0.69, 0.85) holds none" -body {
    pin_crossings [file join $cases pin-off-track.lef] ug_cell A
} -result {}

test pin-two-rects "a crossing covered only by two RECTs together counts" -body {
    pin_crossings [file join $cases pin-two-rects.lef] ug_cell A
} -result {{0.69 0.85}}

test pin-missing "a pin that is not in the LEF fails" -body {
    pin_crossings [file join $cases pin-off-track.lef] ug_cell B
} -returnCodes error -result "ug_cell has no li1 RECT in PIN B"

foreach {cell pins} {ug_latp_1 {D GATE Q}} {
    foreach pin $pins {
        test pins-$cell-$pin "lef/$cell.lef: pin $pin holds a whole hd li1 track crossing" -body {
            expr {[llength [pin_crossings [file join $root lef $cell.lef] $cell $pin]] > 0}
        } -result 1
    }
}

test site-lef "lef/ugard_dbl.lef is the template's site" -body {
    set text [join [ugard::_lines views [file join $root lef ugard_dbl.lef]] \n]
    regexp {SITE\s+(\S+).*CLASS\s+(\S+)\s*;.*SYMMETRY\s+([^;]+);.*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> s c sym w h
    list $s $c [string trim $sym] [expr {abs($w - [ugard::t site_width]) < 1e-9}] [expr {abs($h - [ugard::t height]) < 1e-9}]
} -result [list ugard_dbl CORE {X Y} 1 1]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
