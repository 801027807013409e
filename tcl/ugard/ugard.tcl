namespace eval ugard {
    variable dir [file dirname [file normalize [info script]]]
}
foreach f {template.tcl rules.tcl base.tcl corners.tcl area.tcl fet.tcl tap.tcl ring.tcl via.tcl wire.tcl frame.tcl} {
    source [file join $::ugard::dir $f]
}
package provide ugard 0.1
