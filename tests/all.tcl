set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set tclsh [info nameofexecutable]

set passed 0
set failed 0
set lines {}

# A failing file's output, indented, without the note exec adds for a non-zero exit.
proc show_output {name out} {
    puts "--- $name output"
    set out [string trimright $out \n]
    regsub {\nchild process exited abnormally$} $out {} out
    foreach l [split $out \n] { puts "    $l" }
}

set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    incr failed
    puts "no tests/*.test files found"
}

foreach f $files {
    set name [file join tests [file tail $f]]
    set code [catch {exec $tclsh $f < /dev/null 2>@1} out opts]
    if {!$code} {
        set status 0
    } elseif {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $opts -errorcode] 2]
    } else {
        set status "not run ([dict get $opts -errorcode])"
    }
    set counts {}
    foreach l [split $out \n] {
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $l -> t p s fl]} {
            set counts [list $l $t $p $s $fl]
        }
    }
    if {![llength $counts]} {
        show_output $name $out
        puts "$name: FAILED: no Total/Passed/Skipped/Failed line (exit status $status)"
        incr failed
        continue
    }
    lassign $counts line t p s fl
    incr passed $p
    incr failed [expr {$s + $fl}]
    if {$s + $fl > 0 || $status ne "0"} {
        show_output $name $out
    }
    puts $line
    if {$status ne "0" && $s + $fl == 0} {
        puts "$name: FAILED: exit status $status with no failed test"
        incr failed
    } elseif {$status eq "0" && $fl > 0} {
        puts "$name: exit status 0 with $fl failed tests (the file should exit non-zero)"
    }
    if {$s > 0} {
        puts "$name: $s skipped tests counted as failed"
    }
}

set summary "ugard: $passed passed, $failed failed"
file mkdir [file join $root build tests]
set fh [open [file join $root build tests summary.txt] w]
puts $fh $summary
close $fh
puts $summary
exit [expr {$failed > 0}]
