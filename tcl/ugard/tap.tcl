namespace eval ugard {}

proc ugard::tap {args} {
    set lic [rule licon.1]
    set lmin_enc [expr {2 * [rule licon.7] + $lic}]
    set lmin_area [expr {ceil([rule psd.10b] / $lic / [t grid] - 1e-9) * [t grid]}]
    set lmin [format %.3f [expr {max($lmin_enc, $lmin_area)}]]
    set pmin [format %.3f [expr {[rule licon.1] + [rule licon.2]}]]
    set p [params ugard::tap [list \
        [list type   enum   "" {p n} ""] \
        [list length length "" $lmin 100.0] \
        [list origin point  {0 0} "" ""] \
        [list dir    enum   h {h v} ""] \
        [list pitch  length $pmin $pmin 10.0] \
        [list mcon   int    0 0 1] \
        [list well   int    0 0 1] \
    ] $args]
    dict with p {}
    if {$type eq "p" && $well} {
        error "ugard::tap: well=1 is for an n tap, type=p has none"
    }
    lassign $origin ox oy
    set x [i $ox]
    set y [i $oy]
    set L [i $length]
    set W [ri licon.1]
    set e7 [ri licon.7]
    set P [i $pitch]
    set C [ri licon.1]
    # Contacts along the strip, centred in the room between the two enclosures.
    set room [expr {$L - 2 * $e7}]
    set n [expr {($room - $C) / $P + 1}]
    set used [expr {($n - 1) * $P + $C}]
    set s0 [expr {$e7 + ($room - $used) / 2}]
    if {$type eq "p"} { set d psubdiff; set dc psubdiffcont } else { set d nsubdiff; set dc nsubdiffcont }
    # _tap_rect: a, b are offsets along the strip, c, d across it.
    set diff [_tap_rect $dir $x $y 0 $L 0 $W]
    emit $d {*}$diff
    for {set k 0} {$k < $n} {incr k} {
        set a [expr {$s0 + $k * $P}]
        emit $dc {*}[_tap_rect $dir $x $y $a [expr {$a + $C}] 0 $W]
    }
    set la [expr {$s0 - [ri li.5]}]
    set lb [expr {$s0 + $used + [ri li.5]}]
    set li [_tap_rect $dir $x $y $la $lb 0 $W]
    emit locali {*}$li
    set nm 0
    set m1 {}
    if {$mcon} {
        set cp [expr {[ri ct.1] + [ri ct.2]}]
        set lroom [expr {$lb - $la}]
        set nm [expr {($lroom - [ri ct.1]) / $cp + 1}]
        set mused [expr {($nm - 1) * $cp + [ri ct.1]}]
        set m0 [expr {$la + ($lroom - $mused) / 2}]
        for {set k 0} {$k < $nm} {incr k} {
            set a [expr {$m0 + $k * $cp}]
            emit mcon {*}[_tap_rect $dir $x $y $a [expr {$a + [ri ct.1]}] 0 $W]
        }
        # met1 over the mcons: m1.4 across the strip, m1.5 past the end mcons, m1.6 area
        set e4 [ri m1.4]
        set e5 [ri m1.5]
        set mr [_tap_rect $dir $x $y [expr {$m0 - $e4 - $e5}] [expr {$m0 + $mused + $e4 + $e5}] \
            [expr {-$e4}] [expr {$W + $e4}]]
        set m1 [_least_area $mr [rule m1.6] [expr {$dir eq "h"}]]
        emit metal1 {*}$m1
    }
    set bbox $diff
    if {$well} {
        set m [ri difftap.10]
        set bbox [well_rect [rect_grow $diff $m]]
        emit nwell {*}$bbox
    }
    if {[llength $m1]} { set bbox [rect_union $bbox $m1] }
    return [dict create bbox $bbox terminals [dict create li1 $li diff $diff met1 $m1] \
        contacts $n mcons $nm]
}

proc ugard::_tap_rect {dir x y a b c d} {
    if {$dir eq "h"} {
        return [list [expr {$x + $a}] [expr {$y + $c}] [expr {$x + $b}] [expr {$y + $d}]]
    }
    return [list [expr {$x + $c}] [expr {$y + $a}] [expr {$x + $d}] [expr {$y + $b}]]
}
