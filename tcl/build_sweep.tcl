proc build_sweep_fail {msg} {
    puts stderr "build_sweep: $msg"
    exit 1
}
if {[catch {
    lappend auto_path [file normalize tcl]
    package require ugard
    source tests/cases/pcell_sweep.tcl
    file mkdir build/pcells/gds
    foreach cell [pcell_sweep::cells] {
        load $cell
        select top cell
        erase
        ugard::reset
        pcell_sweep::draw $cell
        select top cell
        gds write build/pcells/gds/$cell.gds
    }
} err]} {
    build_sweep_fail $err
}
quit -noprompt
