source [file join [file dirname [file normalize [info script]]] liberty.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh char/write_lib.tcl CORNER OUT.lib DICT ..."
    exit 1
}
set files [lassign $argv corner_name out]

try {
    set cells {}
    foreach file $files {
        if {[catch {open $file r} chan]} {
            error "cannot read results dict $file: $chan"
        }
        set results [read $chan]
        close $chan
        if {[catch {dict get $results corner name} name]} {
            error "$file is not a results dict with a corner name"
        }
        if {$name ne $corner_name} {
            error "$file is of corner $name, not $corner_name"
        }
        lappend cells $results
    }
    char::liberty::write $out ugard__$corner_name [dict get [lindex $cells 0] corner] $cells
} on error {msg} {
    puts stderr "write_lib: $msg"
    exit 1
}
