package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases char]
source [file join $root char libread.tcl]

proc case {name} {
    return [file join $::cases $name]
}

proc kit_lib {} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
}

proc first_value {pin related type kind} {
    set table [char::libread::table [char::libread::timing $pin $related $type] $kind]
    return [lindex [dict get $table values] 0 0]
}

# ---- KIT FILE ----
# The kit writes timing_type after the tables: a reader that took the first timing_type
# after a table would swap these two.
test kit-setup-hold {dlxtp_1 pin D: setup_falling and hold_falling are not swapped} -body {
    set lib [char::libread::read [kit_lib] sky130_fd_sc_hd__dlxtp_1]
    set d [char::libread::pin [char::libread::cell $lib sky130_fd_sc_hd__dlxtp_1] D]
    list [first_value $d GATE setup_falling rise_constraint] \
        [first_value $d GATE setup_falling fall_constraint] \
        [first_value $d GATE hold_falling rise_constraint] \
        [first_value $d GATE hold_falling fall_constraint]
} -result {0.1948711 0.0374004 -0.1835469 -0.0260762}

test kit-timings {dlxtp_1 pin D lists its timing groups with related_pin and timing_type} -body {
    set lib [char::libread::read [kit_lib] sky130_fd_sc_hd__dlxtp_1]
    set d [char::libread::pin [char::libread::cell $lib sky130_fd_sc_hd__dlxtp_1] D]
    lmap t [char::libread::timings $d] {list [dict get $t related_pin] [dict get $t timing_type]}
} -result {{GATE setup_falling} {GATE hold_falling}}

test kit-header {the header of the kit file, without its cells} -body {
    set lib [char::libread::read [kit_lib] {}]
    list [dict get $lib name] [char::libread::attr $lib nom_voltage] \
        [char::libread::attr $lib capacitive_load_unit] [llength [char::libread::groups $lib cell]] \
        [lsearch -inline -index 0 [char::libread::attrs $lib voltage_map] VPWR]
} -result {sky130_fd_sc_hd__tt_025C_1v80 1.8000000000 {1.0000000000 pf} 0 {VPWR 1.8000000000}}

test kit-extract-whole {a cell read alone equals the cell of the whole file, line numbers too} -body {
    set alone [char::libread::read [kit_lib] sky130_fd_sc_hd__dlxtp_1]
    set whole [char::libread::read [kit_lib]]
    set a [char::libread::cell $alone sky130_fd_sc_hd__dlxtp_1]
    set w [char::libread::cell $whole sky130_fd_sc_hd__dlxtp_1]
    list [expr {$a eq $w}] [dict get $a line] [llength [char::libread::groups $whole cell]]
} -result {1 65667 428}

test kit-no-cell {a cell the file lacks} -body {
    char::libread::read [kit_lib] sky130_fd_sc_hd__nothing_1
} -returnCodes error -match glob -result {*tt_025C_1v80.lib: no cell sky130_fd_sc_hd__nothing_1}

test kit-table-1d {dlxtp_1's min_pulse_width table has one index} -body {
    set lib [char::libread::read [kit_lib] sky130_fd_sc_hd__dlxtp_1]
    set gate [char::libread::pin [char::libread::cell $lib sky130_fd_sc_hd__dlxtp_1] GATE]
    char::libread::table [char::libread::timing $gate GATE min_pulse_width] rise_constraint
} -result {index_1 {0.01 0.5 1.5} index_2 {} values {0.1774742 0.8333333 2.5}}

# ---- PARSER ----
test parse-attributes {simple, complex and define attributes, continuations and comments} -body {
    set g [char::libread::parse {
        library (x) {
            define (ugard_process, library, string); /* a comment, with } and { */
            capacitive_load_unit(1.0, "pf");
            nom_voltage : 1.8
            slew : "a \"quoted\" word";
            values("1, 2", \
                   "3, 4");
        }
    }]
    list [dict get $g kind] [dict get $g name] [dict get $g attributes]
} -result {library x {define {ugard_process library string} capacitive_load_unit {1.0 pf} nom_voltage 1.8 slew {a \"quoted\" word} values {{1, 2} {3, 4}}}}

test parse-two-groups {a text of two top-level groups} -body {
    char::libread::parse {a () { } b () { }}
} -returnCodes error -result {the text holds 2 groups and 0 attributes at its top level, not one group}

test parse-no-value {an attribute without a value} -body {
    char::libread::parse "library (x) \{\n  a : ;\n\}"
} -returnCodes error -result {attribute a has no value (line 2 at ';')}

# ---- BROKEN FILES ----
test unbalanced-whole {a missing closing brace} -body {
    char::libread::read [case unbalanced.lib]
} -returnCodes error -match glob -result {*unbalanced.lib: unbalanced braces: group library (tables) of line 2 has no closing brace}

test unbalanced-cell {a missing closing brace, with the cell read alone} -body {
    char::libread::read [case unbalanced.lib] ug_table_1
} -returnCodes error -match glob -result {*unbalanced.lib: unbalanced braces: cell ug_table_1 runs to the end of the text}

test extra-brace {a closing brace with no open group} -body {
    char::libread::read [case extra-brace.lib]
} -returnCodes error -match glob -result {*extra-brace.lib: unbalanced braces: '\}' with no open group (line 43 at '\}')}

test unterminated-string {a string without its closing quote} -body {
    char::libread::read [case unterminated-string.lib]
} -returnCodes error -match glob -result {*unterminated-string.lib: unterminated string at line 19}

test unterminated-string-cell {a string without its closing quote, with the cell read alone} -body {
    char::libread::read [case unterminated-string.lib] ug_table_1
} -returnCodes error -match glob -result {*unterminated-string.lib: unterminated string in cell ug_table_1}

test unterminated-comment {a comment without its end} -body {
    char::libread::read [case unterminated-comment.lib]
} -returnCodes error -match glob -result {*unterminated-comment.lib: unterminated comment at line 28}

test garbled-values {a values row with a missing comma} -body {
    char::libread::read [case garbled-values.lib]
} -returnCodes error -match glob -result {*garbled-values.lib: values row 1 is not a list of numbers: "0.2, 0.8 2.5" (line 12 at ';')}

test short-row {a values row shorter than index_2} -body {
    set lib [char::libread::read [case short-row.lib]]
    set q [char::libread::pin [char::libread::cell $lib ug_table_1] Q]
    char::libread::table [char::libread::timing $q A combinational] cell_rise
} -returnCodes error -result {cell_rise table of line 22 row 2 has 2 values and 3 index_2 points}

test missing-file {a file that is not there} -body {
    char::libread::read [case no-such.lib]
} -returnCodes error -match glob -result {cannot read Liberty file *no-such.lib*}

test missing-table {a table the timing group lacks} -body {
    set lib [char::libread::read [case table.lib]]
    set q [char::libread::pin [char::libread::cell $lib ug_table_1] Q]
    char::libread::table [char::libread::timing $q A combinational] rise_transition
} -returnCodes error -result {timing group of line 20 has 0 rise_transition tables, not one}

test missing-timing {a timing group the pin lacks} -body {
    set lib [char::libread::read [case table.lib]]
    set q [char::libread::pin [char::libread::cell $lib ug_table_1] Q]
    char::libread::timing $q A rising_edge
} -returnCodes error -result {pin Q (line 17) has 0 rising_edge timing groups related to A, not one}

# ---- NEAREST AND AT ----
# cell_rise holds v(transition, load) with index_1 the transition; cell_fall holds the same
# surface with the indexes swapped, so each point is asked of both in both orders.
proc surfaces {} {
    set lib [char::libread::read [case table.lib]]
    set timing [char::libread::timing [char::libread::pin [char::libread::cell $lib ug_table_1] Q] A combinational]
    return [list [char::libread::table $timing cell_rise] [char::libread::table $timing cell_fall]]
}

foreach {name x y want} {
    low-corner    0.1   1    10
    near-upper    0.16  1.4  11
    past-middle-1 0.151 2.99 21
    short-middle  0.149 3.01 40
    tie-lower     0.15  3    20
    beyond        0.9   9    41
} {
    test nearest-$name "nearest at $x ns, $y pF is $want, in both orders" -body {
        lassign [surfaces] rise fall
        list [char::libread::nearest $rise $x $y] [char::libread::nearest $fall $y $x]
    } -result [list $want.0 $want.0]
}

foreach {name x y want} {
    grid         0.2   4    41.0
    middle       0.15  3    30.5
    unequal      0.125 1.5  15.25
    extrapolated 0.3   4    42.0
} {
    test at-$name "at $x ns, $y pF is $want, in both orders" -body {
        lassign [surfaces] rise fall
        list [char::libread::at $rise $x $y] [char::libread::at $fall $y $x]
    } -result [list $want $want]
}

test nearest-1d {nearest on a table of one index, each side of the midpoint} -body {
    set lib [char::libread::read [case table.lib]]
    set a [char::libread::pin [char::libread::cell $lib ug_table_1] A]
    set t [char::libread::table [char::libread::timing $a A min_pulse_width] rise_constraint]
    list [char::libread::nearest $t 0.29] [char::libread::nearest $t 0.31] [char::libread::at $t 0.3]
} -result {0.2 0.8 0.5}

test nearest-coordinates {a 2-D table asked with one coordinate} -body {
    lassign [surfaces] rise fall
    char::libread::nearest $rise 0.1
} -returnCodes error -result {a table of 2 indexes needs 2 coordinates, not 1}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
