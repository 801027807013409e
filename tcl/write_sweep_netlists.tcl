lappend auto_path [file normalize [file join [file dirname [info script]]]]
package require ugard
source [file join [file dirname [info script]] .. tests cases pcell_sweep.tcl]
if {[llength $argv] != 1} {
    puts stderr "usage: tclsh tcl/write_sweep_netlists.tcl OUTDIR"
    exit 2
}
set dir [lindex $argv 0]
file mkdir $dir
foreach cell [pcell_sweep::cells] {
    set f [open [file join $dir $cell.spice] w]
    puts -nonewline $f [pcell_sweep::reference $cell]
    close $f
}
