source [file join [file dirname [file normalize [info script]]] char.tcl]

proc char::main {argv} {
    variable root
    if {[llength $argv] != 2} {
        error "usage: tclsh char/main.tcl CELL CORNER"
    }
    lassign $argv cellname cornername
    set corner [char::corner $cornername]
    set netlist [file join $root build extracted $cellname.spice]
    set lef [file join $root build lef $cellname.lef]
    foreach {what path} [list "extracted netlist" $netlist LEF $lef] {
        if {![file readable $path]} {
            error "char: no $what $path (run signoff extract and make views first)"
        }
    }
    lassign [ugard::lef_size $lef $cellname] width height
    set folder [file join $root build char $cornername $cellname.run]
    file delete -force $folder

    set start [clock milliseconds]
    set results [char::characterise $cellname $corner $netlist $folder]
    dict set results area [format %.4f [expr {$width * $height}]]
    dict set results hashes [dict create netlist [char::hash::netlist $netlist] \
        inputs [char::hash::inputs $root [dict get $corner process] [char::hash::extra $corner]]]

    char::files::write [file join $root build char $cornername $cellname.dict] "$results\n"
    puts [format "char: %s at %s: %d trials in %.1f s; wrote %s" $cellname $cornername \
        [dict get $results trials] [expr {([clock milliseconds] - $start) / 1000.0}] \
        [file join build char $cornername $cellname.dict]]
}

if {[catch {char::main $argv} message]} {
    puts stderr $message
    exit 1
}
