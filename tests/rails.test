package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases rails]
set scratch [file join $root build tests rails]

# The exit status of one OpenROAD run of SCRIPT on DEF, and the check's lines.
proc run {script def} {
    set ::env(RAILS_DEF) $def
    set code [catch {exec openroad -no_init -exit [file join $::cases $script] 2>@1} out opts]
    if {!$code} {
        set status 0
    } elseif {[lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS"} {
        set status [lindex [dict get $opts -errorcode] 2]
    } else {
        set status "not run ([dict get $opts -errorcode])"
    }
    set ::output $out
    set lines {}
    foreach line [split $out \n] {
        if {[regexp {ugard_rails: .*} $line text]} {
            lappend lines $text
        }
    }
    return [list $status $lines]
}

proc rails {name} {
    return [run check.tcl [file join $::cases $name.def]]
}

# A floorplan of ROWS double-height rows, each of GROUPS groups of a tap pair, a ug_latp_1
# and an inv_1 pair, 11 sites a group; writes it to FILE.
proc write_floorplan {file rows groups} {
    set width [expr {$groups * 11 * 460}]
    set height [expr {$rows * 5440}]
    set components {}
    set rails {VDD {} VSS {}}
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * 5440}]
        for {set g 0} {$g < $groups} {incr g} {
            set x [expr {$g * 11 * 460}]
            lappend components "- tap_${r}_${g}_0 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( $x $y ) N ;"
            lappend components "- tap_${r}_${g}_1 sky130_fd_sc_hd__tapvpwrvgnd_1 + FIXED ( $x [expr {$y + 2720}] ) FS ;"
            lappend components "- latch_${r}_${g} ug_latp_1 + PLACED ( [expr {$x + 460}] $y ) [expr {$g % 2 ? "FN" : "N"}] ;"
            lappend components "- inv_${r}_${g}_0 sky130_fd_sc_hd__inv_1 + PLACED ( [expr {$x + 3680}] $y ) N ;"
            lappend components "- inv_${r}_${g}_1 sky130_fd_sc_hd__inv_1 + PLACED ( [expr {$x + 3680}] [expr {$y + 2720}] ) FS ;"
        }
        dict lappend rails VSS $y
        dict lappend rails VDD [expr {$y + 2720}]
    }
    dict lappend rails VSS $height

    set f [open $file w]
    puts $f "VERSION 5.8 ;\nDESIGN scale ;\nUNITS DISTANCE MICRONS 1000 ;"
    puts $f "DIEAREA ( 0 0 ) ( $width $height ) ;"
    puts $f "COMPONENTS [llength $components] ;"
    puts $f [join $components \n]
    puts $f "END COMPONENTS\nSPECIALNETS 2 ;"
    foreach {net use pins} {VDD POWER {( * VPWR ) ( * VPB )} VSS GROUND {( * VGND ) ( * VNB )}} {
        set wires {}
        foreach y [dict get $rails $net] {
            lappend wires "met1 480 + SHAPE FOLLOWPIN ( 0 $y ) ( $width * )"
        }
        puts $f "- $net $pins + USE $use\n  + ROUTED [join $wires "\n    NEW "] ;"
    }
    puts $f "END SPECIALNETS\nEND DESIGN"
    close $f
}

# ---- GOOD FLOORPLANS ----

# Ten placed cells in N, FS, S and FN, an unplaced inv_1, and a VSS met4 stripe over them.
test good {every supply pin on its own rail} -body {
    rails good
} -result {0 {{ugard_rails: 20 supply pins of 10 instances on 5 met1 rails}}}

test overlap {a VSS rail 5 nm over the pins' edge at y 10.88} -body {
    rails overlap
} -result {0 {{ugard_rails: 20 supply pins of 10 instances on 5 met1 rails}}}

# ---- WRONG RAILS ----

test swapped {VSS and VDD rails swapped between y 5.44 and 8.16} -body {
    rails swapped
} -result {1 {{ugard_rails: tap_1 (sky130_fd_sc_hd__tapvpwrvgnd_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: tap_2 (sky130_fd_sc_hd__tapvpwrvgnd_1) VPWR, net VDD: on the VSS rail at y 8.160 um} {ugard_rails: latch_0 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_1 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_1 (ug_latp_1) VPWR, net VDD: on the VSS rail at y 8.160 um} {ugard_rails: latch_2 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_3 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_3 (ug_latp_1) VPWR, net VDD: on the VSS rail at y 8.160 um} {ugard_rails: inv_0 (sky130_fd_sc_hd__inv_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: inv_1 (sky130_fd_sc_hd__inv_1) VPWR, net VDD: on the VSS rail at y 8.160 um} {ugard_rails: 10 bad supply pins}}}

test off-row {latch_1 one hd row up} -body {
    rails off-row
} -result {1 {{ugard_rails: latch_1 (ug_latp_1) VGND, net VSS: on the VDD rail at y 8.160 um, on no VSS rail at y 13.600 um} {ugard_rails: latch_1 (ug_latp_1) VPWR, net VDD: on the VSS rail at y 10.880 um} {ugard_rails: 2 bad supply pins}}}

# The rail at y 5.44 is split between the nets: VDD on the left and listed first, then VSS
# on the left and listed first. A pin on both pieces fails in either order.
test mixed-left {VDD piece left of x 2.0 at y 5.44} -body {
    rails mixed-left
} -result {1 {{ugard_rails: tap_1 (sky130_fd_sc_hd__tapvpwrvgnd_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_0 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_3 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: 3 bad supply pins}}}

test mixed-right {VDD piece right of x 7.0 at y 5.44} -body {
    rails mixed-right
} -result {1 {{ugard_rails: latch_1 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: latch_2 (ug_latp_1) VGND, net VSS: on the VDD rail at y 5.440 um} {ugard_rails: 2 bad supply pins}}}

# ---- PINS ON NO RAIL ----

test no-rail {no VSS rail at y 10.88} -body {
    rails no-rail
} -result {1 {{ugard_rails: tap_2 (sky130_fd_sc_hd__tapvpwrvgnd_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: latch_1 (ug_latp_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: latch_3 (ug_latp_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: inv_1 (sky130_fd_sc_hd__inv_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: 4 bad supply pins}}}

test abut {a VSS rail whose edge meets the pins' edge at y 11.12} -body {
    rails abut
} -result {1 {{ugard_rails: tap_2 (sky130_fd_sc_hd__tapvpwrvgnd_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: latch_1 (ug_latp_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: latch_3 (ug_latp_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: inv_1 (sky130_fd_sc_hd__inv_1) VGND, net VSS: on no VSS rail at y 10.880 um} {ugard_rails: 4 bad supply pins}}}

test unconnected {tap_0 VGND on no net} -body {
    rails unconnected
} -result {1 {{ugard_rails: tap_0 (sky130_fd_sc_hd__tapvpwrvgnd_1) VGND: not connected to a net} {ugard_rails: 1 bad supply pin}}}

# ---- NOTHING TO CHECK ----

test unplaced {no placed instance} -body {
    rails unplaced
} -result {1 {{ugard_rails: no supply pin with met1 shapes on a placed instance}}}

test no-met1 {supply nets with met4 stripes only} -body {
    rails no-met1
} -result {1 {{ugard_rails: no met1 special wire on a supply net}}}

test no-block {the check without a block} -body {
    run no-block.tcl {}
} -result {1 {{ugard_rails: no block loaded}}}

# ---- INPUTS ----

test missing-def {a DEF that does not exist} -body {
    list {*}[rails no-such-file] [string match "*no-such-file.def does not exist*" $::output]
} -result {1 {} 1}

test garbled-def {a placement without its y} -body {
    list {*}[rails garbled] [string match "*DEF parser returns an error*" $::output]
} -result {1 {} 1}

# ---- SCALE ----

test scale {4320 cells on 49 rails in seconds} -setup {
    file mkdir $scratch
    write_floorplan [file join $scratch scale.def] 24 36
} -body {
    set start [clock milliseconds]
    set result [run check.tcl [file join $scratch scale.def]]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    puts "scale: [format %.1f $seconds] s"
    list {*}$result [expr {$seconds < 20}]
} -result {0 {{ugard_rails: 8640 supply pins of 4320 instances on 49 met1 rails}} 1}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
