namespace eval ugard {}

proc ugard::frame {cell width crossings args} {
    set name ugard::frame
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        error "$name: cell='$cell' is not a cell name"
    }
    if {![string is integer -strict $width]} {
        error "$name: width='$width' is not a whole number of sites"
    }
    # the narrowest frame that holds an n+ tap clear of both side edges
    set wmin [expr {int(ceil((2 * [t ntap_side_keepout] + [t ntap_least_segment]) / [t site_width] - 1e-9))}]
    if {$width < $wmin} {
        error "$name: width=$width is below $wmin sites (an n+ tap of [t ntap_least_segment] um, [t ntap_side_keepout] um from each side)"
    }
    if {$width > 64} {
        error "$name: width=$width is above 64 sites"
    }
    set p [params $name [list [list ptaps list {0} "" ""] [list upper_ptaps list "-" "" ""]] $args]
    set ptaps [dict get $p ptaps]
    set upper [dict get $p upper_ptaps]
    if {$upper eq "-"} { set upper $ptaps }
    set last [expr {$width - 1}]
    set wum [expr {$width * [t site_width]}]
    # A crossing nearer a side than li.3 would meet a neighbour's VPWR li1, which runs to
    # the shared side edge.
    set side [rule li.3]
    foreach c $crossings {
        if {[llength $c] != 2 || ![string is double -strict [lindex $c 0]] || ![string is double -strict [lindex $c 1]]} {
            error "$name: crossing '$c' is not an extent {x0 x1} in um"
        }
        lassign $c a b
        if {$b - $a < [rule li.1] - 1e-9} {
            error "$name: crossing '$c' is narrower than li.1 ([rule li.1] um)"
        }
        if {$a < $side - 1e-9 || $b > $wum - $side + 1e-9} {
            error "$name: crossing '$c' comes within li.3 ($side um) of a side edge"
        }
        foreach v $c { if {[catch {i $v}]} { error "$name: crossing '$c' is off the [t grid] um grid" } }
    }
    foreach {key what sites} [list ptaps "ptap site" $ptaps upper_ptaps "upper ptap site" $upper] {
        if {![llength $sites]} {
            error "$name: $key is empty; each VGND edge needs a p+ tap"
        }
        foreach k $sites {
            if {![string is integer -strict $k] || $k < 0 || $k > $last} {
                error "$name: $what '$k' is outside 0 to $last"
            }
        }
    }

    set W [i [expr {$width * [t site_width]}]]
    set H [i [t height]]
    set mid [i [t row_height]]
    set crossings [lsort -real -index 0 $crossings]

    # Plan the VPWR li1 segments between the crossings, and the n+ tap in each one long
    # enough, before anything is painted. Crossings whose clearances overlap are merged.
    set gap [ri li.3]
    set merged {}
    foreach c $crossings {
        lassign $c a b
        set a [expr {[i $a] - $gap}]
        set b [expr {[i $b] + $gap}]
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    set edges [list 0]
    foreach m $merged { lappend edges {*}$m }
    lappend edges $W
    set pcgap [expr {[ri licon.14] - [ri li.3] + [ri licon.5a]}]
    set keep [i [t ntap_side_keepout]]
    set tmin [i [t ntap_least_segment]]
    set ct [ri ct.1]
    set lh [expr {[i [t li_rail_width]] / 2}]
    set li_least [expr {int(ceil([rule li.6] / [t li_rail_width] / [t grid] - 1e-9))}]
    set segs {}
    set ntap_diffs {}
    foreach {a b} $edges {
        set a [expr {max($a, 0)}]
        set b [expr {min($b, $W)}]
        # the tap's diffusion spans the segment, kept off the side edges
        set da [expr {$a <= 0 ? $keep : $a + $pcgap}]
        set db [expr {$b >= $W ? $W - $keep : $b - $pcgap}]
        set tap [expr {$db - $da >= $tmin}]
        set mcons {}
        for {set k 0} {$k < $width} {incr k} {
            set cx [i [track_x $k]]
            if {$cx - $ct / 2 >= $a && $cx + $ct / 2 <= $b} { lappend mcons $cx }
        }
        # A piece with neither tap nor mcon would float, and a short one breaks li.6.
        if {!$tap && (![llength $mcons] || $b - $a < $li_least)} { continue }
        lappend segs [list $a $b $da $db $tap $mcons]
        if {$tap} { lappend ntap_diffs [list $da $db] }
    }
    if {![llength $ntap_diffs]} {
        error "$name: crossings '$crossings' leave no VPWR segment of [t ntap_least_segment] um for an n+ tap"
    }

    if {[in_magic]} {
        load $cell
        tech unlock *
        cellname writeable $cell true
        select top cell
        erase
    }

    # met1 rails and their labels (ports). VGND is one port with two rails.
    set hw [expr {[i [t rail_width]] / 2}]
    set r0 [emit metal1 0 [expr {-$hw}] $W $hw]
    set r1 [emit metal1 0 [expr {$mid - $hw}] $W [expr {$mid + $hw}]]
    set r2 [emit metal1 0 [expr {$H - $hw}] $W [expr {$H + $hw}]]

    # li1 rails with mcons along both VGND lines, one mcon per site as in hd cells.
    foreach yc [list 0 $H] {
        emit locali 0 [expr {$yc - $lh}] $W [expr {$yc + $lh}]
        for {set k 0} {$k < $width} {incr k} {
            set cx [i [track_x $k]]
            emit mcon [expr {$cx - $ct / 2}] [expr {$yc - $lh}] [expr {$cx + $ct / 2}] [expr {$yc + $lh}]
        }
    }

    # n-well band.
    set ext [i [t nwell_side_ext]]
    emit nwell [expr {-$ext}] [i [t nwell_y0]] [expr {$W + $ext}] [i [t nwell_y1]]

    # VPWR li1 segments, their mcons to the rail at the site centres, and the n+ taps.
    set ntaps {}
    set ty0 [i [t ntap_y0]]
    foreach seg $segs {
        lassign $seg a b da db tap mcons
        emit locali $a [expr {$mid - $lh}] $b [expr {$mid + $lh}]
        foreach cx $mcons {
            emit mcon [expr {$cx - $ct / 2}] [expr {$mid - $lh}] [expr {$cx + $ct / 2}] [expr {$mid + $lh}]
        }
        if {$tap} {
            set t [tap -type n -dir h -length [format %.3f [um [expr {$db - $da}]]] \
                -origin [list [format %.3f [um $da]] [format %.3f [um $ty0]]]]
            lappend ntaps [rect_um [dict get $t terminals diff]]
        }
    }

    # p+ tap columns at both VGND edges, inside the keep-out, joined to the li1 rail.
    set ptcols {}
    set upcols {}
    set pw [i [t ptap_width]]
    set py0 [i [t ptap_y0]]
    set py1 [i [t ptap_y1]]
    foreach mirror {0 1} sites [list $ptaps $upper] {
        foreach k $sites {
            set cx [i [track_x $k]]
            set x0 [expr {$cx - $pw / 2}]
            set ya [expr {$mirror ? $H - $py1 : $py0}]
            set t [tap -type p -dir v -length [format %.3f [um [expr {$py1 - $py0}]]] \
                -origin [list [format %.3f [um $x0]] [format %.3f [um $ya]]]]
            set li [dict get $t terminals li1]
            lassign $li lx0 ly0 lx1 ly1
            if {$mirror} {
                emit locali $lx0 $ly1 $lx1 [expr {$H - $lh}]
                lappend upcols [format %.3f [um $x0]]
            } else {
                emit locali $lx0 $lh $lx1 $ly0
                lappend ptcols [format %.3f [um $x0]]
            }
        }
    }

    # Implant bands (mask hints, internal units), as hd cells lay them: nsdm from
    # kit_edge_implant past each VGND line up to the nsdm band's top, but for the p+ tap
    # sites, which keep nsdm within kit_edge_implant of the line and psdm from there up to
    # psd.2 below the psdm band, as the kit's tap cell does.
    set nsdm {}
    set psdm {}
    set nb1 [i [t nsdm_bottom_y1]]
    set ke [i [t kit_edge_implant]]
    set pe [i [t ptap_psdm_y0]]
    set pt [expr {[i [t psdm_y0]] - [ri psd.2]}]
    foreach mirror {0 1} sites [list $ptaps $upper] {
        set cols {}
        foreach k [lsort -integer -unique $sites] {
            set sx [i [expr {$k * [t site_width]}]]
            lappend cols [list $sx [expr {$sx + [i [t site_width]]}]]
        }
        set x 0
        foreach c $cols {
            lassign $c ca cb
            if {$ca > $x} { lappend nsdm {*}[_mirror $mirror $H $x [expr {-$ke}] $ca $nb1] }
            lappend nsdm {*}[_mirror $mirror $H $ca [expr {-$ke}] $cb $ke]
            lappend psdm {*}[_mirror $mirror $H $ca $pe $cb $pt]
            set x $cb
        }
        if {$x < $W} { lappend nsdm {*}[_mirror $mirror $H $x [expr {-$ke}] $W $nb1] }
    }
    # Around VPWR: psdm at full width, as a pair of hd rows has it (so that a kit tap cell
    # beside us, whose psdm straddles VPWR, meets psdm), with an nsdm island around each n+
    # tap; islands closer than nsd.2 are joined, and psdm fills only gaps of psd.2 or more.
    set iy0 [i [t ntap_nsdm_y0]]
    set iy1 [i [t ntap_nsdm_y1]]
    set islands {}
    foreach seg $ntap_diffs {
        lassign $seg a b
        set a [expr {$a - [ri psd.5a]}]
        set b [expr {$b + [ri psd.5a]}]
        if {[llength $islands] && $a - [lindex $islands end 1] < [ri psd.2]} {
            lset islands end 1 $b
        } else {
            lappend islands [list $a $b]
        }
    }
    set x 0
    foreach isl $islands {
        lassign $isl a b
        lappend nsdm $a $iy0 $b $iy1
        if {$a - $x >= [ri psd.2]} { lappend psdm $x $iy0 $a $iy1 }
        set x $b
    }
    if {$W - $x >= [ri psd.2]} { lappend psdm $x $iy0 $W $iy1 }
    lappend psdm 0 [i [t psdm_y0]] $W $iy0
    lappend psdm 0 $iy1 $W [expr {$H - [i [t psdm_y0]]}]
    set hvtp [list 0 [i [t hvtp_y0]] $W [expr {$H - [i [t hvtp_y0]]}]]

    if {[in_magic]} {
        # the property command reads lengths in the current units; ours are internal
        units internal
        property MASKHINTS_NSDM $nsdm
        property MASKHINTS_PSDM $psdm
        property MASKHINTS_HVTP $hvtp
        property FIXED_BBOX "0 0 $W $H"
        property LEFclass [t site_class]
        property LEFsite [t site_name]
        property LEFsymmetry [t site_symmetry]
    }
    variable frame_hints [dict create NSDM $nsdm PSDM $psdm HVTP $hvtp]
    emit_label VGND metal1 $r0 {1 inout ground}
    emit_label VGND metal1 $r2 {1 inout ground}
    emit_label VPWR metal1 $r1 {2 inout power}

    return [dict create width [format %.3f [um $W]] height [format %.3f [um $H]] \
        crossings $crossings ntaps $ntaps ptaps $ptcols upper_ptaps $upcols]
}

# A rectangle in the bottom half, or its mirror about the cell's middle line.
proc ugard::_mirror {mirror H x0 y0 x1 y1} {
    if {!$mirror} { return [list $x0 $y0 $x1 $y1] }
    return [list $x0 [expr {$H - $y1}] $x1 [expr {$H - $y0}]]
}
