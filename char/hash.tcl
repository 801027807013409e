namespace eval char::hash {
    variable here [file dirname [file normalize [info script]]]
}

source [file join $char::hash::here libread.tcl]

proc char::hash::Fail {msg} {
    return -code error -errorcode {CHAR HASH} $msg
}

# sha256 hex of each file of PATHS, in order.
proc char::hash::Files {paths} {
    foreach path $paths {
        if {![file isfile $path] || ![file readable $path]} {
            Fail "cannot read $path"
        }
    }
    if {[catch {exec sha256sum -- {*}$paths} out]} {
        Fail "sha256sum failed: $out"
    }
    set hashes {}
    foreach line [split $out \n] {
        if {![regexp {^\\?([0-9a-f]{64}) } $line -> hex]} {
            Fail "sha256sum gave '$line'"
        }
        lappend hashes $hex
    }
    if {[llength $hashes] != [llength $paths]} {
        Fail "sha256sum gave [llength $hashes] hashes for [llength $paths] files"
    }
    return $hashes
}

proc char::hash::Text {text} {
    if {[catch {exec sha256sum << $text} out] || ![regexp {^([0-9a-f]{64})\s} $out -> hex]} {
        Fail "sha256sum of a text failed: $out"
    }
    return $hex
}

# sha256 hex of the netlist at PATH, which must hold something.
proc char::hash::netlist {path} {
    if {![file isfile $path]} {
        Fail "no netlist $path"
    }
    if {[file size $path] == 0} {
        Fail "netlist $path is empty"
    }
    return [lindex [Files [list $path]] 0]
}

# ---- MODEL FILES ----
# Files that FILE includes (.include, .inc, or .lib FILE SECTION), in file order,
# normalized against the directory of FILE.
proc char::hash::Includes {file lines} {
    set found {}
    foreach line $lines {
        if {[regexp -nocase {^\s*\.(?:include|inc|lib)\s+("[^"]*"|'[^']*'|\S+)(\s+\S+)?} $line -> name section]} {
            set lib [regexp -nocase {^\s*\.lib\s} $line]
            if {$lib && $section eq ""} {
                Fail "$file: .lib without a file: [string trim $line]"
            }
            set name [string trim $name "\"'"]
            lappend found [file normalize [file join [file dirname $file] $name]]
        }
    }
    return $found
}

proc char::hash::ReadLines {file} {
    if {[catch {open $file r} chan]} {
        Fail "cannot read model file $file: $chan"
    }
    set lines [split [read $chan] \n]
    close $chan
    return $lines
}

# Model files of section PROCESS of the kit's combined sky130.lib.spice, each once, in the
# order the simulator reads them.
proc char::hash::models {process} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        Fail "PDK_ROOT is not set: cannot find the model files"
    }
    set top [file normalize [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]]
    if {![regexp {^[A-Za-z0-9_]+$} $process]} {
        Fail "process '$process' is not a section name"
    }
    set lines [ReadLines $top]
    set first [lsearch -regexp $lines "^\\s*\\.lib\\s+$process\\s*$"]
    if {$first < 0} {
        Fail "no section .lib $process in $top"
    }
    set last [lsearch -start $first -regexp $lines {^\s*\.endl\M}]
    if {$last < 0} {
        Fail "section .lib $process of $top has no .endl"
    }
    set queue [Includes $top [lrange $lines $first+1 $last-1]]
    if {![llength $queue]} {
        Fail "section .lib $process of $top includes no file"
    }
    set files {}
    while {[llength $queue]} {
        set queue [lassign $queue file]
        if {$file in $files} continue
        lappend files $file
        set queue [concat [Includes $file [ReadLines $file]] $queue]
    }
    return $files
}

# ---- INPUTS ----
# EXTRA of a corner dict (name, vdd and temp), as the inputs hash takes it.
proc char::hash::extra {corner} {
    foreach key {name vdd temp} {
        if {![dict exists $corner $key]} {
            Fail "corner has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![ugard::is_number [dict get $corner $key]]} {
            Fail "corner $key is not a number: [dict get $corner $key]"
        }
    }
    return [format "%s %g %g" [dict get $corner name] [dict get $corner vdd] [dict get $corner temp]]
}

# sha256 hex over the characteriser's sources under ROOT (char/*.tcl, and corners.tcl and
# template.tcl of tcl/ugard, which give each corner's supply), the model files of PROCESS,
# and the text EXTRA.
proc char::hash::inputs {root process extra} {
    set sources [lsort [glob -nocomplain -types f -directory [file join $root char] *.tcl]]
    if {![llength $sources]} {
        Fail "no char/*.tcl under $root"
    }
    lappend sources [file join $root tcl ugard corners.tcl] [file join $root tcl ugard template.tcl]
    set models [models $process]
    set manifest ""
    foreach file $sources hex [Files $sources] {
        set name [string range [file normalize $file] [string length [file normalize $root]]+1 end]
        append manifest "$hex  $name\n"
    }
    set kit [file normalize $::env(PDK_ROOT)]
    foreach file $models hex [Files $models] {
        set name [string map [list $kit/ {}] $file]
        append manifest "$hex  $name\n"
    }
    append manifest "extra  $extra\n"
    return [Text $manifest]
}

proc char::hash::corner_inputs {root corner} {
    if {![dict exists $corner process]} {
        Fail "corner has no process"
    }
    return [inputs $root [dict get $corner process] [extra $corner]]
}

# ---- STALE ----
# Every hash of Liberty file LIBFILE that differs from the current one, as a list of
# {cell what recorded current}, with what netlist (EXTRACTED/CELL.spice) or inputs.
proc char::hash::stale {libfile root extracted} {
    set library [char::libread::read $libfile]
    set libname [dict get $library name]
    if {![regexp {^ugard__(.+)$} $libname -> name]} {
        Fail "$libfile: library $libname is not named ugard__CORNER"
    }
    set corner [dict create name $name \
        process [char::libread::attr $library ugard_process] \
        vdd [char::libread::attr $library nom_voltage] \
        temp [char::libread::attr $library nom_temperature]]
    set inputs [corner_inputs $root $corner]

    set cells [char::libread::groups $library cell]
    if {![llength $cells]} {
        Fail "$libfile holds no cell"
    }
    set stale {}
    foreach cell $cells {
        set cellname [dict get $cell name]
        foreach key {netlist inputs} {
            set recorded [char::libread::attr $cell ugard_${key}_sha256 ""]
            if {$recorded eq ""} {
                Fail "$libfile: cell $cellname records no ugard_${key}_sha256"
            }
            if {$key eq "netlist"} {
                set current [netlist [file join $extracted $cellname.spice]]
            } else {
                set current $inputs
            }
            if {$recorded ne $current} {
                lappend stale [list $cellname $key $recorded $current]
            }
        }
    }
    return $stale
}
