package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root tcl]
package require ugard

# Lengths in um compared to the 0.005 um grid: equal when they name the same grid point.
proc same_um {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# The implant hints of a frame, as a dict layer -> list of rectangles {x0 y0 x1 y1}.
proc hint_rects {} {
    set out [dict create]
    dict for {layer flat} $::ugard::frame_hints {
        if {[llength $flat] % 4} {
            error "$layer hint list of [llength $flat] numbers is not whole rectangles"
        }
        set rects {}
        foreach {x0 y0 x1 y1} $flat { lappend rects [list $x0 $y0 $x1 $y1] }
        dict set out $layer $rects
    }
    return $out
}

# Mirror rectangles about the middle line y = H/2 (internal units) and sort, so that two
# sets compare as lists.
proc mirror_rects {rects H} {
    set out {}
    foreach r $rects {
        lassign $r x0 y0 x1 y1
        lappend out [list $x0 [expr {$H - $y1}] $x1 [expr {$H - $y0}]]
    }
    return [lsort $out]
}

# Pairs of rectangles from two lists that share area (touching edges do not count).
proc overlaps {as bs} {
    set out {}
    foreach a $as {
        lassign $a ax0 ay0 ax1 ay1
        foreach b $bs {
            lassign $b bx0 by0 bx1 by1
            if {$ax0 < $bx1 && $bx0 < $ax1 && $ay0 < $by1 && $by0 < $ay1} {
                lappend out [list $a $b]
            }
        }
    }
    return $out
}

# The frames the symmetry and rail tests are run on: width, crossings, ptaps. They differ
# in width, in where the crossings cut the VPWR line and in which sites hold p+ taps.
set frames {
    {4  {}                        {0}}
    {7  {}                        {0}}
    {7  {{0.17 0.34}}             {6}}
    {10 {{0.625 0.795} {2.005 3.71}} {0}}
    {12 {{2.0 2.17} {3.2 3.6}}    {0 5 11}}
    {64 {{10.0 10.5}}             {0 63}}
}

# --- Template values -------------------------------------------------------------------------

test height {the cell is 5.44 um high, two hd rows of 2.72} -body {
    list [ugard::t height] [ugard::t row_height] [same_um [ugard::t height] [expr {2 * [ugard::t row_height]}]]
} -result {5.44 2.72 1}

test site-width {the site is 0.46 um wide} -body {
    ugard::t site_width
} -result 0.46

test rails {rails VGND 0 / VPWR 2.72 / VGND 5.44, 0.48 um wide} -body {
    list [ugard::t rails] [ugard::t rail_width]
} -result {{VGND 0.0 VPWR 2.72 VGND 5.44} 0.48}

test rails-on-lines {the rails sit on the cell's foot, its middle line and its top} -body {
    lassign [ugard::t rails] n0 y0 n1 y1 n2 y2
    list [same_um $y0 0] [same_um $y1 [ugard::t row_height]] [same_um $y2 [ugard::t height]]
} -result {1 1 1}

test nwell-band {n-well band 1.305 to 4.135} -body {
    list [ugard::t nwell_y0] [ugard::t nwell_y1]
} -result {1.305 4.135}

test nwell-symmetric {the n-well band is symmetric about y = 2.72} -body {
    set mid [ugard::t row_height]
    list [format %.3f [expr {$mid - [ugard::t nwell_y0]}]] [format %.3f [expr {[ugard::t nwell_y1] - $mid}]]
} -result {1.415 1.415}

test track-x {pin tracks x = 0.23 + 0.46 k, at the site centres} -body {
    set out {}
    foreach k {0 1 2 6} { lappend out [format %.3f [ugard::track_x $k]] }
    lappend out [same_um [ugard::t track_x0] [expr {[ugard::t site_width] / 2}]]
    lappend out [same_um [ugard::t track_x_pitch] [ugard::t site_width]]
} -result {0.230 0.690 1.150 2.990 1 1}

test track-y {pin tracks y = 0.17 + 0.34 k} -body {
    set out {}
    foreach k {0 1 2 15} { lappend out [format %.3f [ugard::track_y $k]] }
    set out
} -result {0.170 0.510 0.850 5.270}

test track-y-mirror {every y track inside the cell mirrors about y = 2.72 onto a track} -body {
    set H [ugard::i [ugard::t height]]
    set tracks {}
    for {set k 0} {[ugard::track_y $k] < [ugard::t height]} {incr k} {
        lappend tracks [ugard::i [format %.3f [ugard::track_y $k]]]
    }
    set bad {}
    foreach y $tracks {
        if {[expr {$H - $y}] ni $tracks} { lappend bad $y }
    }
    list [llength $tracks] $bad
} -result {16 {}}

test edge-keepout-ptap {ptap_y0 >= kit_edge_implant + psd.5a (p+ tap clear of kit nsdm)} -body {
    list [ugard::t ptap_y0] [ugard::t kit_edge_implant] [ugard::rule psd.5a] \
        [expr {[ugard::t ptap_y0] >= [ugard::t kit_edge_implant] + [ugard::rule psd.5a] - 1e-9}]
} -result {0.32 0.19 0.125 1}

test edge-keepout-ndiff {ndiff_y0 + kit_ndiff_from_line >= difftap.3} -body {
    list [ugard::t ndiff_y0] [ugard::t kit_ndiff_from_line] [ugard::rule difftap.3] \
        [expr {[ugard::t ndiff_y0] + [ugard::t kit_ndiff_from_line] >= [ugard::rule difftap.3] - 1e-9}]
} -result {0.235 0.235 0.27 1}

test ptap-psdm-edge {the p+ tap column's psdm starts no nearer the line than kit nsdm reaches} -body {
    expr {[ugard::t ptap_psdm_y0] >= [ugard::t kit_edge_implant] - 1e-9}
} -result 1

# --- Accessors -----------------------------------------------------------------------------

test t-unknown {ugard::t on an unknown key fails} -body {
    ugard::t no_such_key
} -returnCodes error -result {ugard::t: no template key 'no_such_key'}

test t-missing-arg {ugard::t without a key fails} -body {
    ugard::t
} -returnCodes error -match glob -result {wrong # args*}

test i-off-grid {ugard::i 0.0025 (half a grid step) fails} -body {
    ugard::i 0.0025
} -returnCodes error -result {ugard::i: 0.0025 um is off the 0.005 um grid}

test i-on-grid {ugard::i 0.005 is one internal unit} -body {
    ugard::i 0.005
} -result 1

test i-lengths {ugard::i of the template's lengths} -body {
    list [ugard::i [ugard::t height]] [ugard::i [ugard::t row_height]] [ugard::i [ugard::t site_width]] \
        [ugard::i [ugard::t nwell_y0]]
} -result {1088 544 92 261}

test i-not-a-number {ugard::i of a word fails} -body {
    ugard::i 1.2um
} -returnCodes error -result {ugard::i: '1.2um' is not a length}

test i-empty {ugard::i of an empty string fails} -body {
    ugard::i {}
} -returnCodes error -result {ugard::i: '' is not a length}

test rule-known {ugard::rule of known rules} -body {
    list [ugard::rule li.3] [ugard::rule licon.5c] [ugard::rule difftap.2]
} -result {0.17 0.06 0.42}

test rule-unknown {ugard::rule on an unknown rule fails} -body {
    ugard::rule li.99
} -returnCodes error -result {ugard::rule: no rule 'li.99'}

# --- The frame against the template --------------------------------------------------------

test frame-width-7 {a 7-site frame is 3.220 um wide and 5.440 um high} -setup {
    ugard::reset
} -body {
    set f [ugard::frame tcell 7 {}]
    list [dict get $f width] [dict get $f height]
} -result {3.220 5.440}

foreach fr $frames {
    lassign $fr width crossings ptaps
    set tag "w$width-[llength $crossings]x-p[join $ptaps .]"

    test frame-rails-$tag "frame $width sites, crossings {$crossings}, ptaps {$ptaps}: three met1 rails centred on 0, 2.72, 5.44, as wide as the cell" -setup {
        ugard::reset
    } -body {
        ugard::frame tcell $width $crossings -ptaps $ptaps
        set W [ugard::i [format %.3f [expr {$width * [ugard::t site_width]}]]]
        set hw [expr {[ugard::i [ugard::t rail_width]] / 2}]
        set rails {}
        foreach s $::ugard::shapes {
            lassign $s layer x0 y0 x1 y1
            if {$layer ne "metal1"} continue
            lappend rails [list $x0 $x1 [expr {($y0 + $y1) / 2.0}] [expr {$y1 - $y0}]]
        }
        set want {}
        foreach {net y} [ugard::t rails] {
            lappend want [list 0 $W [expr {double([ugard::i $y])}] [expr {2 * $hw}]]
        }
        expr {[lsort $rails] eq [lsort $want] ? "ok" : "rails $rails, want $want"}
    } -result ok

    test frame-implants-apart-$tag "frame $width sites, crossings {$crossings}, ptaps {$ptaps}: NSDM and PSDM hints do not overlap" -setup {
        ugard::reset
    } -body {
        ugard::frame tcell $width $crossings -ptaps $ptaps
        set h [hint_rects]
        overlaps [dict get $h NSDM] [dict get $h PSDM]
    } -result {}

    test frame-implants-symmetric-$tag "frame $width sites, crossings {$crossings}, ptaps {$ptaps}: NSDM, PSDM and HVTP hints are symmetric about y = 2.72" -setup {
        ugard::reset
    } -body {
        ugard::frame tcell $width $crossings -ptaps $ptaps
        set H [ugard::i [ugard::t height]]
        set h [hint_rects]
        set out {}
        foreach layer {NSDM PSDM HVTP} {
            set r [dict get $h $layer]
            if {![llength $r]} {
                lappend out "$layer empty"
            } elseif {[lsort $r] ne [mirror_rects $r $H]} {
                lappend out "$layer [lsort $r] mirrors to [mirror_rects $r $H]"
            }
        }
        set out
    } -result {}
}

test frame-hvtp-band {the HVTP hint is one full-width band from hvtp_y0 to its mirror} -setup {
    ugard::reset
} -body {
    ugard::frame tcell 7 {}
    list [dict get $::ugard::frame_hints HVTP] \
        [list 0 [ugard::i [ugard::t hvtp_y0]] [ugard::i 3.22] [ugard::i [expr {[ugard::t height] - [ugard::t hvtp_y0]}]]]
} -match exact -result {{0 250 644 838} {0 250 644 838}}

test frame-nwell {the frame's n-well is the template's band, nwell_side_ext past each side} -setup {
    ugard::reset
} -body {
    ugard::frame tcell 7 {}
    set out {}
    foreach s $::ugard::shapes {
        if {[lindex $s 0] eq "nwell"} { lappend out [lrange $s 1 end] }
    }
    list $out [list [list [expr {-[ugard::i [ugard::t nwell_side_ext]]}] [ugard::i [ugard::t nwell_y0]] \
        [expr {644 + [ugard::i [ugard::t nwell_side_ext]]}] [ugard::i [ugard::t nwell_y1]]]]
} -result {{{-38 261 682 827}} {{-38 261 682 827}}}

test frame-ptap-keepout {the frame's p+ taps start ptap_y0 from each VGND line, in psdm by psd.5a} -setup {
    ugard::reset
} -body {
    ugard::frame tcell 7 {} -ptaps {0}
    set H [ugard::i [ugard::t height]]
    set taps {}
    foreach s $::ugard::shapes {
        if {[lindex $s 0] eq "psubdiff"} { lappend taps [lrange $s 1 end] }
    }
    set out {}
    foreach t $taps {
        lassign $t x0 y0 x1 y1
        lappend out [expr {min($y0, $H - $y1)}]
        # psdm around it, by at least psd.5a on every side
        set enc 0
        foreach {px0 py0 px1 py1} [dict get $::ugard::frame_hints PSDM] {
            set e [expr {min($x0 - $px0, $px1 - $x1, $y0 - $py0, $py1 - $y1)}]
            if {$e > $enc} { set enc $e }
        }
        lappend out [expr {$enc >= [ugard::ri psd.5a]}]
    }
    set out
} -result {64 1 64 1}

test frame-ntap-keepout {n+ tap segments stay ntap_side_keepout from both side edges} -setup {
    ugard::reset
} -body {
    set f [ugard::frame tcell 7 {}]
    set out {}
    foreach t [dict get $f ntaps] {
        lassign $t x0 y0 x1 y1
        lappend out $x0 [format %.3f [expr {3.22 - $x1}]] $y0 $y1
    }
    set out
} -result {0.505 0.505 2.635 2.805}

# cleanupTests resets the counters: read the failures first.
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
