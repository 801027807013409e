namespace eval pcell_ion {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # The supply net is not called vdd: the header defines .param vdd, and ngspice then wires
    # subcircuit ports on a net of that name to the wrong nodes.
    variable supply ion_vdd
}
source [file join $pcell_ion::root char session.tcl]
source [file join $pcell_ion::root char bench.tcl]
lappend auto_path [file join $pcell_ion::root tcl]
package require ugard
source [file join $pcell_ion::root tests cases pcell_sweep.tcl]

# ---- INPUTS ----
proc pcell_ion::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc pcell_ion::read_input {what path} {
    if {[catch {open $path r} f]} {
        error "cannot read $what $path"
    }
    set failed [catch {read $f} text]
    close $f
    if {$failed} {
        error "cannot read $what $path"
    }
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

# The ports of subcircuit CELL in a netlist's TEXT, upper case.
proc pcell_ion::subckt_ports {text cell} {
    set found [char::bench::subckt_lines $text $cell]
    if {![llength $found]} {
        error "the netlist holds no subcircuit $cell"
    }
    if {[llength $found] > 1} {
        error "the netlist holds subcircuit $cell [llength $found] times"
    }
    return [lindex $found 0]
}

# ---- DECK ----
# The net each port of a case is tied to in copy SIDE (e extracted, r reference): fully on.
proc pcell_ion::bias {case side} {
    variable supply
    set k [dict get $case k]
    set drain d_[dict get $case cell]_${side}_$k
    if {[dict get $case kind] eq "nfet"} {
        return [dict create D$k $drain G$k $supply S$k 0 [pcell_sweep::body $case] 0]
    }
    return [dict create D$k $drain G$k 0 S$k $supply [pcell_sweep::body $case] $supply]
}

# The zero-volt source that reads a case's drain current, positive when the device conducts.
proc pcell_ion::probe {case side} {
    variable supply
    set cell [dict get $case cell]
    set k [dict get $case k]
    if {[dict get $case kind] eq "nfet"} {
        return "vd_${cell}_${side}_$k $supply d_${cell}_${side}_$k 0"
    }
    return "vd_${cell}_${side}_$k d_${cell}_${side}_$k 0 0"
}

proc pcell_ion::instance {cell cases ports side subckt} {
    set what [expr {$side eq "e" ? "extracted" : "reference"}]
    set nets {}
    foreach c $cases {
        set b [bias $c $side]
        foreach p [dict keys $b] {
            if {$p ni $ports} {
                error "$cell case [dict get $c k]: port $p is missing from the $what netlist"
            }
        }
        set nets [dict merge $nets $b]
    }
    set line "x${side}_$cell"
    foreach p $ports {
        if {![dict exists $nets $p]} {
            error "$cell: port $p of the $what netlist belongs to no case"
        }
        append line " " [dict get $nets $p]
    }
    return "$line $subckt"
}

# A cell's reference subcircuit, renamed CELL_ref.
proc pcell_ion::reference {cell} {
    set text [pcell_sweep::reference $cell]
    if {![regsub -line "^\\.subckt $cell " $text ".subckt ${cell}_ref " text]} {
        error "the reference netlist of $cell has no .subckt line"
    }
    return $text
}

# The deck: each cell twice, extracted (from NETLIST's TEXT) and reference, every case on.
proc pcell_ion::deck {cells header netlist text refpath vdd} {
    variable supply
    set lines [list "* pcell_ion: drain current of every sweep case, extracted and reference" \
        ".include \"$header\"" ".include \"$netlist\"" ".include \"$refpath\"" \
        "vsupply $supply 0 $vdd"]
    set prints {}
    foreach cell $cells {
        set cases [pcell_sweep::cases $cell]
        lappend lines [instance $cell $cases [subckt_ports $text $cell] e $cell]
        lappend lines [instance $cell $cases [subckt_ports [reference $cell] ${cell}_ref] r ${cell}_ref]
        foreach c $cases {
            foreach side {e r} {
                set p [probe $c $side]
                lappend lines $p
                lappend prints "print i([lindex $p 0])"
            }
        }
    }
    lappend lines .control op {*}$prints .endc .end
    return [join $lines \n]\n
}

# ---- RESULTS ----
# The error lines of an ngspice log.
proc pcell_ion::log_errors {text} {
    set errors $char::session::errors
    set lines [split $text \n]
    set out {}
    for {set n 0} {$n < [llength $lines]} {incr n} {
        set line [string trim [lindex $lines $n]]
        # the cause comes two lines below the netlist line that it names
        if {[string match "Error on line*" $line]} {
            set cause [string trim [lindex $lines [expr {$n + 2}]]]
            set card [string range [string trim [lindex $lines [expr {$n + 1}]]] 0 99]
            lappend out "$cause ($card)"
            incr n 2
            continue
        }
        foreach re $errors {
            if {[regexp $re $line]} {
                lappend out $line
                break
            }
        }
    }
    return $out
}

# The analysis temperature of an ngspice log; exactly one.
proc pcell_ion::log_temp {text} {
    set found {}
    foreach {line t} [regexp -all -inline -line {Doing analysis at TEMP = (\S+)} $text] {
        if {$t ni $found} { lappend found $t }
    }
    if {[llength $found] != 1} {
        error "the ngspice log names [llength $found] analysis temperatures ([join $found {, }]), not one"
    }
    return [lindex $found 0]
}

# The printed drain currents of an ngspice log, as {cell side k} -> amperes.
proc pcell_ion::currents {text} {
    set out {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match -nocase "i(vd_*" $line]} continue
        if {![regexp -nocase {^i\(vd_(\w+)_([er])_([0-9]+)\)\s*=\s*(\S+)$} $line -> cell side k value]} {
            error "cannot read ngspice line: $line"
        }
        if {![ugard::is_number $value]} {
            error "$cell case $k: current '$value' is not a number"
        }
        set key [list [string tolower $cell] [string tolower $side] $k]
        if {[dict exists $out $key]} {
            error "$cell case $k: current printed twice"
        }
        dict set out $key $value
    }
    return $out
}

# Each case with its currents and ratio: keys iref iext ratio added.
proc pcell_ion::pair {cases currents} {
    set rows {}
    foreach c $cases {
        set cell [dict get $c cell]
        set k [dict get $c k]
        foreach side {r e} name {ref ext} what {reference extracted} {
            set key [list $cell $side $k]
            if {![dict exists $currents $key]} {
                error "$cell case $k: no $what drain current in the ngspice output"
            }
            set i [dict get $currents $key]
            if {$i <= 0} {
                error "$cell case $k: $what drain current $i A, not a positive current"
            }
            set I($name) $i
        }
        lappend rows [dict merge $c [dict create iref $I(ref) iext $I(ext) \
            ratio [expr {double($I(ext)) / $I(ref)}]]]
    }
    return $rows
}

proc pcell_ion::least {rows} {
    if {![llength $rows]} {
        error "no case to compare"
    }
    set worst [lindex $rows 0]
    foreach r [lrange $rows 1 end] {
        if {[dict get $r ratio] < [dict get $worst ratio]} { set worst $r }
    }
    return $worst
}

# The figures for stdout.
proc pcell_ion::figures {rows} {
    set lines [list [format "worst_ratio = %.10g" [dict get [least $rows] ratio]]]
    foreach r $rows {
        lappend lines [format "ratio_%s_%d = %.10g" [dict get $r cell] [dict get $r k] [dict get $r ratio]]
    }
    return [join $lines \n]
}

proc pcell_ion::table {rows} {
    set lines [list [join {cell k kind w l nf tie strap I_ref I_ext ratio} \t]]
    foreach r $rows {
        set line {}
        foreach key {cell k kind w l nf tie strap} { lappend line [dict get $r $key] }
        lappend line [format %.6e [dict get $r iref]] [format %.6e [dict get $r iext]] \
            [format %.6f [dict get $r ratio]]
        lappend lines [join $line \t]
    }
    return [join $lines \n]\n
}

proc pcell_ion::describe {row} {
    dict with row {
        return [format "%s case %d (%s w=%s l=%s nf=%s, tie %s, strap %s): %.4f" \
            $cell $k $kind $w $l $nf $tie $strap $ratio]
    }
}

proc pcell_ion::write {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# ---- RUN ----
# What signoff hands the bench, read and checked: dir header netlist text vdd temp.
proc pcell_ion::inputs {} {
    set dir [file normalize [setting SIGNOFF_DIR]]
    set header [file normalize [setting SIGNOFF_HEADER]]
    set netlist [file normalize [setting SIGNOFF_NETLIST]]
    read_input SIGNOFF_HEADER $header
    set text [read_input SIGNOFF_NETLIST $netlist]
    set vdd [setting SIGNOFF_VDD]
    set temp [setting SIGNOFF_TEMP]
    if {![ugard::is_number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a positive number"
    }
    if {![ugard::is_number $temp]} {
        error "SIGNOFF_TEMP '$temp' is not a number"
    }
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR $dir is not a folder"
    }
    return [dict create dir $dir header $header netlist $netlist text $text vdd $vdd temp $temp]
}

# An ngspice log that names an error, or ran at another temperature, fails.
proc pcell_ion::check_log {text temp} {
    set bad [log_errors $text]
    if {[llength $bad]} {
        error "ngspice: [lindex $bad 0]"
    }
    set t [log_temp $text]
    if {abs($t - $temp) > 0.01} {
        error "ngspice ran at $t C, not at SIGNOFF_TEMP $temp C"
    }
}

# Every case of CELLS with its currents from the log's TEXT.
proc pcell_ion::results {text cells} {
    set currents [currents $text]
    set rows {}
    foreach cell $cells {
        lappend rows {*}[pair [pcell_sweep::cases $cell] $currents]
    }
    return $rows
}

proc pcell_ion::run {} {
    set in [inputs]
    set dir [dict get $in dir]
    set cells [pcell_sweep::cells]
    set refs {}
    foreach cell $cells { append refs [reference $cell] }
    write [file join $dir ion_ref.spice] $refs
    set deck [file join $dir ion.sp]
    set log [file join $dir ion.log]
    write $deck [deck $cells [dict get $in header] [dict get $in netlist] [dict get $in text] \
        [file join $dir ion_ref.spice] [dict get $in vdd]]

    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $dir
    set code [catch {exec ngspice -b $deck > $log 2>@1} result opts]
    cd $here
    if {$code && [lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS"} {
        error "ngspice did not run: $result"
    }
    set out [read_input "ngspice log" $log]
    if {[catch {check_log $out [dict get $in temp]} msg]} {
        error "$msg; see $log"
    }
    if {$code} {
        error "ngspice exited with status [lindex [dict get $opts -errorcode] 2]; see $log"
    }

    set rows [results $out $cells]
    write [file join $dir ion.tsv] [table $rows]
    puts [figures $rows]
    puts stderr "pcell_ion: worst case [describe [least $rows]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {pcell_ion::run} msg]} {
        puts stderr "pcell_ion: $msg"
        exit 1
    }
}
