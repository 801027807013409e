namespace eval ugard {
    variable template [dict create \
        site_name           ugard_dbl \
        site_class          CORE \
        site_symmetry       {X Y} \
        site_width          0.46 \
        height              5.44 \
        row_height          2.72 \
        grid                0.005 \
        \
        rail_width          0.48 \
        rails               {VGND 0.0 VPWR 2.72 VGND 5.44} \
        li_rail_width       0.17 \
        \
        nwell_y0            1.305 \
        nwell_y1            4.135 \
        nwell_side_ext      0.19 \
        \
        track_x0            0.23 \
        track_x_pitch       0.46 \
        track_y0            0.17 \
        track_y_pitch       0.34 \
        \
        l                   0.15 \
        nfet_wmin           0.36 \
        nfet_special_below  0.42 \
        nfet_special_lmax   0.175 \
        pfet_wmin           0.42 \
        nfet_model          sky130_fd_pr__nfet_01v8 \
        nfet_special_model  sky130_fd_pr__special_nfet_01v8 \
        pfet_model          sky130_fd_pr__pfet_01v8_hvt \
        \
        ndiff_y0            0.235 \
        ndiff_y1            0.89 \
        pdiff_y0            1.485 \
        pdiff_y1            2.365 \
        side_diff_keepout   0.135 \
        \
        ptap_y0             0.32 \
        ptap_y1             0.75 \
        ptap_width          0.17 \
        ptap_psdm_y0        0.19 \
        \
        ntap_y0             2.635 \
        ntap_y1             2.805 \
        ntap_least_segment  0.43 \
        ntap_side_keepout   0.505 \
        \
        nsdm_bottom_y1      1.015 \
        psdm_y0             1.355 \
        ntap_nsdm_y0        2.51 \
        ntap_nsdm_y1        2.93 \
        hvtp_y0             1.25 \
        \
        kit_edge_implant    0.19 \
        kit_ndiff_from_line 0.235 \
        \
        corner_supply {
            tt_025C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib
            ss_125C_1v60 sky130_fd_sc_hd__ss_100C_1v60.lib
            tt_n40C_1v80 sky130_fd_sc_hd__tt_025C_1v80.lib
            ss_n40C_1v60 sky130_fd_sc_hd__ss_n40C_1v60.lib
            ff_n40C_1v95 sky130_fd_sc_hd__ff_n40C_1v95.lib
        } \
    ]
    # What each key means, for the tests and for readers.
    # rails              net and centre line of each met1 rail, full cell width.
    # nwell_*            n-well band, centred on VPWR; its edges sit where hd rows put them
    #                    (1.305 above a VGND line), and it runs nwell_side_ext past each side.
    # track_*            the hd li1 pin tracks: x = 0.23 + 0.46 k, y = 0.17 + 0.34 k.
    # ndiff_*, pdiff_*   the bands the bottom half's n and p diffusions keep to (mirrored in
    #                    the top half). ndiff_y0 keeps kit ndiff (0.235 from the line on the
    #                    other side) at 0.47; ndiff_y1 leaves nsdm enclosure below the nsdm
    #                    band's top; pdiff_y0 is the n-well enclosure of p+ diffusion;
    #                    pdiff_y1 keeps difftap.3 to the n+ tap under VPWR.
    # side_diff_keepout  diffusion stays this far from a side edge (half of difftap.3).
    # ptap_*             the p+ tap in a tap column at each VGND edge: the edge keep-out.
    #                    The kit's own tap cell starts its p+ tap 0.32 in and its psdm 0.19
    #                    in, because kit nsdm reaches kit_edge_implant past the VGND line.
    # kit_edge_implant   how far kit nsdm runs past a VGND line; our nsdm does the same (the
    #                    kit's tap cell lays nsdm from -0.19 to 0.19 about the line), so that
    #                    no step is left where a kit cell and ours meet above or below.
    # ntap_*             the n+ tap strip under VPWR, laid in segments between crossing
    #                    extents the cell names; ntap_least_segment is the shortest tap
    #                    segment laid (licon.7 enclosures and psd.10b/nsd.10b area);
    #                    ntap_side_keepout keeps its nsdm island nsd.2 from the side edges,
    #                    where a kit tap cell's nsdm may stand beside it.
    # *_nsdm_*, psdm_*, hvtp_y0   the implant bands, full width as in hd cells, written as
    #                    Magic mask hints so that they meet kit neighbours' bands edge to
    #                    edge; around VPWR the band is psdm, with an nsdm island per n+ tap.
    # corner_supply      the kit Liberty file each corner's supply is read from (the kit has
    #                    no 125 C file and no -40 C typical file).
}

# ugard::t KEY: one value of the template; an unknown key is an error.
proc ugard::t {key} {
    variable template
    if {![dict exists $template $key]} {
        error "ugard::t: no template key '$key'"
    }
    return [dict get $template $key]
}

# ugard::i UM: micrometres to Magic internal units (0.005 um with magscale 1 2). A length
# off the 0.005 um grid is an error, not a rounding.
proc ugard::i {um} {
    if {![string is double -strict $um]} {
        error "ugard::i: '$um' is not a length"
    }
    set g [t grid]
    set n [expr {$um / $g}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        error "ugard::i: $um um is off the $g um grid"
    }
    return $r
}

# ugard::um UNITS: internal units back to micrometres.
proc ugard::um {n} {
    return [expr {double($n) * [t grid]}]
}

# Track positions in micrometres.
proc ugard::track_x {k} { return [expr {[t track_x0] + $k * [t track_x_pitch]}] }
proc ugard::track_y {k} { return [expr {[t track_y0] + $k * [t track_y_pitch]}] }

# ugard::sites_of WIDTH: how many sites a width in um makes; a width that is not a whole
# number of sites (within 0.0005 um) is an error.
proc ugard::sites_of {width} {
    if {![string is double -strict $width] || $width <= 0} {
        error "ugard::sites_of: '$width' is not a width"
    }
    set n [expr {$width / [t site_width]}]
    set k [expr {round($n)}]
    if {abs($width - $k * [t site_width]) > 0.0005} {
        error "ugard::sites_of: $width um is not a whole number of [t site_width] um sites"
    }
    return $k
}
