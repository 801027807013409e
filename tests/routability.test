package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases routability]
set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} {
    set python $env(PYTHON_EXE)
}

# the tool's exit status and output, with the cases directory left out
proc tool {netlist log lef args} {
    set files [list --netlist [file join $::cases $netlist] --route-log [file join $::cases $log]]
    foreach f $lef {
        lappend files --lef [file join $::cases $f]
    }
    set code [catch {exec $::python [file join $::root tools routability] {*}$files \
        --cell ug_cell {*}$args 2>@1} out opts]
    set status 0
    if {$code} {
        set status [lindex [dict get $opts -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status [string map [list $::cases/ ""] $out]]
}

# one macro's row of the table, as a list
proc row {out macro} {
    foreach line [split $out \n] {
        if {[lindex $line 0] eq $macro} { return [regexp -all -inline {\S+} $line] }
    }
    return "no row for $macro"
}

# ---- WHOLE REPORT ----
# ug_cell: OBS met1 0.5 x 0.2 twice, overlapping 0.2 x 0.1 (0.18), a 0.2 x 0.1 RECT
# cut to 0.08 x 0.1 at the right edge (0.008), CLK 0.3 x 0.15 (0.045), Y inside the OBS (0).
# Tracks 0.85 to 2.21 are blocked, which leaves 0.17, 0.51 and 2.55. The rails and the VPWR
# stub take 0.17, 2.21 and 2.55 as well.
test report-block "the whole report of the small block" -body {
    tool block.v route.log {cell.lef limits.lef} --macro ug_at_limit --macro ug_past_limit
} -result [list 0 [join {
    {cell = ug_cell}
    {instances = 3}
    {signal_pins = 9}
    {pins_connected = 7}
    {nets = 5}
    {route_iterations = 3}
    {violations_0 = 5}
    {violations_1 = 2}
    {violations_2 = 0}
    {violations_final = 0}
    {}
    {macro              size um  area um2  met1 um2  met1 share  tracks  free  free incl. supply}
    {ug_cell        1.38 x 2.72    3.7536     0.233        6.2%       8     3                  1}
    {ug_at_limit    0.92 x 2.72    2.5024     0.052        2.1%       8     7                  7}
    {ug_past_limit  0.92 x 2.72    2.5024     0.054        2.2%       8     5                  5}
} \n]]

test macros-all "without --macro, every macro of every LEF, in file order" -body {
    set out [lindex [tool block.v route.log {cell.lef limits.lef}] 1]
    lmap line [lrange [split $out \n] 12 end] { lindex $line 0 }
} -result {ug_cell ug_at_limit ug_past_limit ug_bare}

test macro-bare "a macro without met1 blocks nothing and leaves every track" -body {
    row [lindex [tool block.v route.log {cell.lef limits.lef}] 1] ug_bare
} -result {ug_bare 0.46 x 2.72 1.2512 0 0.0% 8 8 8}

# ---- TRACK LIMIT ----
# A 0.14 um wire on track 0.51 or 1.19 ends 0.07 um from it; m1.2 asks 0.14 um more.
test track-at-limit "met1 at 0.72 and 0.98, exactly m1.2 from tracks 0.51 and 1.19, leaves them free" -body {
    row [lindex [tool block.v route.log {cell.lef limits.lef} --macro ug_at_limit] 1] ug_at_limit
} -result {ug_at_limit 0.92 x 2.72 2.5024 0.052 2.1% 8 7 7}

test track-past-limit "met1 at 0.715 and 0.985, 0.005 um closer, blocks both" -body {
    row [lindex [tool block.v route.log {cell.lef limits.lef} --macro ug_past_limit] 1] ug_past_limit
} -result {ug_past_limit 0.92 x 2.72 2.5024 0.054 2.2% 8 5 5}

# ---- ROUTE LOG ----
test route-falling "violations 5, 2, 0: the final count is the last" -body {
    lsearch -all -inline [split [lindex [tool block.v route.log cell.lef] 1] \n] violations_*
} -result {{violations_0 = 5} {violations_1 = 2} {violations_2 = 0} {violations_final = 0}}

test route-rising "violations 0, 4: the final count is the last, not the least" -body {
    lsearch -all -inline [split [lindex [tool block.v rising.log cell.lef] 1] \n] violations_*
} -result {{violations_0 = 0} {violations_1 = 4} {violations_final = 4}}

test route-tiles "guides tiles and stubborn tiles iterations after the optimization iterations count as the next" -body {
    lsearch -all -inline [split [lindex [tool block.v guides.log cell.lef] 1] \n] violations_*
} -result {{violations_0 = 7} {violations_1 = 3} {violations_2 = 2} {violations_3 = 1} {violations_4 = 0} {violations_final = 0}}

test route-unknown-iteration "an iteration of a kind the tool does not know" -body {
    tool block.v unknown-iteration.log cell.lef
} -result {1 {routability: unknown-iteration.log: line 4: cannot read DRT-0195 line: [INFO DRT-0195] Start 1st repair iteration.}}

test route-missing "a missing route log" -body {
    tool block.v no-such.log cell.lef
} -result {1 {routability: no-such.log: cannot read: No such file or directory}}

test route-empty "an empty route log" -body {
    tool block.v empty.log cell.lef
} -result {1 {routability: empty.log: empty}}

test route-no-0199 "a route log without a DRT-0199 line" -body {
    tool block.v no-violations.log cell.lef
} -result {1 {routability: no-violations.log: no DRT-0199 line (Number of violations)}}

test route-cut "a log that stops inside an iteration" -body {
    tool block.v cut.log cell.lef
} -result {1 {routability: cut.log: iteration 1 has no DRT-0199 line}}

test route-garbled "a violation count of 1O" -body {
    tool block.v garbled-count.log cell.lef
} -result {1 {routability: garbled-count.log: line 2: cannot read DRT-0199 line: [INFO DRT-0199]   Number of violations = 1O.}}

test route-unfinished "a log without DRT-0198" -body {
    tool block.v unfinished.log cell.lef
} -result {1 {routability: unfinished.log: no DRT-0198 line (Complete detail routing): the detailed router did not finish}}

# ---- NETLIST ----
test netlist-missing "a missing netlist" -body {
    tool no-such.v route.log cell.lef
} -result {1 {routability: no-such.v: cannot read: No such file or directory}}

test netlist-empty "an empty netlist" -body {
    tool empty.v route.log cell.lef
} -result {1 {routability: empty.v: empty}}

test netlist-no-cell "a netlist without the cell" -body {
    tool no-cell.v route.log cell.lef
} -result {1 {routability: no-cell.v: no instance of ug_cell}}

test netlist-unknown-pin "a pin the cell's LEF does not have" -body {
    tool unknown-pin.v route.log cell.lef
} -result {1 {routability: unknown-pin.v: line 4: instance store: ug_cell has no pin D in its LEF}}

test netlist-positional "connections by position" -body {
    tool positional.v route.log cell.lef
} -result {1 {routability: positional.v: line 5: instance store: cannot read connection at 'a'}}

test netlist-part-select "a part select on a pin" -body {
    tool part-select.v route.log cell.lef
} -result {1 {routability: part-select.v: line 5: instance store: cannot read the connection of pin A: a [ 1 : 0 ]}}

test netlist-unterminated "an instance without ';'" -body {
    tool unterminated.v route.log cell.lef
} -result {1 {routability: unterminated.v: line 5: statement has no ';' before endmodule}}

# ---- LEF ----
test lef-missing "a missing LEF" -body {
    tool block.v route.log no-such.lef
} -result {1 {routability: no-such.lef: cannot read: No such file or directory}}

test lef-empty "an empty LEF" -body {
    tool block.v route.log empty.lef
} -result {1 {routability: empty.lef: empty}}

test lef-no-cell "a LEF without the cell's macro" -body {
    tool block.v route.log other-macro.lef
} -result {1 {routability: other-macro.lef: no MACRO ug_cell}}

test lef-no-macro "a --macro that no LEF holds" -body {
    tool block.v route.log {cell.lef limits.lef} --macro ug_nowhere
} -result {1 {routability: cell.lef, limits.lef: no MACRO ug_nowhere}}

test lef-garbled-rect "a met1 RECT with 0.8O0" -body {
    tool block.v route.log garbled-rect.lef
} -result {1 {routability: garbled-rect.lef: line 55: not a number: 0.8O0}}

test lef-short-rect "a RECT of three numbers" -body {
    tool block.v route.log short-rect.lef
} -result {1 {routability: short-rect.lef: line 24: cannot read RECT: RECT 0.600 1.950 0.900}}

test lef-polygon "a met1 POLYGON" -body {
    tool block.v route.log polygon.lef
} -result {1 {routability: polygon.lef: line 57: cannot read POLYGON (met1 is read from RECTs only)}}

test lef-no-size "a macro without SIZE" -body {
    tool block.v route.log no-size.lef
} -result {1 {routability: no-size.lef: MACRO ug_cell has no SIZE}}

test lef-no-end "a macro without its END" -body {
    tool block.v route.log no-end.lef
} -result {1 {routability: no-end.lef: line 6: MACRO ug_cell has no END ug_cell}}

test usage-no-lef "no --lef" -body {
    set code [catch {exec $::python [file join $root tools routability] --netlist x.v \
        --route-log x.log --cell ug_cell 2>@1} out opts]
    list $code [lindex [dict get $opts -errorcode] 2] [lindex [split $out \n] end-1]
} -result {1 2 {routability: error: the following arguments are required: --lef}}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
