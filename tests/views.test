# ugard: the committed LEF views against the template: every cell is a whole number of
# sites wide and the template's height tall, on the site ugard_dbl; the site LEF is the
# template's. Run from the repository root: tclsh tests/views.test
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
    set f [open $lef r]; set text [read $f]; close $f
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

test site-lef "lef/ugard_dbl.lef is the template's site" -body {
    set f [open [file join $root lef ugard_dbl.lef] r]; set text [read $f]; close $f
    regexp {SITE\s+(\S+).*CLASS\s+(\S+)\s*;.*SYMMETRY\s+([^;]+);.*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> s c sym w h
    list $s $c [string trim $sym] [expr {abs($w - [ugard::t site_width]) < 1e-9}] [expr {abs($h - [ugard::t height]) < 1e-9}]
} -result [list ugard_dbl CORE {X Y} 1 1]

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
