namespace eval ugard {
    variable rules [dict create \
        difftap.1   0.15  \
        difftap.2   0.42  \
        difftap.3   0.27  \
        difftap.8   0.18  \
        difftap.9   0.34  \
        difftap.10  0.18  \
        difftap.11  0.13  \
        poly.1a     0.15  \
        poly.2      0.21  \
        poly.4      0.075 \
        poly.7      0.25  \
        poly.8      0.13  \
        licon.1     0.17  \
        licon.2     0.17  \
        licon.5a    0.04  \
        licon.5c    0.06  \
        licon.7     0.12  \
        licon.8     0.05  \
        licon.8a    0.08  \
        licon.9     0.11  \
        licon.11    0.055 \
        licon.14    0.19  \
        psd.2       0.38  \
        psd.5a      0.125 \
        psd.10b     0.0701 \
        nsd.10b     0.0701 \
        li.1        0.17  \
        li.3        0.17  \
        li.5        0.08  \
        li.6        0.0561 \
        ct.1        0.17  \
        ct.2        0.19  \
        m1.1        0.14  \
        m1.2        0.14  \
        m1.4        0.03  \
        m1.5        0.06  \
        m1.6        0.083 \
        via.1a      0.15  \
        via.2       0.17  \
        via.4a      0.055 \
        via.5a      0.085 \
        m2.1        0.14  \
        m2.2        0.14  \
        m2.4        0.055 \
        m2.5        0.085 \
        m2.6        0.0676 \
        nwell.1     0.84  \
    ]
    # Notes on the values, as the rules state them:
    # difftap.2  least nfet/pfet width outside a standard-cell area (0.36 nfet inside one).
    # licon.5c   diffusion enclosure of licon in one of two directions.
    # licon.7    tap enclosure of licon on both ends of one axis.
    # licon.9    spacing of a poly licon to psdm (so licon.9 + psd.5a from p+ diffusion).
    # licon.14   spacing of a poly licon to n+ diffusion.
    # psd.2      psdm spacing (and nsd.2 for nsdm).
    # psd.5a     psdm enclosure of p+ tap (and of p+ diffusion).
    # psd.10b    least area of a p+ tap (nsd.10b: n+ tap), in um^2.
    # li.5       li1 enclosure of licon in one direction; li.6 least li1 area, um^2.
    # m1.6, m2.6 least met1, met2 area, um^2.
}

# ugard::rule NAME: a rule value in micrometres (or um^2 for areas).
proc ugard::rule {name} {
    variable rules
    if {![dict exists $rules $name]} {
        error "ugard::rule: no rule '$name'"
    }
    return [dict get $rules $name]
}

# In internal units (lengths only).
proc ugard::ri {name} {
    return [i [rule $name]]
}
