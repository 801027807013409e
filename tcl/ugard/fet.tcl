namespace eval ugard {}

proc ugard::nfet {args} {
    return [_fet nfet $args]
}

proc ugard::pfet {args} {
    return [_fet pfet $args]
}

proc ugard::_fet {kind arglist} {
    set name ugard::$kind
    set wmin [expr {$kind eq "nfet" ? [t nfet_wmin] : [t pfet_wmin]}]
    set spec [list \
        [list w      length "" $wmin 20.0] \
        [list l      length [t l] [t l] 20.0] \
        [list nf     int    1 1 64] \
        [list origin point  {0 0} "" ""] \
        [list sd     list   "-" "" ""] \
        [list gate   enum   none {none top bottom} ""] \
        [list area   enum   standardc {standardc none} ""] \
        [list inset  point  [list [rule licon.5c] [rule licon.5c]] "" ""] \
    ]
    if {$kind eq "pfet"} {
        lappend spec [list well int 1 0 1]
    }
    set p [params $name $spec $arglist]
    dict with p {}
    # Checks that tie parameters together, still before anything is painted.
    if {$sd eq "-"} {
        set sd [lrepeat [expr {$nf + 1}] c]
    }
    if {[llength $sd] != $nf + 1} {
        error "$name: sd='$sd' has [llength $sd] regions, nf=$nf needs [expr {$nf + 1}]"
    }
    foreach s $sd {
        if {$s ni {c n}} {
            error "$name: sd='$sd' holds '$s', not c or n"
        }
    }
    if {$kind eq "nfet" && $area eq "none" && $w < [rule difftap.2] - 1e-9} {
        error "$name: w=$w is below [rule difftap.2] um outside a standard-cell area (difftap.2)"
    }
    if {$kind eq "nfet" && $w < [t nfet_special_below] - 1e-9 && $l > [t nfet_special_lmax] + 1e-9} {
        error "$name: l=$l is above [t nfet_special_lmax] um for w=$w ([t nfet_special_model] has no model past it)"
    }
    foreach v $inset side {bottom top} {
        if {$v < [rule licon.5c] - 1e-9} {
            error "$name: inset $side=$v is below [rule licon.5c] um (licon.5c)"
        }
    }
    lassign $inset in_b in_t
    set cont_h [expr {$w - $in_b - $in_t}]
    if {[lsearch -exact $sd c] >= 0 && $cont_h < [rule licon.1] - 1e-9} {
        error "$name: w=$w leaves no room for a contact ([rule licon.1] um between insets $in_b and $in_t um)"
    }

    # Geometry, internal units.
    lassign $origin ox oy
    set x [i $ox]
    set y0 [i $oy]
    set y1 [expr {$y0 + [i $w]}]
    set L [i $l]
    set lic [ri licon.1]
    set c2g [ri licon.11]
    set enc [ri licon.5a]
    set inb [i $in_b]
    set int [i $in_t]
    set endc [ri poly.8]
    if {$kind eq "nfet"} {
        set diff ndiff; set diffc ndiffc
        set chan [expr {$area eq "standardc" ? "scnmos" : "nmos"}]
    } else {
        set diff pdiff; set diffc pdiffc
        set chan [expr {$area eq "standardc" ? "scpmoshvt" : "pmoshvt"}]
    }
    # Region widths along x.
    set regions {}
    for {set k 0} {$k <= $nf} {incr k} {
        set end [expr {$k == 0 || $k == $nf}]
        set c [lindex $sd $k]
        if {$c eq "c"} {
            set rw [expr {$end ? $enc + $lic + $c2g : 2 * $c2g + $lic}]
            if {$end && $rw < [ri poly.7]} { set rw [ri poly.7] }
        } else {
            set rw [expr {$end ? [ri poly.7] : [ri poly.2]}]
        }
        lappend regions $rw
    }
    # scnmos and scpmoshvt are locked in the sky130A tech, and Magic paints nothing for a
    # locked type: poly over diffusion would then extract as a plain nfet_01v8 or pfet_01v8.
    if {[in_magic]} {
        tech unlock $chan
        if {[tech layers $chan] in [tech lock]} {
            error "$name: Magic keeps $chan locked, so the device would not be [expr {$kind eq "nfet" ? "the one asked for" : [t pfet_model]}]"
        }
    }

    set terms [dict create]
    set contacts {}
    set cx $x
    set gates {}
    for {set k 0} {$k <= $nf} {incr k} {
        set rw [lindex $regions $k]
        set rx0 $cx
        set rx1 [expr {$cx + $rw}]
        if {[lindex $sd $k] eq "c"} {
            # the contact keeps licon.11 from the gate on its right (region 0) or left (others)
            set kx0 [expr {$k == 0 ? $rx1 - $c2g - $lic : $rx0 + $c2g}]
            set kx1 [expr {$kx0 + $lic}]
            lappend contacts [list $kx0 [expr {$y0 + $inb}] $kx1 [expr {$y1 - $int}]]
            dict set terms sd$k [list $kx0 [expr {$y0 + $inb - [ri li.5]}] $kx1 [expr {$y1 - $int + [ri li.5]}]]
        } else {
            dict set terms sd$k [list $rx0 $y0 $rx1 $y1]
        }
        set cx $rx1
        if {$k < $nf} {
            lappend gates [list $cx [expr {$y0 - $endc}] [expr {$cx + $L}] [expr {$y1 + $endc}]]
            dict set terms g$k [lindex $gates end]
            set cx [expr {$cx + $L}]
        }
    }
    set xend $cx

    # Paint: diffusion, poly, channel, contacts, li1.
    emit $diff $x $y0 $xend $y1
    foreach g $gates {
        emit poly {*}$g
        lassign $g gx0 gy0 gx1 gy1
        emit $chan $gx0 $y0 $gx1 $y1
    }
    foreach c $contacts {
        emit $diffc {*}$c
    }
    for {set k 0} {$k <= $nf} {incr k} {
        if {[lindex $sd $k] eq "c"} {
            emit locali {*}[dict get $terms sd$k]
        }
    }
    set bbox [list $x [expr {$y0 - $endc}] $xend [expr {$y1 + $endc}]]
    if {$gate ne "none"} {
        # Poly bar with its contact (licon.14 from the diffusion, licon.8/8a enclosure).
        set pe [ri licon.8]
        set pea [ri licon.8a]
        set gx0 [lindex [lindex $gates 0] 0]
        set gx1 [lindex [lindex $gates end] 2]
        if {$gx1 - $gx0 < $lic + 2 * $pea} {
            set mid [expr {($gx0 + $gx1) / 2}]
            set gx0 [expr {$mid - ($lic + 2 * $pea) / 2}]
            set gx1 [expr {$gx0 + $lic + 2 * $pea}]
        }
        # a poly licon keeps licon.14 from n+ diffusion, licon.9 plus psd.5a from p+
        set kd [expr {$kind eq "nfet" ? [ri licon.14] : [ri licon.9] + [ri psd.5a]}]
        if {$gate eq "bottom"} {
            set ky1 [expr {$y0 - $kd}]
            set ky0 [expr {$ky1 - $lic}]
            set by0 [expr {$ky0 - $pe}]
            set by1 [expr {$y0 - $endc}]
        } else {
            set ky0 [expr {$y1 + $kd}]
            set ky1 [expr {$ky0 + $lic}]
            set by0 [expr {$y1 + $endc}]
            set by1 [expr {$ky1 + $pe}]
        }
        emit poly $gx0 $by0 $gx1 $by1
        foreach g $gates {
            lassign $g a b c d
            if {$gate eq "bottom"} { emit poly $a $by0 $c $b } else { emit poly $a $d $c $by1 }
        }
        set kx0 [expr {$gx0 + $pea}]
        set kx1 [expr {$gx1 - $pea}]
        emit polycont $kx0 $ky0 $kx1 $ky1
        set li [list [expr {$kx0 - [ri li.5]}] $ky0 [expr {$kx1 + [ri li.5]}] $ky1]
        emit locali {*}$li
        dict set terms gate $li
        set bbox [rect_union $bbox [list $gx0 $by0 $gx1 $by1]]
    }
    if {$kind eq "pfet" && $well} {
        set m [ri difftap.8]
        set nw [well_rect [list [expr {$x - $m}] [expr {$y0 - $m}] [expr {$xend + $m}] [expr {$y1 + $m}]]]
        emit nwell {*}$nw
        set bbox [rect_union $bbox $nw]
    }
    if {$kind eq "nfet"} {
        set model [expr {$w < [t nfet_special_below] - 1e-9 ? [t nfet_special_model] : [t nfet_model]}]
    } else {
        set model [t pfet_model]
    }
    return [dict create bbox $bbox terminals $terms \
        device [dict create model $model w $w l $l nf $nf]]
}
