namespace eval char {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
}

foreach part {settings files cells session wave rules search bench latch hash liberty libread verilog} {
    source [file join $char::here $part.tcl]
}
source [file join $char::root tcl ugard template.tcl]
source [file join $char::root tcl ugard corners.tcl]
source [file join $char::root tcl ugard area.tcl]

# ---- CORNERS ----
# The corner NAME of the locked corner files, with its supply read from the kit Liberty
# file the template names; the two must agree.
proc char::corner {name} {
    variable root
    foreach set {ci cold} {
        foreach corner [ugard::read_corners [file join $root signoff corners-$set.toml]] {
            if {[dict get $corner name] ne $name} continue
            set file [ugard::corner_supply_file $name]
            set supply [ugard::kit_supply [ugard::kit_lib_path $file]]
            if {abs($supply - [dict get $corner vdd]) > 1e-6} {
                error "char: corner $name has vdd [dict get $corner vdd], and $file gives $supply V"
            }
            return [dict create name $name process [dict get $corner process] vdd $supply \
                temp [dict get $corner temp] supply_file $file]
        }
    }
    error "char: no corner $name in signoff/corners-ci.toml or signoff/corners-cold.toml"
}

# ---- TABLES ----
proc char::ns {seconds} { return [expr {$seconds * 1e9}] }
proc char::pf {farads} { return [expr {$farads * 1e12}] }
proc char::pj {joules} { return [expr {$joules * 1e12}] }
proc char::nw {watts} { return [expr {$watts * 1e9}] }

# A constraint table over the enable's slews (rows) and D's slews (columns), each point a
# search seeded from its neighbour: along a row from the point before, a row's first
# point from the row above.
proc char::constraint_table {name gslews dslews range command} {
    set search [dict get $::char::settings search]
    set table {}
    set trials 0
    foreach gslew $gslews {
        set row {}
        foreach dslew $dslews {
            lassign [{*}$range $gslew $dslew] fail pass
            set trial [list char::latch::passes [list {*}$command $gslew $dslew]]
            set what [format "%s at enable slew %.4g ns, D slew %.4g ns" $name [ns $gslew] [ns $dslew]]
            set seed [expr {[llength $row] ? [lindex $row end] : ([llength $table] ? [lindex $table end 0] : "")}]
            if {$seed eq ""} {
                set found [char::search::bisect $trial $fail $pass [dict get $search steps] \
                    -probes [dict get $search probes] -what $what]
            } else {
                set found [char::search::seeded $trial $seed [dict get $search seeded_span] \
                    [dict get $search seeded_floor] [dict get $search seeded_steps] \
                    $fail $pass [dict get $search steps] -what $what]
            }
            incr trials [dict get $found trials]
            lappend row [dict get $found value]
        }
        lappend table $row
    }
    return [list $table $trials]
}

proc char::scale_table {table command} {
    set out {}
    foreach row $table {
        set line {}
        foreach value $row {
            lappend line [{*}$command $value]
        }
        lappend out $line
    }
    return $out
}

# ---- CHARACTERISE ----
# Measures CELL at CORNER from its extracted NETLIST in one ngspice session in FOLDER.
# Returns the results dict.
proc char::characterise {cellname corner netlist folder} {
    set s $::char::settings
    set cell [char::cells::get $cellname]
    if {[dict get $cell kind] ne "latch"} {
        error "char: cell $cellname is of kind [dict get $cell kind], which has no measurements"
    }
    set slews [lmap x [dict get $s delay_slews] {expr {$x * 1e-9}}]
    set loads [lmap x [dict get $s delay_loads] {expr {$x * 1e-12}}]
    set cslews [lmap x [dict get $s constraint_slews] {expr {$x * 1e-9}}]
    set pslews [lmap x [dict get $s pulse_slews] {expr {$x * 1e-9}}]
    set light [lindex $loads 0]
    set data [dict get $cell data]
    set enable [dict get $cell enable]
    set output [dict get $cell output]

    set bench [char::bench::open $folder $cellname $netlist $corner]
    try {
        # leakage first: the energies are taken net of it
        set states [char::latch::leakage $bench]
        set total 0.0
        dict for {when watts} $states {
            set total [expr {$total + $watts}]
        }
        set leak [expr {$total / [dict size $states]}]

        # delay arcs
        foreach arc {through opening} {
            foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                set tables($arc,$key) {}
            }
            foreach slew $slews {
                foreach key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                    set row($key) {}
                }
                foreach load $loads {
                    set r [char::latch::$arc $bench $slew $load $leak]
                    lappend row(cell_rise) [ns [lindex [dict get $r rise] 0]]
                    lappend row(rise_transition) [ns [lindex [dict get $r rise] 1]]
                    lappend row(cell_fall) [ns [lindex [dict get $r fall] 0]]
                    lappend row(fall_transition) [ns [lindex [dict get $r fall] 1]]
                    lappend row(rise_power) [pj [dict get $r energy_rise]]
                    lappend row(fall_power) [pj [dict get $r energy_fall]]
                    if {$load == $light} {
                        set reference($arc,$slew,rise) [lindex [dict get $r rise] 0]
                        set reference($arc,$slew,fall) [lindex [dict get $r fall] 0]
                    }
                }
                foreach key [array names row] {
                    lappend tables($arc,$key) $row($key)
                }
            }
        }

        # reference delays at the constraint slews, light load
        foreach slew [lsort -unique -real [concat $cslews $pslews]] {
            if {![info exists reference(through,$slew,rise)]} {
                set r [char::latch::through $bench $slew $light $leak]
                set reference(through,$slew,rise) [lindex [dict get $r rise] 0]
                set reference(through,$slew,fall) [lindex [dict get $r fall] 0]
            }
            if {![info exists reference(opening,$slew,rise)]} {
                set r [char::latch::opening $bench $slew $light $leak]
                set reference(opening,$slew,rise) [lindex [dict get $r rise] 0]
                set reference(opening,$slew,fall) [lindex [dict get $r fall] 0]
            }
        }

        # setup and hold, each data edge
        set trials(constraints) 0
        foreach dir {rise fall} {
            foreach dslew $cslews {
                set ref($dslew) $reference(through,$dslew,$dir)
            }
            lassign [constraint_table "setup of $data $dir" $cslews $cslews char::setup_range \
                [list char::setup_point $bench $dir [array get ref] $light]] table count
            set setup($dir) [scale_table $table char::ns]
            incr trials(constraints) $count
            lassign [constraint_table "hold of $data $dir" $cslews $cslews char::hold_range \
                [list char::latch::hold_trial $bench $dir $light]] table count
            set hold($dir) [scale_table $table char::ns]
            incr trials(constraints) $count
        }

        # pulse width of the enable, the worse of storing either level
        set width {}
        foreach slew $pslews {
            set worst ""
            foreach level {1 0} {
                set dir [expr {$level ? "rise" : "fall"}]
                set found [char::pulse_width $bench $level $slew $light \
                    $reference(opening,$slew,$dir)]
                if {$worst eq "" || $found > $worst} {
                    set worst $found
                }
            }
            lappend width [ns $worst]
        }

        # input pins
        set dpower(rise) {}
        set dpower(fall) {}
        set gpower(rise) {}
        set gpower(fall) {}
        foreach slew $slews {
            set r [char::latch::data_quiet $bench $slew $leak]
            lappend dpower(rise) [pj [dict get $r energy_rise]]
            lappend dpower(fall) [pj [dict get $r energy_fall]]
            if {$slew == [lindex $slews 0]} {
                set dcap [list [pf [dict get $r cap_rise]] [pf [dict get $r cap_fall]]]
            }
            set r [char::latch::enable_quiet $bench $slew $leak]
            lappend gpower(rise) [pj [dict get $r energy_rise]]
            lappend gpower(fall) [pj [dict get $r energy_fall]]
            if {$slew == [lindex $slews 0]} {
                set gcap [list [pf [dict get $r cap_rise]] [pf [dict get $r cap_fall]]]
            }
        }
        set count [char::bench::trials $bench]
    } finally {
        char::bench::close $bench
    }

    # ---- RESULTS ----
    set nsl [lmap x [dict get $s delay_slews] {expr {double($x)}}]
    set pfl [lmap x [dict get $s delay_loads] {expr {double($x)}}]
    set csl [lmap x [dict get $s constraint_slews] {expr {double($x)}}]
    set psl [lmap x [dict get $s pulse_slews] {expr {double($x)}}]
    set timing [list \
        [dict create pin $output related $data type combinational sense positive_unate \
            index_1 $nsl index_2 $pfl \
            cell_rise $tables(through,cell_rise) cell_fall $tables(through,cell_fall) \
            rise_transition $tables(through,rise_transition) fall_transition $tables(through,fall_transition)] \
        [dict create pin $output related $enable type rising_edge sense non_unate \
            index_1 $nsl index_2 $pfl \
            cell_rise $tables(opening,cell_rise) cell_fall $tables(opening,cell_fall) \
            rise_transition $tables(opening,rise_transition) fall_transition $tables(opening,fall_transition)] \
        [dict create pin $data related $enable type setup_falling index_1 $csl index_2 $csl \
            rise_constraint $setup(rise) fall_constraint $setup(fall)] \
        [dict create pin $data related $enable type hold_falling index_1 $csl index_2 $csl \
            rise_constraint $hold(rise) fall_constraint $hold(fall)] \
        [dict create pin $enable related $enable type min_pulse_width index_1 $psl \
            rise_constraint $width]]
    set power [list \
        [dict create pin $output related $data index_1 $nsl index_2 $pfl \
            rise_power $tables(through,rise_power) fall_power $tables(through,fall_power)] \
        [dict create pin $output related $enable index_1 $nsl index_2 $pfl \
            rise_power $tables(opening,rise_power) fall_power $tables(opening,fall_power)] \
        [dict create pin $data index_1 $nsl rise_power $dpower(rise) fall_power $dpower(fall)] \
        [dict create pin $enable index_1 $nsl rise_power $gpower(rise) fall_power $gpower(fall)]]
    set leakage {}
    dict for {when watts} $states {
        lappend leakage [dict create when $when value [nw $watts]]
    }
    lassign $dcap dr df
    lassign $gcap gr gf
    set pins [dict create \
        $data [dict create direction input rise_capacitance $dr fall_capacitance $df \
            capacitance [expr {0.5 * ($dr + $df)}]] \
        $enable [dict create direction input clock true rise_capacitance $gr fall_capacitance $gf \
            capacitance [expr {0.5 * ($gr + $gf)}]] \
        $output [dict create direction output function IQ]]
    return [dict create cell $cellname corner $corner \
        grid [dict create note [dict get $s grid_note]] \
        latch [dict create data_in $data enable $enable] \
        pins $pins timing $timing power $power leakage $leakage \
        cell_leakage_power [nw $leak] trials $count]
}

# ---- SEARCH RANGES ----
proc char::ramp {slew} {
    set t [dict get $::char::settings thresholds]
    return [expr {$slew * [dict get $t slew_derate] * 100.0 \
        / ([dict get $t slew_upper_rise] - [dict get $t slew_lower_rise])}]
}

# {fail pass} ends of each search, in seconds of offset.
proc char::setup_range {gslew dslew} {
    set edges [expr {0.5 * ([ramp $gslew] + [ramp $dslew])}]
    return [list [expr {-$edges - 0.3e-9}] [expr {$edges + 1.5e-9}]]
}

proc char::hold_range {gslew dslew} {
    set edges [expr {0.5 * ([ramp $gslew] + [ramp $dslew])}]
    return [list [expr {-$edges - 1.5e-9}] [expr {$edges + 0.8e-9}]]
}

proc char::setup_point {bench dir references load gslew dslew x} {
    return [char::latch::setup_trial $bench $dir $load [dict get $references $dslew] $gslew $dslew $x]
}

# The least enable pulse that stores LEVEL. No full-swing pulse is narrower than its own
# edges, so where that triangle already stores the level, the triangle is the answer.
proc char::pulse_width {bench level slew load reference} {
    set s [dict get $::char::settings search]
    set floor [char::bench::ramp $bench $slew]
    set command [list char::pulse_point $bench $level $slew $load $reference]
    if {[{*}$command $floor]} {
        return $floor
    }
    set what [format "pulse width storing %d at slew %.4g ns" $level [ns $slew]]
    set found [char::search::bisect $command $floor [expr {$floor + 1.5e-9}] [dict get $s steps] \
        -probes [dict get $s probes] -what $what]
    return [dict get $found value]
}

proc char::pulse_point {bench level slew load reference width} {
    return [dict get [char::latch::pulse_trial $bench $level $slew $width $load $reference] pass]
}
