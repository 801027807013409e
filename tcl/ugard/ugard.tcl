# ugard: a Tcl package for Magic 8.3 and sky130A that draws the primitives a cell designer
# keeps redrawing, and the double-height cells built from them.
namespace eval ugard {
    variable dir [file dirname [file normalize [info script]]]
}
foreach f {template.tcl rules.tcl base.tcl corners.tcl area.tcl fet.tcl tap.tcl wire.tcl frame.tcl} {
    source [file join $::ugard::dir $f]
}
package provide ugard 0.1
