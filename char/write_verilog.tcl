source [file join [file dirname [file normalize [info script]]] verilog.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/write_verilog.tcl CELL LIBFILE OUT.v"
    exit 1
}
lassign $argv cell libfile out

try {
    char::verilog::write $out $cell $libfile
} on error {msg} {
    puts stderr "write_verilog: $msg"
    exit 1
}
