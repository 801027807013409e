namespace eval ugard {}

proc ugard::guard_ring {args} {
    set name ugard::guard_ring
    set lic [rule licon.1]
    set e2 [rule licon.2]
    # each side holds at least one licon, licon.2 clear of the inner corners
    set inner_least [format %.3f [expr {2 * $e2 + $lic}]]
    set p [params $name [list \
        [list type   enum   "" {p n} ""] \
        [list inner  box    "" $inner_least 200] \
        [list width  length $lic $lic 2.0] \
        [list met1   int    1 0 1] \
    ] $args]
    dict with p {}
    lassign $inner ix0 iy0 ix1 iy1

    set x0 [i $ix0]; set y0 [i $iy0]; set x1 [i $ix1]; set y1 [i $iy1]
    set W [i $width]
    set X0 [expr {$x0 - $W}]; set Y0 [expr {$y0 - $W}]
    set X1 [expr {$x1 + $W}]; set Y1 [expr {$y1 + $W}]
    set C [ri licon.1]
    set gap [ri licon.2]
    if {$type eq "p"} { set d psubdiff; set dc psubdiffcont } else { set d nsubdiff; set dc nsubdiffcont }

    # sides as rectangles: bottom and top run the full length, left and right between them
    set sides [list \
        [list $X0 $Y0 $X1 $y0] \
        [list $X0 $y1 $X1 $Y1] \
        [list $X0 $y0 $x0 $y1] \
        [list $x1 $y0 $X1 $y1] \
    ]
    foreach s $sides { emit $d {*}$s }

    # contact strips centred across each side, stopping licon.2 short of the inner corners,
    # so that the strips of two sides keep licon.2 apart
    set off [expr {($W - $C) / 2}]
    set strips [list \
        [list [expr {$x0 + $gap}] [expr {$Y0 + $off}] [expr {$x1 - $gap}] [expr {$Y0 + $off + $C}]] \
        [list [expr {$x0 + $gap}] [expr {$Y1 - $off - $C}] [expr {$x1 - $gap}] [expr {$Y1 - $off}]] \
        [list [expr {$X0 + $off}] [expr {$y0 + $gap}] [expr {$X0 + $off + $C}] [expr {$y1 - $gap}]] \
        [list [expr {$X1 - $off - $C}] [expr {$y0 + $gap}] [expr {$X1 - $off}] [expr {$y1 - $gap}]] \
    ]
    foreach s $strips { emit $dc {*}$s }
    set li {}
    foreach s $sides { lappend li [emit locali {*}$s] }

    # met1 loop over the li1, wide enough to hold an mcon with m1.4 on both sides
    set m1 {}
    set nm 0
    if {$met1} {
        set ct [ri ct.1]
        set cp [expr {$ct + [ri ct.2]}]
        set mw [expr {max($W, $ct + 2 * [ri m1.4])}]
        set g [expr {($mw - $W + 1) / 2}]
        set mX0 [expr {$X0 - $g}]; set mY0 [expr {$Y0 - $g}]
        set mX1 [expr {$X1 + $g}]; set mY1 [expr {$Y1 + $g}]
        set mx0 [expr {$x0 + $g}]; set my0 [expr {$y0 + $g}]
        set mx1 [expr {$x1 - $g}]; set my1 [expr {$y1 - $g}]
        lappend m1 [emit metal1 $mX0 $mY0 $mX1 $my0]
        lappend m1 [emit metal1 $mX0 $my1 $mX1 $mY1]
        lappend m1 [emit metal1 $mX0 $my0 $mx0 $my1]
        lappend m1 [emit metal1 $mx1 $my0 $mX1 $my1]
        # mcons along the li1 of each side: the bottom and top rows run to the outer
        # corners, m1.5 inside the loop's ends; the side columns keep ct.2 from those rows
        set e5 [ri m1.5]
        set hlo [expr {max($X0, $mX0 + $e5)}]
        set hhi [expr {min($X1, $mX1 - $e5)}]
        set vlo [expr {$y0 + [ri ct.2]}]
        set vhi [expr {$y1 - [ri ct.2]}]
        foreach run [list \
            [list 1 $hlo $hhi [expr {($Y0 + $y0) / 2}]] \
            [list 1 $hlo $hhi [expr {($y1 + $Y1) / 2}]] \
            [list 0 $vlo $vhi [expr {($X0 + $x0) / 2}]] \
            [list 0 $vlo $vhi [expr {($x1 + $X1) / 2}]] \
        ] {
            lassign $run horiz lo hi mid
            set n [expr {$hi - $lo < $ct ? 0 : ($hi - $lo - $ct) / $cp + 1}]
            set s0 [expr {$lo + ($hi - $lo - (($n - 1) * $cp + $ct)) / 2}]
            for {set k 0} {$k < $n} {incr k} {
                set u [expr {$s0 + $k * $cp}]
                if {$horiz} {
                    emit mcon $u [expr {$mid - $ct / 2}] [expr {$u + $ct}] [expr {$mid + $ct / 2}]
                } else {
                    emit mcon [expr {$mid - $ct / 2}] $u [expr {$mid + $ct / 2}] [expr {$u + $ct}]
                }
            }
            incr nm $n
        }
    }

    set bbox [list $X0 $Y0 $X1 $Y1]
    if {$type eq "n"} {
        # the n-well under the ring covers all it surrounds
        set bbox [rect_grow $bbox [ri difftap.10]]
        emit nwell {*}$bbox
    }
    if {[llength $m1]} {
        set bbox [rect_union $bbox [list [lindex $m1 0 0] [lindex $m1 0 1] [lindex $m1 1 2] [lindex $m1 1 3]]]
    }
    return [dict create bbox $bbox terminals [dict create li1 $li met1 $m1 outer [list $X0 $Y0 $X1 $Y1]] \
        contacts $strips mcons $nm]
}
