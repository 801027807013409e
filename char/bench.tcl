namespace eval char::bench {}

# ---- ONE CELL IN ONE SESSION ----
# CELL is the cell's description (char::cells), CORNER a dict with process vdd temp.
# The supply node is vpwr_, never vdd: ngspice miswires subcircuit ports on a net named
# like a parameter.
proc char::bench::open {folder cellname netlist corner} {
    set ports [subckt_ports $netlist $cellname]
    set vdd [dict get $corner vdd]
    set body [list "vvpwr vpwr_ 0 $vdd"]
    set nodes {}
    set pins {}
    foreach port $ports {
        switch -- $port {
            VPWR { lappend nodes vpwr_ }
            VGND { lappend nodes 0 }
            default {
                set node [string tolower $port]_
                lappend nodes $node
                dict set pins $port $node
            }
        }
    }
    if {"VPWR" ni $ports || "VGND" ni $ports} {
        error "char::bench: $cellname has no VPWR or VGND port: $ports"
    }
    set cell [char::cells::get $cellname]
    foreach pin [dict get $cell inputs] {
        if {![dict exists $pins $pin]} {
            error "char::bench: $cellname has no input port $pin in $netlist"
        }
        lappend body "v[string tolower $pin] [dict get $pins $pin] 0 pwl(0 0 1 0)"
    }
    foreach pin [dict get $cell outputs] {
        if {![dict exists $pins $pin]} {
            error "char::bench: $cellname has no output port $pin in $netlist"
        }
        lappend body "c[string tolower $pin] [dict get $pins $pin] 0 1e-15"
    }
    lappend body "xdut [join $nodes] $cellname"

    set deck [char::session::deck_text -title "char $cellname [dict get $corner name]" \
        -models [models_file] -process [dict get $corner process] -temp [dict get $corner temp] \
        -options [dict get $::char::settings spice_options] -include [list [file normalize $netlist]] \
        -body $body]
    set session [char::session::open $folder $deck]
    set t [dict get $::char::settings thresholds]
    set span [expr {([dict get $t slew_upper_rise] - [dict get $t slew_lower_rise]) / 100.0}]
    return [dict create session $session cell $cell vdd $vdd pins $pins \
        ramp_per_slew [expr {[dict get $t slew_derate] / $span}] \
        lower [expr {[dict get $t slew_lower_rise] / 100.0}] \
        upper [expr {[dict get $t slew_upper_rise] / 100.0}]]
}

proc char::bench::models_file {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "char::bench: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "char::bench: no model library $path"
    }
    return $path
}

# The port lists of every .subckt CELL line in netlist TEXT, upper case, in order, with
# parameters (key=value) left out.
proc char::bench::subckt_lines {text cell} {
    regsub -all {\n[ \t]*\+} $text { } text
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $words 0] .subckt]
                && [string equal -nocase [lindex $words 1] $cell]} {
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] < 0} { lappend ports [string toupper $word] }
            }
            lappend found $ports
        }
    }
    return $found
}

# The ports of subcircuit CELL in NETLIST.
proc char::bench::subckt_ports {netlist cell} {
    if {[catch {::open $netlist r} f]} {
        error "char::bench: cannot read netlist $netlist"
    }
    set text [read $f]
    ::close $f
    set found [subckt_lines $text $cell]
    if {[llength $found] != 1} {
        error "char::bench: $netlist holds subcircuit $cell [llength $found] times, not once"
    }
    return [lindex $found 0]
}

proc char::bench::close {bench} {
    char::session::close [dict get $bench session]
}

# ---- STIMULUS ----
# The full ramp of an edge of table slew SLEW (s).
proc char::bench::ramp {bench slew} {
    return [expr {$slew * [dict get $bench ramp_per_slew]}]
}

# PWL points of an input that starts at LEVEL (0 or 1) and makes EDGES, each {t50 slew},
# alternating in direction. Edges may touch but not overlap.
proc char::bench::pwl {bench level edges} {
    set vdd [dict get $bench vdd]
    set v [expr {$level ? $vdd : 0.0}]
    set points [list 0 $v]
    set last 0.0
    foreach edge $edges {
        lassign $edge t50 slew
        set half [expr {0.5 * [ramp $bench $slew]}]
        set t0 [expr {$t50 - $half}]
        set t1 [expr {$t50 + $half}]
        if {$t0 < $last - 1e-15} {
            error "char::bench: an edge at [format %.4g $t50] s overlaps the one before it"
        }
        set next [expr {$v == 0.0 ? $vdd : 0.0}]
        if {$t0 > $last + 1e-15} {
            lappend points [format %.6e $t0] $v
        }
        lappend points [format %.6e $t1] $next
        set v $next
        set last $t1
    }
    return $points
}

# One transient. STIMULUS is a dict of input pin to {level edges}; LOAD in farads on every
# output. Returns the wave dict with v(pin_) of each pin and i(vvpwr), i(v<input>).
proc char::bench::run {bench stimulus load stop} {
    set sources {}
    set caps {}
    set probes {}
    set cell [dict get $bench cell]
    foreach pin [dict get $cell inputs] {
        if {![dict exists $stimulus $pin]} {
            error "char::bench: the stimulus leaves input $pin undriven"
        }
        lassign [dict get $stimulus $pin] level edges
        dict set sources v[string tolower $pin] [pwl $bench $level $edges]
        lappend probes v([dict get $bench pins $pin])
    }
    foreach pin [dict get $cell outputs] {
        dict set caps c[string tolower $pin] $load
        lappend probes v([dict get $bench pins $pin])
    }
    lappend probes i(vvpwr)
    foreach pin [dict get $cell inputs] {
        lappend probes i(v[string tolower $pin])
    }
    return [char::session::tran [dict get $bench session] $sources $caps $stop $probes]
}

# The voltage of PIN in WAVE.
proc char::bench::v {bench wave pin} {
    return [dict get $wave v([dict get $bench pins $pin])]
}

# Energy drawn from the supply over [T0, T1].
proc char::bench::supply_energy {bench wave t0 t1} {
    set current [dict get $wave i(vvpwr)]
    set charge [char::wave::integral [dict get $wave time] $current $t0 $t1]
    return [expr {-[dict get $bench vdd] * $charge}]
}

# Charge delivered by the source of input PIN over [T0, T1].
proc char::bench::input_charge {bench wave pin t0 t1} {
    set current [dict get $wave i(v[string tolower $pin])]
    return [expr {-[char::wave::integral [dict get $wave time] $current $t0 $t1]}]
}

proc char::bench::trials {bench} {
    return [char::session::trials [dict get $bench session]]
}
