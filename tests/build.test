package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
set magic [expr {[info exists ::env(MAGIC)] ? $::env(MAGIC) : "magic"}]
set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
set magicrc [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build tests]
file mkdir $scratch

# run_in DIR CMD...: run CMD with DIR as the working directory, stdin from /dev/null, stdout
# and stderr together; return {exit-status output}. UGARD_CELL comes from ::env as set by
# the caller. Runs under coreutils `timeout` (120 s) where it exists, so that a Magic that
# waits for input ends instead of hanging the test run.
proc run_in {dir args} {
    set t [auto_execok timeout]
    if {$t ne ""} { set args [list {*}$t 120 {*}$args] }
    set old [pwd]
    cd $dir
    set code [catch {exec {*}$args < /dev/null 2>@1} out opts]
    cd $old
    if {!$code} { return [list 0 $out] }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
    # the command could not be started, or died of a signal: not a pass
    return [list "failed to run ($ec)" $out]
}

# build CELL DIR ?ARG?: run the driver the way the Makefile does, with UGARD_CELL=CELL (or
# without UGARD_CELL when CELL is ""), in DIR, and HOME an empty folder of its own under
# DIR/build (Magic stops at start-up without a HOME); ARG is passed after the script.
proc build {cell dir args} {
    set saved [array get ::env UGARD_CELL]
    set savedhome [array get ::env HOME]
    unset -nocomplain ::env(UGARD_CELL)
    if {$cell ne ""} { set ::env(UGARD_CELL) $cell }
    set ::env(HOME) [file join [file normalize $dir] build magic_home]
    file mkdir $::env(HOME)
    try {
        return [run_in $dir $::magic -dnull -noconsole -rcfile $::magicrc tcl/build_cell.tcl {*}$args]
    } finally {
        unset -nocomplain ::env(UGARD_CELL) ::env(HOME)
        array set ::env $saved
        array set ::env $savedhome
    }
}

# A fresh run directory under build/tests/: cells/CELL/CELL.tcl copied from tests/cases/CELL/,
# and tcl linked to the repository's tcl/ for the driver and the package.
proc run_dir {cell} {
    set dir [file join $::scratch ${cell}_run]
    file delete -force $dir
    file mkdir [file join $dir cells $cell]
    file copy [file join $::cases $cell $cell.tcl] [file join $dir cells $cell $cell.tcl]
    file link -symbolic [file join $dir tcl] [file join $::root tcl]
    return $dir
}

# The build tree outside build/tests/: every file with its size and modification time.
proc build_tree {} {
    set out {}
    set todo [list [file join $::root build]]
    while {[llength $todo]} {
        set d [lindex $todo 0]
        set todo [lrange $todo 1 end]
        foreach f [lsort [glob -nocomplain -directory $d *]] {
            if {$f eq $::scratch} continue
            if {[file isdirectory $f]} {
                lappend todo $f
            } else {
                file stat $f st
                lappend out [list $f $st(size) $st(mtime)]
            }
        }
    }
    return $out
}

# --- What the tests need -------------------------------------------------------------------

test magic-found {Magic is installed} -body {
    expr {[auto_execok $magic] ne "" ? "found" : "no '$magic' on PATH"}
} -result found

test magicrc-found {the sky130A magicrc is under PDK_ROOT} -body {
    expr {[file readable $magicrc] ? "found" : "cannot read '$magicrc' (PDK_ROOT='$pdk_root')"}
} -result found

# --- (a) a cell with no source -------------------------------------------------------------

test missing-source {UGARD_CELL=nokitcell_missing: the driver exits non-zero and names the missing source} -body {
    lassign [build nokitcell_missing $root] rc out
    list [expr {$rc ne "0"}] \
        [string match "*build_cell: missing cell source cells/nokitcell_missing/nokitcell_missing.tcl*" $out] \
        [file exists [file join $root build gds nokitcell_missing.gds]]
} -result {1 1 0}

test missing-source-argv {a cell named on the command line, without UGARD_CELL, is not taken (Magic's argv is its whole command line): the driver says no cell is named} -body {
    lassign [build "" $root nokitcell_missing] rc out
    list [expr {$rc ne "0"}] [string match "*build_cell: no cell named (set UGARD_CELL)*" $out]
} -result {1 1}

test no-cell-named {no UGARD_CELL and no cell on the command line: the driver says no cell is named} -body {
    lassign [build "" $root] rc out
    set line [lsearch -inline -glob [split $out \n] "build_cell:*"]
    list [expr {$rc ne "0"}] $line
} -result {1 {build_cell: no cell named (set UGARD_CELL)}}

# --- (b) a bad primitive parameter -----------------------------------------------------------

test bad-parameter {badcell (nfet w=0.30): the build stops with the primitive's message and writes no GDS or LEF} -body {
    set dir [run_dir badcell]
    lassign [build badcell $dir] rc out
    list [expr {$rc ne "0"}] \
        [string match "*build_cell: ugard::nfet: w=0.30 is below 0.36 um*" $out] \
        [file exists [file join $dir build gds badcell.gds]] \
        [file exists [file join $dir build lef badcell.lef]] \
        [file exists [file join $root build gds badcell.gds]]
} -result {1 1 0 0 0}

# The same cell at the least width, built the same way: the run above failed for its
# parameter, not for the way it was run.
test good-parameter {goodcell (nfet w=0.36), built the same way, writes its GDS and LEF} -body {
    set dir [run_dir goodcell]
    lassign [build goodcell $dir] rc out
    set gds [file join $dir build gds goodcell.gds]
    set lef [file join $dir build lef goodcell.lef]
    set r [list $rc [expr {[file exists $gds] && [file size $gds] > 0}] \
        [expr {[file exists $lef] && [file size $lef] > 0}]]
    if {$r ne {0 1 1}} { lappend r [join [lrange [split $out \n] end-5 end] \n] }
    set r
} -result {0 1 1}

# --- (c) make with a cell that has no source ---------------------------------------------------

test make-missing-cell {make CELLS=nokitcell_missing views fails, names cells/nokitcell_missing/, and leaves build/ as it was} -body {
    set before [build_tree]
    lassign [run_in $root make CELLS=nokitcell_missing views] rc out
    set after [build_tree]
    list [expr {$rc ne "0"}] [string match "*cells/nokitcell_missing/*" $out] [expr {$before eq $after}]
} -result {1 1 1}

test make-missing-cell-gds {make CELLS=nokitcell_missing build/gds/nokitcell_missing.gds fails and names the missing layout script} -body {
    set before [build_tree]
    lassign [run_in $root make CELLS=nokitcell_missing build/gds/nokitcell_missing.gds] rc out
    set after [build_tree]
    list [expr {$rc ne "0"}] [string match "*cells/nokitcell_missing/nokitcell_missing.tcl*" $out] [expr {$before eq $after}]
} -result {1 1 1}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
