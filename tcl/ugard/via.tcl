namespace eval ugard {}

proc ugard::via_stack {args} {
    set name ugard::via_stack
    set ct [rule ct.1]
    set p [params $name [list \
        [list box  box  "" $ct 100] \
        [list to   enum met1 {met1 met2} ""] \
        [list rows int  0 0 64] \
        [list cols int  0 0 64] \
    ] $args]
    dict with p {}
    lassign $box bx0 by0 bx1 by1
    set x0 [i $bx0]; set y0 [i $by0]; set x1 [i $bx1]; set y1 [i $by1]
    set C [ri ct.1]
    set P [expr {$C + [ri ct.2]}]

    # the mcon array, centred in the li1 box; 0 rows or columns is as many as fit
    set fit_c [expr {($x1 - $x0 - $C) / $P + 1}]
    set fit_r [expr {($y1 - $y0 - $C) / $P + 1}]
    foreach {key n fit span} [list cols $cols $fit_c [expr {$x1 - $x0}] rows $rows $fit_r [expr {$y1 - $y0}]] {
        if {$n > $fit} {
            set need [expr {$C + ($n - 1) * $P}]
            error "$name: $key=$n needs [format %.3f [um $need]] um of li1 for its mcons (ct.1, ct.2), the box gives [format %.3f [um $span]] um"
        }
    }
    if {!$cols} { set cols $fit_c }
    if {!$rows} { set rows $fit_r }
    set aw [expr {$C + ($cols - 1) * $P}]
    set ah [expr {$C + ($rows - 1) * $P}]
    set ax0 [expr {$x0 + ($x1 - $x0 - $aw) / 2}]
    set ay0 [expr {$y0 + ($y1 - $y0 - $ah) / 2}]
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            set u [expr {$ax0 + $c * $P}]
            set v [expr {$ay0 + $r * $P}]
            emit mcon $u $v [expr {$u + $C}] [expr {$v + $C}]
        }
    }
    set arr [list $ax0 $ay0 [expr {$ax0 + $aw}] [expr {$ay0 + $ah}]]
    # the longer side of the box takes the enclosures that hold in one direction only
    set along_x [expr {$x1 - $x0 >= $y1 - $y0}]

    # met1 over the mcons: m1.4 all round, m1.5 at the two ends
    set m1 [_enclose $arr [ri m1.4] [ri m1.5] $along_x]
    set nv 0
    set m2 {}
    if {$to eq "met2"} {
        # Magic draws via1 as an area of via.1a + 2 via.4a (0.26 um), at via.1a + via.2 pitch;
        # the cut is made inside it when GDS is written.
        set V [expr {[ri via.1a] + 2 * [ri via.4a]}]
        set VP [expr {[ri via.1a] + [ri via.2]}]
        set e1 [expr {[ri via.5a] - [ri via.4a]}]
        set e2 [expr {[ri m2.5] - [ri m2.4]}]
        set room [_enclose $m1 0 [expr {-$e1}] $along_x]
        lassign $room rx0 ry0 rx1 ry1
        set vc [expr {max(1, ($rx1 - $rx0 - $V) / $VP + 1)}]
        set vr [expr {max(1, ($ry1 - $ry0 - $V) / $VP + 1)}]
        set vw [expr {$V + ($vc - 1) * $VP}]
        set vh [expr {$V + ($vr - 1) * $VP}]
        set cx [expr {($rx0 + $rx1) / 2}]
        set cy [expr {($ry0 + $ry1) / 2}]
        set vx0 [expr {$cx - $vw / 2}]
        set vy0 [expr {$cy - $vh / 2}]
        for {set r 0} {$r < $vr} {incr r} {
            for {set c 0} {$c < $vc} {incr c} {
                set u [expr {$vx0 + $c * $VP}]
                set v [expr {$vy0 + $r * $VP}]
                emit via1 $u $v [expr {$u + $V}] [expr {$v + $V}]
            }
        }
        set nv [expr {$vr * $vc}]
        set varr [list $vx0 $vy0 [expr {$vx0 + $vw}] [expr {$vy0 + $vh}]]
        # met1 grows where one via needs more than the mcons gave it
        set m1 [rect_union $m1 [_enclose $varr 0 $e1 $along_x]]
        set m2 [_least_area [_enclose $varr 0 $e2 $along_x] [rule m2.6] $along_x]
    }
    set m1 [_least_area $m1 [rule m1.6] $along_x]
    emit metal1 {*}$m1
    set bbox $m1
    if {[llength $m2]} {
        emit metal2 {*}$m2
        set bbox [rect_union $bbox $m2]
    }
    return [dict create bbox $bbox terminals [dict create met1 $m1 met2 $m2] \
        mcons [list $rows $cols] vias $nv]
}

# A rectangle grown by SIDE all round and by END more at the ends of the long axis.
proc ugard::_enclose {r side end along_x} {
    lassign $r x0 y0 x1 y1
    if {$along_x} {
        return [list [expr {$x0 - $side - $end}] [expr {$y0 - $side}] [expr {$x1 + $side + $end}] [expr {$y1 + $side}]]
    }
    return [list [expr {$x0 - $side}] [expr {$y0 - $side - $end}] [expr {$x1 + $side}] [expr {$y1 + $side + $end}]]
}

# A metal rectangle lengthened along its long axis, evenly, up to a least area in um^2.
proc ugard::_least_area {r least along_x} {
    lassign $r x0 y0 x1 y1
    set g [t grid]
    set w [expr {$x1 - $x0}]
    set h [expr {$y1 - $y0}]
    if {$w * $h * $g * $g >= $least - 1e-12} { return $r }
    if {$along_x} {
        set need [expr {int(ceil($least / ($h * $g * $g) - 1e-9))}]
        set d [expr {$need - $w}]
        set d [expr {$d + $d % 2}]
        return [list [expr {$x0 - $d / 2}] $y0 [expr {$x1 + $d / 2}] $y1]
    }
    set need [expr {int(ceil($least / ($w * $g * $g) - 1e-9))}]
    set d [expr {$need - $h}]
    set d [expr {$d + $d % 2}]
    return [list $x0 [expr {$y0 - $d / 2}] $x1 [expr {$y1 + $d / 2}]]
}
