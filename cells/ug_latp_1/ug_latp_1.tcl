namespace eval ug_latp_1 {}

proc ug_latp_1::draw {} {
    set f [ugard::frame ug_latp_1 7 {{0.17 0.34} {0.625 1.745}} -ptaps {0}]

    # ---- bottom half ----------------------------------------------------------------
    ugard::nfet -w 0.42 -nf 1 -origin {0.585 0.235} -inset {0.10 0.14}
    ugard::pfet -w 0.56 -nf 1 -origin {0.585 1.805} -inset {0.08 0.06}
    ugard::nfet -w 0.42 -nf 2 -origin {1.535 0.235} -inset {0.10 0.14}
    ugard::pfet -w 0.56 -nf 2 -origin {1.535 1.805} -inset {0.08 0.06}

    # GATE: invG1's gate column, on through the middle into TG2's pfet gate; its contact at
    # level L, and a poly bar at L to TG1's nfet gate.
    ugard::r poly 0.85 0.785 1.0 1.675
    ugard::r poly 0.85 2.495 1.0 2.945
    ugard::pcon 0.885 0.93 h
    set gate_pin [ugard::r locali 0.605 0.845 1.05 1.015]
    ugard::r locali 0.605 0.765 0.775 1.015
    ugard::r poly 1.0 0.78 1.95 0.945
    # TG1's pfet gate GN: contact at level U.
    ugard::pcon 1.875 1.47
    ugard::r poly 1.8 1.63 1.95 1.68
    # D: n and p gates joined, contact at level L, pin li1 over the VSS column.
    ugard::r poly 2.23 0.785 2.38 1.675
    ugard::pcon 2.305 0.93
    set d_pin [ugard::r locali 2.22 0.845 2.615 1.015]
    ugard::r locali 2.22 0.765 2.615 1.015

    # GN at level U, from the lane over the tap column to TG1's pfet gate.
    ugard::r locali 0.17 1.385 1.96 1.555
    # VSS sources down to the li1 rail; VPWR sources by met1 stubs from the rail.
    ugard::r locali 0.625 0.0 0.795 0.595
    ugard::r locali 2.435 0.0 2.605 0.595
    foreach x {0.71 2.52} {
        ugard::mcon $x 2.30
        ugard::r metal1 [expr {$x - 0.115}] 2.40 [expr {$x + 0.115}] 2.50
    }
    # met1 straps joining n and p drains: GN (also taking the level-U li1), X, DN.
    foreach {x levels} {1.14 {0.51 1.47 2.0} 1.66 {0.51 2.0} 2.09 {0.51 2.0}} {
        foreach y $levels { ugard::mcon $x $y h }
        ugard::r metal1 [expr {$x - 0.145}] 0.395 [expr {$x + 0.145}] 2.115
    }

    # ---- crossings ------------------------------------------------------------------
    # GN lane over the tap column, from level U below to level U' above.
    ugard::r locali 0.17 1.385 0.34 4.085
    # X: up from TG1's p contact, along the VPWR line, up into TG2's p contact.
    ugard::r locali 1.575 1.805 1.745 2.805
    ugard::r locali 0.625 2.635 1.745 2.805
    ugard::r locali 0.625 2.635 0.795 3.055

    # ---- top half (mirrored: nfets at the top edge, pfets by the VPWR line) --------------
    ugard::nfet -w 0.36 -nf 3 -origin {0.585 4.845} -inset {0.08 0.10}
    ugard::pfet -w 0.42 -nf 3 -origin {0.585 3.075}
    ugard::nfet -w 0.65 -nf 1 -origin {2.395 4.555} -inset {0.06 0.10}
    ugard::pfet -w 0.88 -nf 1 -origin {2.395 3.075}

    # TG2's nfet gate GN: contact at level U', the pad shifted off inv3's.
    ugard::pcon 0.865 4.0
    ugard::r poly 0.85 4.165 1.0 4.715
    ugard::r locali 0.17 3.915 0.95 4.085
    # inv3's gate XB: contact at U', li1 to inv2's drain.
    ugard::r poly 1.28 3.625 1.43 4.715
    ugard::pcon 1.355 4.0
    ugard::r locali 1.27 3.915 2.085 4.085
    # inv2's gate X: contact at level L' (pad along y, li1 along x), fed at L' from TG2's
    # X strap; a poly bar carries X on to inv4's gate.
    ugard::r poly 1.71 3.625 1.86 4.715
    ugard::r poly 1.65 4.375 1.92 4.705
    ugard::r polycont 1.70 4.455 1.87 4.625
    ugard::r locali 0.625 4.455 1.95 4.625
    ugard::r poly 1.86 4.225 2.81 4.40
    ugard::r poly 2.66 4.085 2.81 4.425
    # Q: n and p drains joined on li1; the pin reaches track 2.99.
    ugard::r locali 2.865 3.975 3.035 4.535
    set q_pin [ugard::r locali 2.865 4.0 3.075 4.5]

    # VSS sources up to the li1 rail; VPWR sources by met1 stubs down from the rail.
    ugard::r locali 1.485 5.185 1.655 5.44
    ugard::r locali 2.435 5.185 2.605 5.44
    foreach x {1.57 2.52} {
        ugard::mcon $x 3.14
        ugard::r metal1 [expr {$x - 0.115}] 2.94 [expr {$x + 0.115}] 3.0
    }
    # met1 straps: X (also taking the level-L' li1), Y, XB (also taking the level-U' li1).
    foreach {x levels} {0.71 {3.285 4.54 4.94} 1.14 {3.285 4.94} 2.0 {3.285 4.0 4.94}} {
        foreach y $levels { ugard::mcon $x $y h }
        ugard::r metal1 [expr {$x - 0.145}] 3.17 [expr {$x + 0.145}] 5.055
    }

    # ---- pins -------------------------------------------------------------------------
    # Each pin's li1 holds a whole track crossing: GATE (0.69, 0.85), D (2.53, 0.85),
    # Q (2.99, 4.25).
    ugard::emit_label D locali $d_pin {3 input signal}
    ugard::emit_label GATE locali $gate_pin {4 input signal}
    ugard::emit_label Q locali $q_pin {5 output signal}
    return $f
}
