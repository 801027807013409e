package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases cgreg]
set scratch [file join $root build tests cgreg]
file delete -force $scratch
file mkdir $scratch

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd verilog]

# The testbench's output for the RTL at RTL, run in the folder NAME. The kit's models need
# -DUNIT_DELAY, which gives each flop a unit delay, and -gspecify applies ug_latp_1's path
# delays, so no latch or flop races the clock edge that it shares with another.
proc simulate {rtl name} {
    set dir [file join $::scratch $name]
    file mkdir $dir
    set vvp [file join $dir cgreg_tb.vvp]
    set files [list [file join $::kit_verilog primitives.v] \
        [file join $::kit_verilog sky130_fd_sc_hd.v] [file join $::root verilog ug_latp_1.v] \
        $rtl [file join $::cases cgreg_tb.v]]
    foreach f $files {
        if {![file readable $f]} {
            error "cgreg: cannot read $f"
        }
    }
    exec iverilog -g2012 -gspecify -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp {*}$files 2>@1
    return [exec vvp -n $vvp]
}

# {reads wrong} of a testbench output, checked line by line: each line is a read, the
# summary or vvp's $finish note, the summary comes once and last, and its counts are those
# of the read lines. Anything else is an error.
proc tally {out} {
    set reads 0
    set wrong 0
    set summary {}
    foreach line [split [string trimright $out \n] \n] {
        if {[llength $summary]} {
            if {[regexp {^\S+: \$finish called at \d+ } $line]} { continue }
            error "cgreg: a line after the summary: $line"
        }
        set read {^read at \d+ ps: raddr [01] rdata ([0-9a-fxz]{2}) expected ([0-9a-f]{2})( WRONG)?$}
        if {[regexp $read $line -> got expected flag]} {
            incr reads
            set differs [expr {$got ne $expected}]
            if {$differs != ($flag ne "")} {
                error "cgreg: a read marked against its values: $line"
            }
            incr wrong $differs
        } elseif {[regexp {^cgreg_tb: (\d+) reads, (\d+) wrong$} $line -> n k]} {
            set summary [list $n $k]
        } else {
            error "cgreg: unparsed line: $line"
        }
    }
    if {![llength $summary]} {
        error "cgreg: no summary line"
    }
    if {$summary ne [list $reads $wrong]} {
        error "cgreg: the summary says [join $summary { reads, }] wrong, the lines $reads reads, $wrong wrong"
    }
    return $summary
}

# ---- THE BLOCK ----
# 18 one-cycle writes, to both words, back to back and alternating and between idle cycles;
# 32 reads of written words.
test writes {every read of the block returns the word as the writes before it left it} -body {
    tally [simulate [file join $root blocks cgreg cgreg.v] block]
} -result {32 0}

# The planted fault: the enable decoded from registered we and waddr. Reads of words that
# took the next cycle's data are wrong.
test registered-enable {the copy with tests/cases/cgreg/registered_enable.patch reads wrong} -body {
    set dir [file join $scratch registered_enable]
    file mkdir $dir
    set copy [file join $dir cgreg.v]
    exec patch -s -o $copy [file join $root blocks cgreg cgreg.v] \
        [file join $cases registered_enable.patch] 2>@1
    tally [simulate $copy registered_enable]
} -result {32 28}

# ---- THE TALLY ----
set read_ok "read at 29000 ps: raddr 1 rdata 5a expected 5a"
set read_bad "read at 39000 ps: raddr 0 rdata xx expected a5 WRONG"
set finish "cgreg_tb.v:105: \$finish called at 339000 (1ps)"

test tally-good {two reads, one wrong} -body {
    tally [join [list $read_ok $read_bad "cgreg_tb: 2 reads, 1 wrong" $finish] \n]
} -result {2 1}

test tally-no-summary {an output without the summary fails} -body {
    tally [join [list $read_ok $read_bad] \n]
} -returnCodes error -result {cgreg: no summary line}

test tally-summary-disagrees {a summary that counts fewer wrong reads than the lines fails} -body {
    tally [join [list $read_ok $read_bad "cgreg_tb: 2 reads, 0 wrong"] \n]
} -returnCodes error -result {cgreg: the summary says 2 reads, 0 wrong, the lines 2 reads, 1 wrong}

test tally-unmarked {a read whose values differ without the mark fails} -body {
    tally [join [list "read at 39000 ps: raddr 0 rdata 5a expected a5" "cgreg_tb: 1 reads, 1 wrong"] \n]
} -returnCodes error -result {cgreg: a read marked against its values: read at 39000 ps: raddr 0 rdata 5a expected a5}

test tally-garbled {a line the tally does not know fails} -body {
    tally [join [list $read_ok "read at 49000 ps: raddr 1 rdata 5a" "cgreg_tb: 1 reads, 0 wrong"] \n]
} -returnCodes error -result {cgreg: unparsed line: read at 49000 ps: raddr 1 rdata 5a}

test tally-after-summary {a read after the summary fails} -body {
    tally [join [list "cgreg_tb: 0 reads, 0 wrong" $read_ok] \n]
} -returnCodes error -result "cgreg: a line after the summary: $read_ok"

test missing-rtl {a missing RTL file fails} -body {
    simulate [file join $scratch nokit_cgreg.v] missing
} -returnCodes error -result "cgreg: cannot read [file join $scratch nokit_cgreg.v]"

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
