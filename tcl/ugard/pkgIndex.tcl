# ugard: package index. `lappend auto_path .../tcl` then `package require ugard`, in Magic
# (with the sky130A tech loaded) or in tclsh, where the primitives return their geometry
# without painting.
package ifneeded ugard 0.1 [list source [file join $dir ugard.tcl]]
