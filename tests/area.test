package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ugard
set cases [file join $here cases area]
proc case {name} { return [file join $::cases $name] }

test area-at-limit "an area equal to the limit passes" -body {
    dict get [ugard::check_area [case at-limit.lef] ug_cell [case limits.toml]] pass
} -result 1

test area-past-limit "an area 0.005 um wider than the limit fails" -body {
    set r [ugard::check_area [case past-limit.lef] ug_cell [case limits.toml]]
    list [dict get $r pass] [dict get $r area]
} -result {0 18.7952}

test area-row-exact "the limit is the named row's, not the stretch row's" -body {
    ugard::spec_max [case limits.toml] ug_cell_area
} -result 18.768

test area-missing-lef "a missing LEF fails" -body {
    ugard::lef_size [case nofile.lef] ug_cell
} -returnCodes error -match glob -result "lef_size: cannot read *nofile.lef"

test area-garbled-size "a garbled SIZE line fails" -body {
    ugard::lef_size [case garbled-size.lef] ug_cell
} -returnCodes error -match glob -result "*cannot read SIZE line: SIZE 3.45O BY 5.440 ;"

test area-no-size "a macro without SIZE fails" -body {
    ugard::lef_size [case no-size.lef] ug_cell
} -returnCodes error -match glob -result "*no SIZE for MACRO ug_cell"

test area-two-sizes "a macro with two SIZE lines fails" -body {
    ugard::lef_size [case two-sizes.lef] ug_cell
} -returnCodes error -match glob -result "*a second SIZE for ug_cell"

test area-other-macro "a LEF without the macro fails" -body {
    ugard::lef_size [case other-macro.lef] ug_cell
} -returnCodes error -match glob -result "*no SIZE for MACRO ug_cell"

test area-missing-limits "a missing limits file fails" -body {
    ugard::spec_max [case nofile.toml] ug_cell_area
} -returnCodes error -match glob -result "spec_max: cannot read *"

test area-no-row "a limits file without the row fails" -body {
    ugard::spec_max [case limits.toml] ug_other_area
} -returnCodes error -match glob -result "*no \\\[\\\[spec\\\]\\\] row named ug_other_area"

test area-garbled-max "a max that is not a number fails" -body {
    ugard::spec_max [case limits-garbled-max.toml] ug_cell_area
} -returnCodes error -match glob -result "*max '18,768' is not a number"

test area-no-max "a row without max fails" -body {
    ugard::spec_max [case limits-no-max.toml] ug_cell_area
} -returnCodes error -match glob -result "*row ug_cell_area has no max"

test area-row-twice "a row named twice fails" -body {
    ugard::spec_max [case limits-twice.toml] ug_cell_area
} -returnCodes error -match glob -result "*ug_cell_area is named by 2 rows"

# Hand calculations at one point each: ug_latp_1 is 7 sites of the template's width by its
# height; the locked limit is 1.25 times the kit's dlxtp_1, read here from the kit's LEF.
test area-latp-hand "ug_latp_1's LEF area is 7 x 0.46 x 5.44 um2" -body {
    set r [ugard::check_area [file join $root lef ug_latp_1.lef] ug_latp_1 \
        [file join $root signoff ugard.limits.toml]]
    set hand [expr {7 * [ugard::t site_width] * [ugard::t height]}]
    list [expr {abs([dict get $r area] - $hand) < 1e-6}] [dict get $r pass]
} -result {1 1}

test area-kit-limit "the locked limit is 1.25 times the kit dlxtp_1's LEF area" -body {
    lassign [ugard::lef_size [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lef \
        sky130_fd_sc_hd.lef] sky130_fd_sc_hd__dlxtp_1] w h
    set lim [ugard::spec_max [file join $root signoff ugard.limits.toml] ug_latp_1_area]
    expr {abs(1.25 * $w * $h - $lim) < 1e-6}
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
