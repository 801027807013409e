namespace eval pcell_sweep {
    # ---- THE LIST ----
    # One row a family: the sweep cell, the device, then each varied parameter's values.
    # Each case is a device with its own ports D, G and S (numbered in its cell), tied by
    # a tap beside it or a guard ring around it.
    variable families {
        sweep_nfet  nfet {w {0.36 0.42 1.0 2.0} l {0.15 0.5} nf {1 2 3 4 5 6 7 8} tie tap}
        sweep_pfet  pfet {w {0.42 0.55 1.0 2.0} l {0.15 0.5} nf {1 2 3 4 5 6 7 8} tie tap}
        sweep_stack nfet {w {0.42 1.0} l {0.15} nf {2 3 4} tie tap stack 1}
        sweep_stack pfet {w {0.42 1.0} l {0.15} nf {2 3} tie tap stack 1}
        sweep_ring  nfet {w {0.42 1.0} l {0.15} nf {1 4} tie ring ring_width {0.17 0.3 0.5}}
        sweep_ring  pfet {w {0.42 1.0} l {0.15} nf {1 4} tie ring ring_width {0.17 0.3 0.5}}
        sweep_strap nfet {w {1.0} l {0.15} nf {4} tie tap strap li1}
        sweep_strap nfet {w {1.0} l {0.15} nf {4} tie tap strap met1}
        sweep_strap pfet {w {2.0} l {0.15} nf {2} tie tap strap li1}
    }
    # Special nfets (w under 0.42) have models only to l = 0.175: their long case is 0.175.
    variable special_l 0.175
    # room between cases, over nwell.2a (1.27) between two cases' wells
    variable gap 1.5
    variable row_width 48.0
}

# Every case of a cell, in order, as dicts: cell k kind w l nf tie stack strap ring_width.
proc pcell_sweep::cases {cell} {
    variable families
    variable special_l
    set out {}
    set k 0
    foreach {c kind spec} $families {
        if {$c ne $cell} continue
        set d [dict merge {tie tap stack 0 strap met ring_width {0.17}} $spec]
        foreach w [dict get $d w] {
            foreach l [dict get $d l] {
                if {$kind eq "nfet" && $w < 0.42 && $l > $special_l} { set l $special_l }
                foreach nf [dict get $d nf] {
                    foreach rw [dict get $d ring_width] {
                        lappend out [dict create cell $cell k $k kind $kind w $w l $l nf $nf \
                            tie [dict get $d tie] stack [dict get $d stack] \
                            strap [dict get $d strap] ring_width $rw]
                        incr k
                    }
                }
            }
        }
    }
    if {![llength $out]} { error "pcell_sweep: no case in cell '$cell'" }
    return $out
}

proc pcell_sweep::cells {} {
    variable families
    set out {}
    foreach {c kind spec} $families {
        if {$c ni $out} { lappend out $c }
    }
    return $out
}

# The body net of a case: nfets share the substrate, each pfet has a well of its own.
proc pcell_sweep::body {case} {
    if {[dict get $case kind] eq "nfet"} { return VSUB }
    return B[dict get $case k]
}

proc pcell_sweep::ports {cell} {
    set out {}
    set sub 0
    foreach c [cases $cell] {
        set k [dict get $c k]
        lappend out D$k G$k S$k
        if {[dict get $c kind] eq "pfet"} { lappend out B$k } else { set sub 1 }
    }
    if {$sub} { lappend out VSUB }
    return $out
}

# The model a case asks for, as the fet primitive names it.
proc pcell_sweep::model {case} {
    if {[dict get $case kind] eq "pfet"} { return [ugard::t pfet_model] }
    if {[dict get $case w] < [ugard::t nfet_special_below] - 1e-9} { return [ugard::t nfet_special_model] }
    return [ugard::t nfet_model]
}

# The regions of a case's diffusion, left to right: S and D in turn, or, in a stack, S,
# the inner nodes and D.
proc pcell_sweep::regions {case} {
    set k [dict get $case k]
    set nf [dict get $case nf]
    set out {}
    for {set r 0} {$r <= $nf} {incr r} {
        if {[dict get $case stack]} {
            lappend out [expr {$r == 0 ? "S$k" : ($r == $nf ? "D$k" : "n${k}_$r")}]
        } else {
            lappend out [expr {$r % 2 ? "D$k" : "S$k"}]
        }
    }
    return $out
}

# ---- REFERENCE NETLIST ----
# Written from the requested parameters: one device a finger, as Magic extracts them.
proc pcell_sweep::reference {cell} {
    set lines [list "* $cell: reference netlist of the primitive sweep, written by tests/cases/pcell_sweep.tcl" \
        ".subckt $cell [join [ports $cell]]"]
    foreach c [cases $cell] {
        set k [dict get $c k]
        set regs [regions $c]
        for {set f 0} {$f < [dict get $c nf]} {incr f} {
            lappend lines [format "XM%d_%d %s G%d %s %s %s w=%s l=%s" $k $f [lindex $regs [expr {$f + 1}]] $k \
                [lindex $regs $f] [body $c] [model $c] [dict get $c w] [dict get $c l]]
        }
    }
    lappend lines ".ends" ""
    return [join $lines \n]
}

# ---- LAYOUT ----
# Draws one case with its diffusion's lower-left corner at (x, y), um; returns its bbox
# (um) and the labels it asks for as {name layer rect}.
proc pcell_sweep::draw_case {case x y} {
    set k [dict get $case k]
    set kind [dict get $case kind]
    set w [dict get $case w]
    set nf [dict get $case nf]
    set strap [dict get $case strap]
    set ring [expr {[dict get $case tie] eq "ring"}]
    set regs [regions $case]
    set sd {}
    foreach r $regs { lappend sd [expr {[string match n* $r] ? "n" : "c"}] }
    set opts [list -w $w -l [dict get $case l] -nf $nf -origin [list $x $y] -sd $sd]
    if {$kind eq "pfet"} { lappend opts -well [expr {!$ring}] }
    lappend opts -gate [expr {$strap eq "li1" ? "none" : "top"}]
    set dev [ugard::$kind {*}$opts]
    set terms [dict get $dev terminals]
    set box [ugard::rect_um [dict get $dev bbox]]
    set labels {}
    set y1 [expr {$y + $w}]

    if {$strap eq "li1"} {
        # li1 only: the strips run on li1 to a source bus below and a drain bus above; the
        # gates come down on poly, under the source bus, to a bar with its contact.
        set sbus [list $x [expr {$y - 0.52}] [lindex $box 2] [expr {$y - 0.35}]]
        set dbus [list $x [expr {$y1 + 0.35}] [lindex $box 2] [expr {$y1 + 0.52}]]
        for {set r 0} {$r <= $nf} {incr r} {
            lassign [ugard::rect_um [dict get $terms sd$r]] a b c d
            if {[lindex $regs $r] eq "S$k"} {
                ugard::r locali $a [lindex $sbus 1] $c $b
            } else {
                ugard::r locali $a $d $c [lindex $dbus 3]
            }
        }
        ugard::r locali {*}$sbus
        ugard::r locali {*}$dbus
        set g0 [ugard::rect_um [dict get $terms g0]]
        set gl [ugard::rect_um [dict get $terms g[expr {$nf - 1}]]]
        for {set f 0} {$f < $nf} {incr f} {
            lassign [ugard::rect_um [dict get $terms g$f]] a b c d
            ugard::r poly $a [expr {$y - 0.9}] $c $b
        }
        set bx0 [expr {min([lindex $g0 0], ([lindex $g0 0] + [lindex $gl 2]) / 2.0 - 0.165)}]
        set bx1 [expr {max([lindex $gl 2], ([lindex $g0 0] + [lindex $gl 2]) / 2.0 + 0.165)}]
        set bx0 [format %.3f [expr {round($bx0 / 0.005) * 0.005}]]
        set bx1 [format %.3f [expr {round($bx1 / 0.005) * 0.005}]]
        ugard::r poly $bx0 [expr {$y - 1.2}] $bx1 [expr {$y - 0.9}]
        set g [ugard::pcon [format %.3f [expr {($bx0 + $bx1) / 2.0}]] [expr {$y - 1.05}] h]
        lappend labels [list G$k locali [ugard::rect_um $g]] [list S$k locali $sbus] [list D$k locali $dbus]
        set box [list [lindex $box 0] [expr {$y - 1.2}] [lindex $box 2] [lindex $dbus 3]]
    } else {
        # metal: each source strip up to met1 and down to a met1 bus, each drain strip up
        # to met2 and up to a met2 bus; the gate's li1 runs up to a via stack to met1
        set sbus [list $x [expr {$y - 0.53}] [lindex $box 2] [expr {$y - 0.3}]]
        set dtop [expr {$y1 + 1.2}]
        set dbus [list $x $dtop [lindex $box 2] [expr {$dtop + 0.26}]]
        for {set r 0} {$r <= $nf} {incr r} {
            set reg [lindex $regs $r]
            if {[string match n* $reg]} continue
            set li [ugard::rect_um [dict get $terms sd$r]]
            if {$reg eq "S$k"} {
                set v [ugard::via_stack -box $li -to met1]
                lassign [ugard::rect_um [dict get $v terminals met1]] a b c d
                ugard::r metal1 $a [lindex $sbus 1] $c $b
            } else {
                set v [ugard::via_stack -box $li -to met2]
                lassign [ugard::rect_um [dict get $v terminals met2]] a b c d
                ugard::r metal2 $a $d $c [lindex $dbus 3]
            }
        }
        ugard::r metal1 {*}$sbus
        ugard::r metal2 {*}$dbus
        lassign [ugard::rect_um [dict get $terms gate]] a b c d
        set gtop [expr {$y1 + 0.95}]
        ugard::r locali $a $d $c $gtop
        set gv [ugard::via_stack -box [list $a [expr {$gtop - 0.34}] $c $gtop] -to met1]
        lappend labels [list G$k metal1 [ugard::rect_um [dict get $gv terminals met1]]] \
            [list S$k metal1 $sbus] [list D$k metal2 $dbus]
        set box [list [lindex $box 0] [lindex $sbus 1] [lindex $box 2] [lindex $dbus 3]]
    }

    # ---- TIE ----
    set body [body $case]
    if {$ring} {
        lassign $box a b c d
        set inner [list [format %.3f [expr {$a - 0.3}]] [format %.3f [expr {$b - 0.3}]] \
            [format %.3f [expr {$c + 0.3}]] [format %.3f [expr {$d + 0.3}]]]
        set t [ugard::guard_ring -type [expr {$kind eq "nfet" ? "p" : "n"}] -inner $inner \
            -width [dict get $case ring_width]]
        lappend labels [list $body locali [ugard::rect_um [lindex [dict get $t terminals li1] 0]]]
        set box [ugard::rect_um [dict get $t bbox]]
    } else {
        # a tap strip beside the diffusion, difftap.3 clear of it
        set len [format %.3f [expr {max($w, 0.415)}]]
        set tx [format %.3f [expr {$x - 0.27 - 0.17}]]
        set t [ugard::tap -type [expr {$kind eq "nfet" ? "p" : "n"}] -dir v -length $len \
            -origin [list $tx $y] -well [expr {$kind eq "pfet"}] -mcon 1]
        lappend labels [list $body locali [ugard::rect_um [dict get $t terminals li1]]]
        set box [ugard::rect_um [ugard::rect_union [ugard::rect_i $box] [dict get $t bbox]]]
    }
    return [list $box $labels]
}

# Draws a whole sweep cell into the current Magic cell (or, in tclsh, into ugard::shapes):
# the cases in rows, then the port labels in the order of `ports`.
proc pcell_sweep::draw {cell} {
    variable gap
    variable row_width
    set x 1.0
    set y 1.5
    set row_top 0
    set all {}
    foreach c [cases $cell] {
        lassign [ugard::measure {lindex [draw_case $c 0 0] 0}] ex0 ey0 ex1 ey1
        set cw [expr {$ex1 - $ex0}]
        set ch [expr {$ey1 - $ey0}]
        if {$x > 1.0 && $x + $cw > $row_width} {
            set x 1.0
            set y [expr {$row_top + $gap}]
        }
        set ox [_grid [expr {$x - $ex0}]]
        set oy [_grid [expr {$y - $ey0}]]
        lassign [draw_case $c $ox $oy] box labels
        lappend all {*}$labels
        set x [expr {[lindex $box 2] + $gap}]
        set row_top [expr {max($row_top, [lindex $box 3])}]
    }
    set order [ports $cell]
    set done {}
    foreach l $all {
        lassign $l name layer rect
        if {$name in $done} continue
        lappend done $name
        set idx [expr {[lsearch -exact $order $name] + 1}]
        ugard::emit_label $name $layer [ugard::rect_i $rect] [list $idx inout signal]
    }
    if {[llength $done] != [llength $order]} {
        error "pcell_sweep: $cell labels [llength $done] ports of [llength $order]"
    }
}

proc pcell_sweep::_grid {v} {
    return [format %.3f [expr {round($v / 0.005) * 0.005}]]
}
