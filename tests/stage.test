package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set work [file join $root build tests stage]

# tools/stage run in a folder of its own, as {status stdout}
proc stage {args} {
    file delete -force $::work
    file mkdir $::work
    set back [pwd]
    cd $::work
    set code [catch {exec [file join $::root tools stage] {*}$args 2>/dev/null} out opts]
    cd $back
    set status 0
    if {$code} {
        set status [lindex [dict get $opts -errorcode] 2]
        regsub {\nchild process exited abnormally$} $out {} out
    }
    return [list $status $out]
}

test stage-pass "a command that succeeds gives its figures and exit 0" -body {
    stage pass sleep 0.2
} -match regexp -result {^0 \{stage pass +wall +0\.[2-9] s  cpu +[0-9]+\.[0-9] s  exit 0\}$}

test stage-fail "a command that exits 3 gives its figures, exit 3, and stage exits 3" -body {
    stage fail sh -c {sleep 0.2; exit 3}
} -match regexp -result {^3 \{stage fail +wall +0\.[2-9] s  cpu +[0-9]+\.[0-9] s  exit 3\}$}

test stage-no-file "a timing file removed before time writes it gives no figure" -body {
    stage gone sh -c {rm -f build/.stage_time}
} -result {0 {stage gone: no timing (exit 0)}}

# The command writes GNU time's status line over the file and kills time before it writes
# its figures, which leaves a file without a line of figures.
test stage-garbled "a timing file without figures gives no figure" -body {
    stage garbled sh -c {echo "Command exited with non-zero status 3" > build/.stage_time; kill -9 $PPID}
} -result {137 {stage garbled: no timing (exit 137)}}

file delete -force $work
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
