package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases corners]
source [file join $root tcl ugard template.tcl]
source [file join $root tcl ugard corners.tcl]

proc case {name} {
    return [file join $::cases $name]
}

# --- Every signoff corner's vdd equals the supply of its kit Liberty file ----

foreach set {corners-ci.toml corners-cold.toml} {
    set path [file join $root signoff $set]
    # Reading the file is a test of its own; a file that cannot be read fails
    # here and leaves no corner to check, which cannot pass unnoticed.
    test read-$set "read signoff/$set" -body {
        set n [llength [ugard::read_corners $path]]
        expr {$n > 0}
    } -result 1
    if {[catch {ugard::read_corners $path} corners]} continue
    foreach c $corners {
        set name [dict get $c name]
        test supply-$set-$name "$set $name: vdd equals the kit Liberty supply" -body {
            set lib [ugard::kit_lib_path [ugard::corner_supply_file $name]]
            set supply [ugard::kit_supply $lib]
            if {[dict get $c vdd] != $supply} {
                error "vdd [dict get $c vdd] != $supply V of [file tail $lib]"
            }
            list ok
        } -result ok
    }
}

# The issue's named case, spelled out.
test supply-ci-ss {corners-ci.toml ss_125C_1v60 is 1.6 V, as sky130_fd_sc_hd__ss_100C_1v60.lib} -body {
    set c {}
    foreach x [ugard::read_corners [file join $root signoff corners-ci.toml]] {
        if {[dict get $x name] eq "ss_125C_1v60"} {set c $x}
    }
    set file [ugard::corner_supply_file ss_125C_1v60]
    list [dict get $c process] [dict get $c vdd] [dict get $c temp] [dict get $c lib] \
        $file [ugard::kit_supply [ugard::kit_lib_path $file]]
} -result {ss 1.6 125 lib/ugard__ss_125C_1v60.lib sky130_fd_sc_hd__ss_100C_1v60.lib 1.6}

# --- Numeric compare ---------------------------------------------------------

test numeric-1v6-1v60 {vdd 1.6 against a Liberty supply of 1.60 passes} -body {
    set c [lindex [ugard::read_corners [case vdd-1v6.toml]] 0]
    expr {[dict get $c vdd] == [ugard::kit_supply [case ok-1v60.lib]]}
} -result 1

test numeric-1v6-1v65 {vdd 1.6 against a Liberty supply of 1.65 does not} -body {
    set c [lindex [ugard::read_corners [case vdd-1v6.toml]] 0]
    expr {[dict get $c vdd] == [ugard::kit_supply [case ok-1v65.lib]]}
} -result 0

test reader-comments {trailing comments and a trailing comma in lib are read} -body {
    ugard::read_corners [case vdd-1v6.toml]
} -result {{name ss_125C_1v60 process ss vdd 1.6 temp 125 lib lib/ugard__ss_125C_1v60.lib}}

test liberty-stops-at-cell {kit_supply reads only the header before the first cell} -body {
    ugard::kit_supply [case header-only-stop.lib]
} -result 1.8

# --- Corners reader failures ---------------------------------------------------

test reader-missing-file {a missing corners file} -body {
    ugard::read_corners [case no-such-file.toml]
} -returnCodes error -match glob -result {cannot read corners file *no-such-file.toml*}

test reader-garbled {a line that is not key = value} -body {
    ugard::read_corners [case garbled.toml]
} -returnCodes error -match glob -result {*garbled.toml:5: cannot parse line: vdd 1.8}

test reader-unknown-key {an unknown key} -body {
    ugard::read_corners [case unknown-key.toml]
} -returnCodes error -match glob -result {*unknown-key.toml:6: unknown key voltage*}

test reader-missing-key {a corner without temp} -body {
    ugard::read_corners [case missing-key.toml]
} -returnCodes error -match glob -result {*missing-key.toml:9: \[\[corner\]\] is missing key temp}

test reader-vdd-not-number {vdd = 1v6} -body {
    ugard::read_corners [case vdd-not-number.toml]
} -returnCodes error -match glob -result {*vdd-not-number.toml:4: vdd is not a number: 1v6}

test reader-vdd-string {vdd = "1.6", a string} -body {
    ugard::read_corners [case vdd-string.toml]
} -returnCodes error -match glob -result {*vdd-string.toml:4: vdd is not a number: "1.6"}

test reader-temp-not-number {temp = -40C} -body {
    ugard::read_corners [case temp-not-number.toml]
} -returnCodes error -match glob -result {*temp-not-number.toml:5: temp is not a number: -40C}

test reader-duplicate-key {vdd twice in one corner} -body {
    ugard::read_corners [case duplicate-key.toml]
} -returnCodes error -match glob -result {*duplicate-key.toml:6: duplicate key vdd*}

test reader-key-outside {a key before any [[corner]]} -body {
    ugard::read_corners [case key-outside.toml]
} -returnCodes error -match glob -result {*key-outside.toml:2: key vdd outside a \[\[corner\]\] table}

test reader-empty {an empty file} -body {
    ugard::read_corners [case empty.toml]
} -returnCodes error -match glob -result {*empty.toml:0: no \[\[corner\]\] table*}

test reader-comments-only {a file of comments only} -body {
    ugard::read_corners [case comments-only.toml]
} -returnCodes error -match glob -result {*comments-only.toml:2: no \[\[corner\]\] table*}

# --- Liberty header failures ---------------------------------------------------

test liberty-missing-file {a missing Liberty file} -body {
    ugard::kit_supply [case no-such-file.lib]
} -returnCodes error -match glob -result {cannot read Liberty file *no-such-file.lib*}

test liberty-no-voltage-map {no voltage_map for VPWR} -body {
    ugard::kit_supply [case no-voltage-map.lib]
} -returnCodes error -match glob -result {*no-voltage-map.lib: no voltage_map for VPWR*}

test liberty-no-nom-voltage {no nom_voltage} -body {
    ugard::kit_supply [case no-nom-voltage.lib]
} -returnCodes error -match glob -result {*no-nom-voltage.lib: no nom_voltage*}

test liberty-nom-disagrees {nom_voltage 1.80 against VPWR 1.60} -body {
    ugard::kit_supply [case nom-disagrees.lib]
} -returnCodes error -match glob -result {*nom-disagrees.lib: nom_voltage 1.80 (line 5) disagrees with VPWR voltage_map 1.60 (line 3)}

test liberty-garbled-voltage {voltage_map("VPWR", 1.6O)} -body {
    ugard::kit_supply [case garbled-voltage.lib]
} -returnCodes error -match glob -result {*garbled-voltage.lib:3: VPWR voltage_map value is not a number: 1.6O}

# --- Corner table and kit path -------------------------------------------------

test corner-unknown {a corner with no kit Liberty file} -body {
    ugard::corner_supply_file ff_100C_1v95
} -returnCodes error -match glob -result {unknown corner ff_100C_1v95*}

test corner-table {the corner supply table} -body {
    lmap c {tt_025C_1v80 ss_125C_1v60 tt_n40C_1v80 ss_n40C_1v60 ff_n40C_1v95} {
        ugard::corner_supply_file $c
    }
} -result {sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__ss_100C_1v60.lib sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__ss_n40C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib}

test kit-path {kit_lib_path is under PDK_ROOT} -body {
    ugard::kit_lib_path sky130_fd_sc_hd__tt_025C_1v80.lib
} -result [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "<PDK_ROOT unset>"}] \
    sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]

test kit-path-no-pdk-root {kit_lib_path without PDK_ROOT} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    ugard::kit_lib_path sky130_fd_sc_hd__tt_025C_1v80.lib
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
