namespace eval ug_latp_1 {}

proc ug_latp_1::draw {} {
    set f [ugard::frame ug_latp_1 7 {{1.23 1.40} {1.65 1.82} {2.02 2.29} {2.77 3.01}} \
        -ptaps {0} -upper_ptaps {3}]

    # ---- BOTTOM HALF: both clocked inverters sharing X, and inv2 ------------------------
    # n row: MNI MNC1 | X | MNC2 MNF, then MN2 on the VGND region shared with MNF
    ugard::nfet -w 0.42 -nf 4 -sd {c n c n n} -origin {0.605 0.235} -inset {0.10 0.06}
    ugard::nfet -w 0.42 -sd {c c} -origin {2.37 0.235} -inset {0.10 0.06}
    # p row in mirror order: MPF MPC2 | X | MPC1 MPI, then MP2
    ugard::pfet -w 0.59 -nf 4 -sd {c n c n n} -origin {0.605 1.775} -inset {0.10 0.06}
    ugard::pfet -w 0.59 -sd {c c} -origin {2.37 1.775} -inset {0.10 0.06}

    # supply contacts
    ugard::r locali 0.645 0.0 0.815 0.30
    ugard::r locali 2.41 0.0 2.58 0.30
    ugard::r locali 0.645 2.30 0.815 2.72
    # MPI and MP2's VPWR region lies between crossings, so it reaches the rail through an
    # mcon of its own; invD and inv4's VPWR contact above joins it.
    ugard::r locali 2.41 2.30 2.58 3.45
    ugard::r mcon 2.41 2.59 2.58 2.76

    # gate columns through the gap: GP and GN run on across VPWR
    ugard::r poly 0.87 0.75 1.02 0.90
    ugard::r poly 0.87 1.32 1.02 1.70
    ugard::r poly 1.23 0.75 1.38 2.75
    ugard::r poly 1.66 0.75 1.81 4.18
    ugard::r poly 2.02 0.75 2.17 0.85
    ugard::r poly 2.02 2.45 2.17 2.60
    ugard::r poly 2.635 0.75 2.785 1.70

    # X: n and p drains joined, and on to MN2 and MP2's gate
    ugard::r locali 1.435 0.30 1.605 2.30
    ugard::r locali 1.435 1.37 2.67 1.54
    ugard::pcon 2.585 1.455 v

    # XB: n and p drains joined and up across VPWR; MNF's gate beside it
    ugard::r locali 2.84 0.30 3.01 3.035
    ugard::pcon 2.155 0.955 v h
    ugard::r locali 1.99 0.87 3.01 1.04

    # DN: MNI's gate, fed from MPI's column by a finger and a met1 jumper on track 2.21
    ugard::pcon 0.855 0.955 h
    ugard::r locali 0.69 0.87 1.23 1.04
    ugard::r locali 1.06 0.87 1.23 2.30
    ugard::pcon 2.155 2.685 v
    ugard::r locali 2.07 2.04 2.24 3.25
    ugard::r locali 2.005 3.0 2.24 3.45
    ugard::mcon 1.145 2.21 h
    ugard::mcon 2.155 2.21 h
    ugard::r metal1 1.0 2.095 2.30 2.325

    # XB to MPF's gate by a met1 jumper on track 1.53
    ugard::pcon 0.805 1.455 h v
    ugard::mcon 0.805 1.53 h
    ugard::mcon 2.925 1.53 h
    ugard::r metal1 0.66 1.415 3.07 1.645

    # ---- CROSSINGS ------------------------------------------------------------------------
    # GP ends on a contact in the VPWR gap; XB lands on inv4's gate column
    ugard::pcon 1.315 2.87 v
    ugard::pcon 2.855 2.87 v
    ugard::r poly 2.66 2.705 2.99 3.035

    # ---- TOP HALF: invG1 and invG2, invD and inv4 -------------------------------------
    # invG1 and invG2: the p row is drawn as two devices so that the VPWR contact clears
    # the GATE pad below it.
    ugard::pfet -w 0.55 -sd {c n} -origin {0.145 3.405} -inset {0.16 0.06}
    ugard::pfet -w 0.55 -sd {c c} -origin {0.655 3.405} -inset {0.16 0.06}
    ugard::nfet -w 0.42 -nf 2 -sd {c c c} -origin {0.145 4.785} -inset {0.06 0.10}
    # invD and inv4
    ugard::pfet -w 0.69 -nf 2 -sd {c c c} -origin {1.965 3.19} -inset {0.10 0.16}
    ugard::nfet -w 0.42 -nf 2 -sd {c c c} -origin {1.965 4.785} -inset {0.06 0.10}

    # supply contacts
    ugard::r locali 0.695 2.72 0.865 3.60
    ugard::r locali 0.615 5.10 0.785 5.44
    ugard::r locali 2.435 5.10 2.605 5.44

    # GATE: contact below invG1's pfet, the pin on track (0.23, 3.23)
    ugard::pcon 0.36 3.08 v h
    ugard::r poly 0.41 2.915 0.56 3.30
    ugard::r poly 0.41 4.0 0.56 4.80
    set gate_pin [ugard::r locali 0.145 2.995 0.525 3.315]

    # GN: the column from below turns onto invG2's gate; a contact joins invG1's drains
    ugard::r poly 0.84 4.03 1.81 4.18
    ugard::r poly 0.84 4.03 0.99 4.80
    ugard::pcon 0.905 4.31 v
    ugard::r locali 0.185 4.225 0.99 4.395
    ugard::r locali 0.185 3.485 0.355 5.185

    # GP: invG2's drains and the contact below
    ugard::r locali 1.23 2.705 1.40 3.60
    ugard::r locali 1.16 3.20 1.40 3.60
    ugard::r locali 1.16 3.20 1.33 5.0

    # DN: invD's p drain sits on the contact below; its n drain is reached round the D
    # contact
    ugard::r locali 1.865 3.68 2.175 3.85
    ugard::r locali 1.865 3.68 2.035 4.77
    ugard::r locali 1.865 4.60 2.175 4.77

    # D: contact in the gap, the pin on track (2.53, 4.25)
    ugard::r poly 2.23 3.90 2.38 4.70
    ugard::pcon 2.29 4.25 v
    set d_pin [ugard::r locali 2.205 4.165 2.615 4.40]

    # XB: inv4's gate column from the crossing contact
    ugard::r poly 2.66 2.705 2.81 4.70

    # Q: n and p drains joined, the pin on track (2.99, 4.25)
    ugard::r locali 2.865 3.21 3.035 5.185
    set q_pin [ugard::r locali 2.865 3.91 3.075 4.60]

    # ---- PINS ---------------------------------------------------------------------------
    ugard::emit_label D locali $d_pin {3 input signal}
    ugard::emit_label GATE locali $gate_pin {4 input signal}
    ugard::emit_label Q locali $q_pin {5 output signal}
    return $f
}
