package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
source [file join $root char hash.tcl]
source [file join $root char liberty.tcl]
package require sha256

set work [file join $root build libtest hash]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

proc slurp {path} {
    set chan [open $path]
    set text [read $chan]
    close $chan
    return $text
}

proc spit {path text} {
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# A copy of the characteriser's sources: char/*.tcl, tcl/ugard/corners.tcl and template.tcl.
proc copy_root {name} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir [file join $copy char] [file join $copy tcl ugard]
    foreach f [glob -directory [file join $::root char] *.tcl] {
        file copy $f [file join $copy char]
    }
    file copy [file join $::root tcl ugard corners.tcl] [file join $::root tcl ugard template.tcl] \
        [file join $copy tcl ugard]
    return $copy
}

# Replaces the first FROM with TO in file PATH; fails if FROM is not there.
proc edit {path from to} {
    set text [slurp $path]
    set at [string first $from $text]
    if {$at < 0} {
        error "no '$from' in $path"
    }
    spit $path [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
}

# Sets slew_derate in the copy's char/settings.tcl to 0.987.
proc change_setting {copy} {
    set path [file join $copy char settings.tcl]
    if {![regsub {(slew_derate\s+)[0-9.]+} [slurp $path] {\10.987} text]} {
        error "no slew_derate in $path"
    }
    spit $path $text
}

set tt {name tt_025C_1v80 process tt vdd 1.8 temp 25}

# A lib of the good dict with the hashes of netlist NETLIST and of the sources under SOURCES.
proc hashed_lib {path netlist sources} {
    set d [slurp [case good.dict]]
    dict set d hashes [dict create netlist [char::hash::netlist $netlist] \
        inputs [char::hash::corner_inputs $sources $::tt]]
    char::liberty::write $path ugard__tt_025C_1v80 [dict get $d corner] [list $d]
    return $path
}

# ---- NETLIST ----
test netlist-sha256 {the netlist hash is the file's sha256} -body {
    expr {[char::hash::netlist [case ug_fake_1.spice]] eq [sha2::sha256 -hex -file [case ug_fake_1.spice]]}
} -result 1

test netlist-one-character {a copy changed in one character has another hash} -body {
    set copy [file join $work changed.spice]
    file copy -force [case ug_fake_1.spice] $copy
    edit $copy W=0.65 W=0.66
    expr {[char::hash::netlist $copy] ne [char::hash::netlist [case ug_fake_1.spice]]}
} -result 1

test netlist-missing {a missing netlist} -body {
    char::hash::netlist [file join $work no-such.spice]
} -returnCodes error -result "no netlist [file join $work no-such.spice]"

test netlist-empty {an empty netlist} -body {
    spit [file join $work empty.spice] ""
    char::hash::netlist [file join $work empty.spice]
} -returnCodes error -result "netlist [file join $work empty.spice] is empty"

# ---- MODEL FILES ----
test models-tt {the tt section's model files, followed through their own includes, each once} -body {
    set files [char::hash::models tt]
    set kit [file join $::env(PDK_ROOT) sky130A]
    list [string map [list $kit/ {}] [lindex $files 0]] \
        [expr {[file join $kit libs.ref sky130_fd_pr spice sky130_fd_pr__special_nfet_01v8__tt.pm3.spice] in $files}] \
        [expr {[llength $files] == [llength [lsort -unique $files]]}] \
        [expr {[file join $kit libs.tech combined corners ss.spice] in $files}]
} -result {libs.tech/combined/continuous/parameters_fet_tt.spice 1 1 0}

test models-unknown {a process the kit has no section for} -body {
    char::hash::models xx
} -returnCodes error -match glob -result {no section .lib xx in */sky130.lib.spice}

test models-no-pdk-root {without PDK_ROOT} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    char::hash::models tt
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {PDK_ROOT is not set: cannot find the model files}

# ---- INPUTS ----
test extra-format {the corner's text does not depend on how its numbers are written} -body {
    list [char::hash::extra {name tt_025C_1v80 vdd 1.80 temp 25.0}] [char::hash::extra {name ss_n40C_1v60 vdd 1.6 temp -40}]
} -result {{tt_025C_1v80 1.8 25} {ss_n40C_1v60 1.6 -40}}

test extra-garbled {a corner whose vdd is not a number} -body {
    char::hash::extra {name tt vdd 1.8V temp 25}
} -returnCodes error -result {corner vdd is not a number: 1.8V}

test inputs-copy {a copy of the sources has the hash of the sources} -body {
    set copy [copy_root same]
    expr {[char::hash::corner_inputs $copy $tt] eq [char::hash::corner_inputs $root $tt]}
} -result 1

test inputs-setting {one setting changed in a copy changes the hash} -body {
    set copy [copy_root setting]
    set before [char::hash::corner_inputs $copy $tt]
    change_setting $copy
    expr {[char::hash::corner_inputs $copy $tt] ne $before}
} -result 1

test inputs-process-extra {another process or another corner text changes the hash} -body {
    set copy [copy_root process]
    set a [char::hash::inputs $copy tt "corner x"]
    list [expr {[char::hash::inputs $copy ss "corner x"] ne $a}] [expr {[char::hash::inputs $copy tt "corner y"] ne $a}] \
        [expr {[char::hash::inputs $copy tt "corner x"] eq $a}]
} -result {1 1 1}

test inputs-missing-corners {a root without tcl/ugard/corners.tcl} -body {
    set copy [copy_root no-corners]
    file delete [file join $copy tcl ugard corners.tcl]
    char::hash::inputs $copy tt x
} -returnCodes error -result "cannot read [file join $work no-corners tcl ugard corners.tcl]"

test inputs-no-sources {a root without char/*.tcl} -body {
    file mkdir [file join $work empty-root]
    char::hash::inputs [file join $work empty-root] tt x
} -returnCodes error -result "no char/*.tcl under [file join $work empty-root]"

test inputs-unknown-process {a process the kit has no section for} -body {
    char::hash::inputs [copy_root unknown] zz x
} -returnCodes error -match glob -result {no section .lib zz in */sky130.lib.spice}

# ---- STALE ----
proc stale_setup {name} {
    set copy [copy_root $name]
    set extracted [file join $::work $name-extracted]
    file mkdir $extracted
    file copy -force [case ug_fake_1.spice] [file join $extracted ug_fake_1.spice]
    set lib [hashed_lib [file join $::work $name.lib] [file join $extracted ug_fake_1.spice] $copy]
    return [list $lib $copy $extracted]
}

test stale-none {a lib whose hashes are current} -body {
    lassign [stale_setup fresh] lib copy extracted
    char::hash::stale $lib $copy $extracted
} -result {}

test stale-netlist {a netlist changed by one character is reported} -body {
    lassign [stale_setup netlist] lib copy extracted
    set netlist [file join $extracted ug_fake_1.spice]
    set recorded [char::hash::netlist $netlist]
    edit $netlist W=0.88 W=0.89
    set found [char::hash::stale $lib $copy $extracted]
    expr {$found eq [list [list ug_fake_1 netlist $recorded [char::hash::netlist $netlist]]] ? "reported" : $found}
} -result reported

test stale-setting {a setting changed in a copy of char/ is reported} -body {
    lassign [stale_setup setting-stale] lib copy extracted
    set recorded [char::hash::corner_inputs $copy $tt]
    change_setting $copy
    set found [char::hash::stale $lib $copy $extracted]
    expr {$found eq [list [list ug_fake_1 inputs $recorded [char::hash::corner_inputs $copy $tt]]] ? "reported" : $found}
} -result reported

test stale-both {both changed: both are reported, netlist first} -body {
    lassign [stale_setup both] lib copy extracted
    edit [file join $extracted ug_fake_1.spice] W=0.88 W=0.89
    change_setting $copy
    lmap row [char::hash::stale $lib $copy $extracted] {lrange $row 0 1}
} -result {{ug_fake_1 netlist} {ug_fake_1 inputs}}

test stale-no-hash {a lib without recorded hashes is an error} -body {
    lassign [stale_setup no-hash] lib copy extracted
    char::hash::stale [case no-hash.lib] $copy $extracted
} -returnCodes error -match glob -result {*no-hash.lib: cell ug_fake_1 records no ugard_netlist_sha256}

test stale-missing-netlist {a cell without its extracted netlist is an error} -body {
    lassign [stale_setup missing] lib copy extracted
    file delete [file join $extracted ug_fake_1.spice]
    char::hash::stale $lib $copy $extracted
} -returnCodes error -result "no netlist [file join $work missing-extracted ug_fake_1.spice]"

test stale-library-name {a library not named ugard__CORNER} -body {
    lassign [stale_setup name] lib copy extracted
    spit $lib [string map {ugard__tt_025C_1v80 other_tt} [slurp $lib]]
    char::hash::stale $lib $copy $extracted
} -returnCodes error -result "$work/name.lib: library other_tt is not named ugard__CORNER"

# ---- COMMITTED LIBERTY FILES ----
# Each committed file against the tree: the sources here and the netlists that make test
# extracts before the tests run.
set committed [lsort [glob -nocomplain -directory [file join $root lib] *.lib]]
test committed-present {the CI corners' Liberty files are committed} -body {
    lmap path $committed {file tail $path}
} -result {ugard__ss_125C_1v60.lib ugard__tt_025C_1v80.lib}
foreach path $committed {
    test committed-[file tail $path] "[file tail $path] names the hashes of this tree" -body {
        char::hash::stale $path $root [file join $root build extracted]
    } -result {}
}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
