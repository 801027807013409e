proc ugard_build_fail {msg} {
    puts stderr "build_cell: $msg"
    exit 1
}
if {[catch {
    set cell ""
    if {[info exists ::env(UGARD_CELL)]} { set cell $::env(UGARD_CELL) }
    if {$cell eq ""} { error "no cell named (set UGARD_CELL)" }
    set src [file join cells $cell $cell.tcl]
    if {![file readable $src]} { error "missing cell source $src for cell '$cell'" }
    lappend auto_path [file normalize tcl]
    package require ugard
    source $src
    ugard::reset
    ${cell}::draw
    select top cell
    file mkdir build/gds build/lef
    gds write build/gds/$cell.gds
    lef write build/lef/$cell.lef
} err]} {
    ugard_build_fail $err
}
quit -noprompt
