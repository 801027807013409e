namespace eval timing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # grid points of both Liberty files
    variable constraint_slew 0.01e-9
    variable constraint_load 0.0005e-12
    variable arc_slew 0.0531329e-9
    variable arc_load 0.00342157e-12
    variable cycle 10e-9
}
source [file join $timing::root char char.tcl]

# ---- INPUTS ----
proc timing::setting {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc timing::readable {what path} {
    if {![file readable $path] || [file isdirectory $path]} {
        error "cannot read $what $path"
    }
    return [file normalize $path]
}

# What signoff hands the bench, with the two cells' ports and our Liberty file of the corner.
proc timing::inputs {arguments} {
    variable root
    if {[llength $arguments] != 2} {
        error "usage: tclsh benches/timing.tcl CELL KIT_CELL"
    }
    lassign $arguments cell kit
    set corner [setting SIGNOFF_CORNER]
    set liberty [file join $root lib ugard__$corner.lib]
    set dir [file normalize [setting SIGNOFF_DIR]]
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR $dir is not a folder"
    }
    set header [readable SIGNOFF_HEADER [setting SIGNOFF_HEADER]]
    set netlist [readable SIGNOFF_NETLIST [setting SIGNOFF_NETLIST]]
    set vdd [setting SIGNOFF_VDD]
    if {![ugard::is_number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a positive number"
    }
    set roles [char::cells::get $cell]
    if {[dict get $roles kind] ne "latch"} {
        error "$cell is of kind [dict get $roles kind], and this bench measures latches"
    }
    set ports [dict create \
        ug [char::bench::subckt_ports $netlist $cell] kit [char::bench::subckt_ports $netlist $kit]]
    return [dict create cell $cell kit $kit corner $corner liberty [readable "Liberty file" $liberty] \
        dir $dir header $header netlist $netlist vdd [expr {double($vdd)}] roles $roles ports $ports]
}

# ---- LIBERTY SEEDS ----
proc timing::grid_value {table slews what} {
    foreach axis {index_1 index_2} slew $slews {
        if {$slew eq ""} continue
        set points [dict get $table $axis]
        set k [char::libread::nearest_index $points $slew]
        if {abs([lindex $points $k] - $slew) > 1e-6 * $slew} {
            error "$what: $slew ns is not a point of its $axis ($points)"
        }
        lappend at $k
    }
    set value [lindex [dict get $table values] {*}$at]
    if {![ugard::is_number $value]} {
        error "$what: '$value' is not a number"
    }
    return $value
}

# Our cell's constraints in seconds: setup and hold of each data edge over the constraint
# grid (a row per enable slew, a column per data slew), and the pulse width of the enable at
# the bench's grid point.
proc timing::seeds {path cell roles} {
    variable constraint_slew
    set slew [expr {$constraint_slew * 1e9}]
    set slews [dict get $::char::settings constraint_slews]
    set data [dict get $roles data]
    set enable [dict get $roles enable]
    set closing [expr {[dict get $roles active] ? "falling" : "rising"}]
    set library [char::libread::read $path $cell]
    set group [char::libread::cell $library $cell]
    set seeds {}
    foreach kind {setup hold} {
        set timing [char::libread::timing [char::libread::pin $group $data] $enable ${kind}_$closing]
        foreach dir {rise fall} {
            set what "$path: $cell $kind of $data $dir"
            set table [char::libread::table $timing ${dir}_constraint]
            dict set seeds ${kind}_$dir [lmap gslew $slews {
                lmap dslew $slews {expr {[grid_value $table [list $gslew $dslew] $what] * 1e-9}}
            }]
        }
    }
    set timing [char::libread::timing [char::libread::pin $group $enable] $enable min_pulse_width]
    set kind [expr {[dict get $roles active] ? "rise_constraint" : "fall_constraint"}]
    set table [char::libread::table $timing $kind]
    dict set seeds pulse [expr {[grid_value $table [list $slew {}] "$path: $cell pulse width"] * 1e-9}]
    return $seeds
}

# ---- DECK ----
# Each side's pins carry its prefix, so that the characteriser's trials drive the sources
# and load of that side alone (vug_d, cug_q, ...).
proc timing::side_cell {side roles} {
    set prefix [string toupper $side]_
    set cell [dict create kind latch active [dict get $roles active]]
    foreach key {inputs outputs} {
        dict set cell $key [lmap pin [dict get $roles $key] {string cat $prefix $pin}]
    }
    foreach key {data enable output} {
        dict set cell $key $prefix[dict get $roles $key]
    }
    return $cell
}

proc timing::rest_level {cell pin vdd} {
    return [expr {$pin eq [dict get $cell enable] && [dict get $cell active] ? $vdd : 0.0}]
}

# A side's lines: its own supply branch (read by v<side>_vpwr), sources resting with the
# latch open so that its state is defined, a load, and the cell.
proc timing::side_lines {side cellname ports roles vdd} {
    set cell [side_cell $side $roles]
    set supply ${side}_vpwr
    set lines [list "v$supply vpwr_ $supply 0"]
    foreach pin [dict get $cell inputs] {
        set level [rest_level $cell $pin $vdd]
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 $level 1 $level)"
    }
    foreach pin [dict get $cell outputs] {
        lappend lines "c[string tolower $pin] [string tolower $pin] 0 1e-15"
    }
    set nodes {}
    set pins [concat [dict get $roles inputs] [dict get $roles outputs]]
    foreach port $ports {
        if {$port in {VPWR VPB}} {
            lappend nodes $supply
        } elseif {$port in {VGND VNB}} {
            lappend nodes 0
        } elseif {$port in $pins} {
            lappend nodes ${side}_[string tolower $port]
        } else {
            error "$cellname: port $port is neither a supply nor a pin of [join $pins {, }]"
        }
    }
    foreach pin $pins {
        if {$pin ni $ports} {
            error "$cellname has no port $pin"
        }
    }
    lappend lines "x$side [join $nodes] $cellname"
    return $lines
}

proc timing::deck {in} {
    set body [list "vvpwr vpwr_ 0 [dict get $in vdd]"]
    foreach side {ug kit} cellname [list [dict get $in cell] [dict get $in kit]] {
        lappend body {*}[side_lines $side $cellname [dict get $in ports $side] [dict get $in roles] \
            [dict get $in vdd]]
    }
    return [char::session::deck_text \
        -title "timing [dict get $in cell] [dict get $in kit] [dict get $in corner]" \
        -header [dict get $in header] -options [dict get $::char::settings spice_options] \
        -include [list [dict get $in netlist]] -body $body]
}

# The bench dict that char::bench and char::latch take, for one side of the session.
proc timing::side_bench {session side roles vdd} {
    set cell [side_cell $side $roles]
    set pins {}
    foreach pin [concat [dict get $cell inputs] [dict get $cell outputs]] {
        dict set pins $pin [string tolower $pin]
    }
    set t [dict get $::char::settings thresholds]
    set span [expr {([dict get $t slew_upper_rise] - [dict get $t slew_lower_rise]) / 100.0}]
    return [dict create session $session side $side roles $roles cell $cell vdd $vdd pins $pins \
        ramp_per_slew [expr {[dict get $t slew_derate] / $span}] \
        lower [expr {[dict get $t slew_lower_rise] / 100.0}] \
        upper [expr {[dict get $t slew_upper_rise] / 100.0}]]
}

# Sources back at their resting levels, so that the side idles while the other is measured.
proc timing::rest {bench} {
    set cell [dict get $bench cell]
    set commands {}
    foreach pin [dict get $cell inputs] {
        set level [rest_level $cell $pin [dict get $bench vdd]]
        lappend commands "alter @v[string tolower $pin]\[pwl\] = \[ 0 $level 1 $level \]"
    }
    char::session::run [dict get $bench session] $commands
}

# ---- SEARCHES ----
# {fail pass steps}: the full range FULL for the kit cell (SEED empty), or our cell's Liberty
# value SEED plus and minus 30% (at least 20 ps).
proc timing::range {full seed} {
    set search [dict get $::char::settings search]
    lassign $full fail pass
    if {$seed eq ""} {
        return [list $fail $pass [dict get $search steps]]
    }
    set width [expr {max([dict get $search seeded_span] * abs($seed), [dict get $search seeded_floor])}]
    set sign [expr {$pass > $fail ? 1 : -1}]
    return [list [expr {$seed - $sign * $width}] [expr {$seed + $sign * $width}] \
        [dict get $search seeded_steps]]
}

proc timing::bisect {bench trial fail pass steps seed name} {
    set what "[dict get $bench name] $name"
    if {$seed ne ""} {
        set span [format %g [expr {100 * [dict get $::char::settings search seeded_span]}]]
        append what [format " from its Liberty value %.1f ps +/- %s%%" [expr {$seed * 1e12}] $span]
    }
    if {[catch {char::search::bisect $trial $fail $pass $steps -what $what} found]} {
        if {$seed ne "" && [string match "*does not bracket*" $found]} {
            append found ", so the Liberty value is more than $span% off"
        }
        error $found
    }
    Note $bench $name $found
    return $found
}

proc timing::search {bench trial full seed name} {
    lassign [range $full $seed] fail pass steps
    return [dict get [bisect $bench $trial $fail $pass $steps $seed $name] value]
}

# The least enable pulse that stores LEVEL, as {value below}. No full-swing pulse is
# narrower than its own edges, so where that triangle already stores the level, the
# triangle is the answer. Liberty gives the worse level alone, so the other level may store
# at the seeded range's lower end (below 1); it is then searched from the triangle up to it.
proc timing::pulse {bench level slew load reference seed name} {
    variable tried {}
    set floor [char::bench::ramp $bench $slew]
    set trial [list timing::once [list char::pulse_point $bench $level $slew $load $reference]]
    lassign [range [list $floor [expr {$floor + 1.5e-9}]] $seed] fail pass steps
    set fail [expr {max($fail, $floor)}]
    set below 0
    if {$seed ne "" && $fail > $floor && [{*}$trial $fail]} {
        set pass $fail
        set fail $floor
        set below 1
    }
    if {$fail == $floor && [{*}$trial $floor]} {
        Note $bench $name [dict create value $floor log [lmap {x result} $tried {list $x $result}]]
        return [list $floor $below]
    }
    set found [bisect $bench $trial $fail $pass $steps $seed $name]
    return [list [dict get $found value] $below]
}

# Both levels' pulse widths, {pulse_one W pulse_zero W}; OPENING holds the reference
# delays of Q's rise and fall. The worse level must lie within our cell's seeded range.
proc timing::pulses {bench slew load opening seed} {
    set found {}
    set below 0
    foreach level {1 0} name {one zero} dir {rise fall} {
        lassign [pulse $bench $level $slew $load [lindex [dict get $opening $dir] 0] $seed \
            "pulse width storing $level"] width under
        dict set found pulse_$name $width
        incr below $under
    }
    if {$below == 2} {
        error [format "%s stores both levels below the range around its Liberty pulse width %.1f ps, so the Liberty value is more than %g%% off" \
            [dict get $bench name] [expr {$seed * 1e12}] \
            [expr {100 * [dict get $::char::settings search seeded_span]}]]
    }
    return $found
}

# ---- CONSTRAINT GRID ----
# The grid of the Liberty tables in seconds, enable slews and data slews alike. Its first
# point is the one the bench's single-point figures stand for.
proc timing::grid_slews {} {
    variable constraint_slew
    set slews [lmap x [dict get $::char::settings constraint_slews] {expr {$x * 1e-9}}]
    if {abs([lindex $slews 0] - $constraint_slew) > 1e-6 * $constraint_slew} {
        error [format "the constraint grid starts at %g ns, not at the bench's %g ns" \
            [expr {[lindex $slews 0] * 1e9}] [expr {$constraint_slew * 1e9}]]
    }
    return $slews
}

proc timing::point_name {name gslew dslew} {
    return [format "%s at enable slew %.4g ns, D slew %.4g ns" $name [expr {$gslew * 1e9}] [expr {$dslew * 1e9}]]
}

# One constraint of a side over the grid, in seconds, a row per enable slew. Each of our
# cell's points is searched from its own Liberty value (SEEDS, a table). The kit cell's
# table is the characteriser's: the first point from the full range, every other point from
# its neighbour, or from the full range again where that does not bracket.
proc timing::table {bench name range command seeds} {
    set slews [grid_slews]
    if {$seeds eq ""} {
        variable recorded {}
        lassign [char::constraint_table "[dict get $bench name] $name" $slews $slews $range \
            [list timing::record $command]] table
        foreach gslew $slews row $table {
            foreach dslew $slews value $row {
                Note $bench [point_name $name $gslew $dslew] \
                    [dict create value $value log [dict get $recorded [list $gslew $dslew]]]
            }
        }
        return $table
    }
    set table {}
    foreach gslew $slews seed_row [grid $seeds "[dict get $bench name] $name seeds"] {
        set row {}
        foreach dslew $slews seed $seed_row {
            set trial [list char::latch::passes [list {*}$command $gslew $dslew]]
            lappend row [search $bench $trial [{*}$range $gslew $dslew] $seed [point_name $name $gslew $dslew]]
        }
        lappend table $row
    }
    return $table
}

# A trial of the kit cell's table that keeps its offset and result by grid point, since
# char::constraint_table returns the values alone.
proc timing::record {command gslew dslew x} {
    variable recorded
    set result [{*}$command $gslew $dslew $x]
    dict lappend recorded [list $gslew $dslew] [list $x [dict get $result pass]]
    return $result
}

# A trial that simulates each width once, since bisect simulates again both ends that the
# pulse search may have tried.
proc timing::once {trial x} {
    variable tried
    if {![dict exists $tried $x]} {
        dict set tried $x [{*}$trial $x]
    }
    return [dict get $tried $x]
}

proc timing::Note {bench name found} {
    variable notes
    lappend notes [format "%s %s = %.2f ps:" [dict get $bench name] $name [expr {[dict get $found value] * 1e12}]]
    foreach step [dict get $found log] {
        lassign $step x result
        lappend notes [format "    %9.2f ps %s" [expr {$x * 1e12}] [expr {$result ? "pass" : "fail"}]]
    }
}

# ---- MEASUREMENTS ----
# Energy per cycle: the latch closes, D toggles and the latch opens on it, so Q toggles once
# a cycle. The first cycle settles the state; the next two are measured.
proc timing::energy {bench} {
    variable arc_slew
    variable arc_load
    variable cycle
    set cell [dict get $bench cell]
    set enable [dict get $cell enable]
    set data [dict get $cell data]
    set output [dict get $cell output]
    set enable_edges {}
    set data_edges {}
    foreach k {0 1 2} {
        set start [expr {$k * $cycle}]
        lappend enable_edges [list [expr {$start + 0.1 * $cycle}] $arc_slew] \
            [list [expr {$start + 0.6 * $cycle}] $arc_slew]
        lappend data_edges [list [expr {$start + 0.3 * $cycle}] $arc_slew]
    }
    set supply i(v[dict get $bench side]_vpwr)
    set wave [char::session::tran [dict get $bench session] [dict create \
        v[string tolower $enable] [char::bench::pwl $bench [dict get $cell active] $enable_edges] \
        v[string tolower $data] [char::bench::pwl $bench 0 $data_edges]] \
        [dict create c[string tolower $output] $arc_load] [expr {3 * $cycle}] \
        [list v([dict get $bench pins $output]) $supply]]
    set what "[dict get $bench name] energy per cycle"
    foreach k {1 2 3} level {1 0 1} {
        char::latch::settled $bench $wave [expr {$k * $cycle}] $level $what
    }
    set charge [char::wave::integral [dict get $wave time] [dict get $wave $supply] $cycle [expr {3 * $cycle}]]
    return [expr {0.5 * [dict get $bench vdd] * $charge}]
}

# Every measurement of one side, in seconds and joules. SEEDS is empty for the kit cell.
proc timing::measure {bench seeds} {
    variable constraint_slew
    variable constraint_load
    variable arc_slew
    variable arc_load
    set slew $constraint_slew
    set load $constraint_load
    set data [dict get $bench roles data]
    set first [char::bench::trials $bench]

    # reference delays of the pass rule, at each data slew of the grid
    set references {}
    foreach dslew [grid_slews] {
        set through [char::latch::through $bench $dslew $load 0.0]
        foreach dir {rise fall} {
            dict set references $dir $dslew [lindex [dict get $through $dir] 0]
        }
    }
    set opening [char::latch::opening $bench $slew $load 0.0]

    # setup and hold tables; the single-point figures are their first point
    set found {}
    foreach dir {rise fall} {
        set setup [list char::setup_point $bench $dir [dict get $references $dir] $load]
        set hold [list char::latch::hold_trial $bench $dir $load]
        foreach kind {setup hold} {
            set table [table $bench "$kind of $data $dir" char::${kind}_range [set $kind] \
                [Seed $seeds ${kind}_$dir]]
            dict set found ${kind}_${dir}_table $table
            dict set found ${kind}_$dir [lindex $table 0 0]
        }
    }
    set found [dict merge $found [pulses $bench $slew $load $opening [Seed $seeds pulse]]]

    set delay [char::latch::opening $bench $arc_slew $arc_load 0.0]
    dict set found delay_rise [lindex [dict get $delay rise] 0]
    dict set found delay_fall [lindex [dict get $delay fall] 0]
    dict set found energy [energy $bench]
    dict set found trials [expr {[char::bench::trials $bench] - $first}]
    rest $bench
    return $found
}

proc timing::Seed {seeds key} {
    return [expr {[dict size $seeds] ? [dict get $seeds $key] : ""}]
}

# ---- FIGURES ----
proc timing::worse {a b} {
    return [expr {max($a, $b)}]
}

# A side's figures in ps and fJ, from its measurements: each edge, the worse edge, and the
# delay's mean.
proc timing::summary {found} {
    foreach key {setup_rise setup_fall hold_rise hold_fall pulse_one pulse_zero delay_rise delay_fall energy} {
        if {![dict exists $found $key] || ![ugard::is_number [dict get $found $key]]} {
            error "no $key among the measurements"
        }
        set $key [expr {double([dict get $found $key])}]
    }
    foreach key {delay_rise delay_fall energy} {
        if {[set $key] <= 0} {
            error "$key [set $key] is not above 0"
        }
    }
    set ps 1e12
    return [dict create \
        setup_rise_ps [expr {$setup_rise * $ps}] setup_fall_ps [expr {$setup_fall * $ps}] \
        setup_ps [expr {[worse $setup_rise $setup_fall] * $ps}] \
        hold_rise_ps [expr {$hold_rise * $ps}] hold_fall_ps [expr {$hold_fall * $ps}] \
        hold_ps [expr {[worse $hold_rise $hold_fall] * $ps}] \
        pulse_one_ps [expr {$pulse_one * $ps}] pulse_zero_ps [expr {$pulse_zero * $ps}] \
        pulse_ps [expr {[worse $pulse_one $pulse_zero] * $ps}] \
        delay_rise_ps [expr {$delay_rise * $ps}] delay_fall_ps [expr {$delay_fall * $ps}] \
        delay_ps [expr {0.5 * ($delay_rise + $delay_fall) * $ps}] \
        energy_fj [expr {$energy * 1e15}]]
}

# The specification's four figures, ours against the kit cell's.
proc timing::compare {ours kit} {
    foreach key {setup_ps delay_ps energy_fj} {
        if {[dict get $kit $key] <= 0} {
            error "the kit cell's $key [dict get $kit $key] is not above 0, so no ratio can be formed"
        }
    }
    return [dict create \
        setup_ratio [expr {[dict get $ours setup_ps] / [dict get $kit setup_ps]}] \
        hold_excess_ps [expr {[dict get $ours hold_ps] - [dict get $kit hold_ps]}] \
        delay_ratio [expr {[dict get $ours delay_ps] / [dict get $kit delay_ps]}] \
        energy_ratio [expr {[dict get $ours energy_fj] / [dict get $kit energy_fj]}]]
}

proc timing::figures {ours kit} {
    set lines {}
    foreach side {ug kit} figures [list $ours $kit] {
        dict for {name value} $figures {
            lappend lines [format "%s_%s = %.6g" $side $name $value]
        }
    }
    dict for {name value} [compare $ours $kit] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

# ---- GRID FIGURES ----
# TABLE as numbers, checked against the grid: a row per enable slew, a value per data slew.
proc timing::grid {table what} {
    set n [llength [dict get $::char::settings constraint_slews]]
    if {[llength $table] != $n} {
        error "$what has [llength $table] rows, not $n"
    }
    set c 0
    foreach row $table {
        if {[llength $row] != $n} {
            error "$what row $c has [llength $row] values, not $n"
        }
        set d 0
        foreach value $row {
            if {![ugard::is_number $value]} {
                error "$what at $c $d: '$value' is not a number"
            }
            incr d
        }
        incr c
    }
    return [lmap row $table {lmap value $row {expr {double($value)}}}]
}

proc timing::worse_table {rise fall} {
    return [lmap r [grid $rise "the rise table"] f [grid $fall "the fall table"] {
        lmap a $r b $f {worse $a $b}
    }]
}

# The greatest of ours less the kit cell's over the points of the grid.
proc timing::greatest_excess {ours kit} {
    set greatest ""
    foreach r [grid $ours "our table"] k [grid $kit "the kit cell's table"] {
        foreach a $r b $k {
            if {$greatest eq "" || $a - $b > $greatest} {
                set greatest [expr {$a - $b}]
            }
        }
    }
    return $greatest
}

# A side's tables in ps: each data edge and the worse edge, of setup and hold.
proc timing::table_summary {found} {
    set tables {}
    foreach kind {setup hold} {
        foreach dir {rise fall} {
            set key ${kind}_${dir}_table
            if {![dict exists $found $key]} {
                error "no $key among the measurements"
            }
            dict set tables $key [lmap row [grid [dict get $found $key] $key] {
                lmap value $row {expr {$value * 1e12}}
            }]
        }
        dict set tables ${kind}_table \
            [worse_table [dict get $tables ${kind}_rise_table] [dict get $tables ${kind}_fall_table]]
    }
    return $tables
}

# Each point of each side's tables as NAME_C_D_ps (C the enable slew's index, D the data
# slew's), then the greatest excess of the worse setup and of the worse hold.
proc timing::table_figures {ours kit} {
    set lines {}
    foreach side {ug kit} tables [list $ours $kit] {
        dict for {name table} $tables {
            set c 0
            foreach row $table {
                set d 0
                foreach value $row {
                    lappend lines [format "%s_%s_%d_%d_ps = %.6g" $side $name $c $d $value]
                    incr d
                }
                incr c
            }
        }
    }
    foreach kind {setup hold} {
        lappend lines [format "%s_table_excess_ps = %.6g" $kind \
            [greatest_excess [dict get $ours ${kind}_table] [dict get $kit ${kind}_table]]]
    }
    return [join $lines \n]
}

# ---- RUN ----
proc timing::run {arguments} {
    variable notes {}
    set start [clock milliseconds]
    set in [inputs $arguments]
    set seeds [seeds [dict get $in liberty] [dict get $in cell] [dict get $in roles]]
    set session [char::session::open [file join [dict get $in dir] ngspice] [deck $in]]
    try {
        set found {}
        foreach side {ug kit} name [list [dict get $in cell] [dict get $in kit]] \
                side_seeds [list $seeds {}] {
            set bench [side_bench $session $side [dict get $in roles] [dict get $in vdd]]
            dict set bench name $name
            dict set found $side [measure $bench $side_seeds]
        }
    } finally {
        char::session::close $session
        set f [open [file join [dict get $in dir] searches.txt] w]
        puts $f [join $notes \n]
        close $f
    }
    set ours [dict get $found ug]
    set kit [dict get $found kit]
    puts [figures [summary $ours] [summary $kit]]\n[table_figures [table_summary $ours] [table_summary $kit]]
    puts stderr [format "timing: %s %d trials, %s %d trials, %.1f s" \
        [dict get $in cell] [dict get $found ug trials] [dict get $in kit] [dict get $found kit trials] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {timing::run $argv} message]} {
        puts stderr "timing: $message"
        exit 1
    }
}
