namespace eval ugard {}

# The lines of FILE; WHO names the caller in the error for a file that cannot be read.
proc ugard::_lines {who file} {
    if {![file readable $file]} {
        error "$who: cannot read $file"
    }
    set f [open $file r]
    set lines [split [read $f] \n]
    close $f
    return $lines
}

proc ugard::lef_size {leffile macro} {
    set lines [_lines lef_size $leffile]
    set in 0
    set size {}
    set n 0
    foreach line $lines {
        incr n
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "MACRO"} {
            set in [expr {[lindex $words 1] eq $macro}]
            continue
        }
        if {$in && [lindex $words 0] eq "END" && [lindex $words 1] eq $macro} {
            set in 0
            continue
        }
        if {$in && [lindex $words 0] eq "SIZE"} {
            if {[llength $size]} {
                error "lef_size: $leffile:$n: a second SIZE for $macro"
            }
            if {[llength $words] != 5 || [lindex $words 2] ne "BY" || [lindex $words 4] ne ";"
                || ![string is double -strict [lindex $words 1]]
                || ![string is double -strict [lindex $words 3]]} {
                error "lef_size: $leffile:$n: cannot read SIZE line: [string trim $line]"
            }
            set size [list [lindex $words 1] [lindex $words 3]]
            if {[lindex $size 0] <= 0 || [lindex $size 1] <= 0} {
                error "lef_size: $leffile:$n: SIZE $size is not positive"
            }
        }
    }
    if {![llength $size]} {
        error "lef_size: $leffile: no SIZE for MACRO $macro"
    }
    return $size
}

proc ugard::spec_max {limitsfile row} {
    set lines [_lines spec_max $limitsfile]
    set inspec 0
    set name ""
    set max ""
    set found {}
    set n 0
    foreach line [concat $lines [list {[[end]]}]] {
        incr n
        set t [string trim $line]
        if {[string match {\[*} $t]} {
            if {$inspec && $name eq $row} { lappend found $max }
            set inspec [expr {$t eq {[[spec]]}}]
            set name ""
            set max ""
            continue
        }
        if {!$inspec} { continue }
        if {[regexp {^name\s*=\s*"([^"]*)"\s*$} $t -> v]} { set name $v }
        if {[regexp {^max\s*=\s*(\S+)\s*$} $t -> v]} {
            if {![string is double -strict $v]} {
                error "spec_max: $limitsfile:$n: max '$v' is not a number"
            }
            set max $v
        }
    }
    if {[llength $found] == 0} {
        error "spec_max: $limitsfile: no \[\[spec\]\] row named $row"
    }
    if {[llength $found] > 1} {
        error "spec_max: $limitsfile: $row is named by [llength $found] rows"
    }
    if {[lindex $found 0] eq ""} {
        error "spec_max: $limitsfile: row $row has no max"
    }
    return [lindex $found 0]
}

proc ugard::check_area {leffile macro limitsfile} {
    lassign [lef_size $leffile $macro] w h
    set area [expr {$w * $h}]
    set limit [spec_max $limitsfile ${macro}_area]
    return [dict create width $w height $h area [format %.4f $area] limit $limit \
        pass [expr {$area <= $limit + 1e-9}]]
}
