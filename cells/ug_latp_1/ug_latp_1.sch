v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ug_latp_1 is a positive-level D latch. Q follows D while GATE is high and holds while GATE is low.
GATE is buffered twice inside the cell. Only GN and GP reach the clocked inverters.
The circuit starts from M. M. Vai, VLSI Design, sec. 5.3.} 100 -200 0 0 0.3 0.3 {}
T {invG1: GN = !GATE} 100 20 0 0 0.3 0.3 {}
T {invG2: GP = !GN} 360 20 0 0 0.3 0.3 {}
T {invD: DN = !D} 620 20 0 0 0.3 0.3 {}
T {input clocked inverter: X = !DN while GATE=1} 880 20 0 0 0.3 0.3 {}
T {inv2: XB = !X} 1400 20 0 0 0.3 0.3 {}
T {feedback clocked inverter: X = !XB while GATE=0} 1660 20 0 0 0.3 0.3 {}
T {inv4: Q = !XB} 2180 20 0 0 0.3 0.3 {}
N 140 320 110 320 {lab=GATE}
N 180 290 180 270 {lab=GN}
N 180 350 180 370 {lab=VGND}
N 180 320 210 320 {lab=VGND}
N 140 120 110 120 {lab=GATE}
N 180 90 180 70 {lab=VPWR}
N 180 150 180 170 {lab=GN}
N 180 120 210 120 {lab=VPWR}
N 400 320 370 320 {lab=GN}
N 440 290 440 270 {lab=GP}
N 440 350 440 370 {lab=VGND}
N 440 320 470 320 {lab=VGND}
N 400 120 370 120 {lab=GN}
N 440 90 440 70 {lab=VPWR}
N 440 150 440 170 {lab=GP}
N 440 120 470 120 {lab=VPWR}
N 660 320 630 320 {lab=D}
N 700 290 700 270 {lab=DN}
N 700 350 700 370 {lab=VGND}
N 700 320 730 320 {lab=VGND}
N 660 120 630 120 {lab=D}
N 700 90 700 70 {lab=VPWR}
N 700 150 700 170 {lab=DN}
N 700 120 730 120 {lab=VPWR}
N 920 320 890 320 {lab=DN}
N 960 290 960 270 {lab=SN1}
N 960 350 960 370 {lab=VGND}
N 960 320 990 320 {lab=VGND}
N 920 120 890 120 {lab=DN}
N 960 90 960 70 {lab=VPWR}
N 960 150 960 170 {lab=SP1}
N 960 120 990 120 {lab=VPWR}
N 1180 320 1150 320 {lab=GP}
N 1220 290 1220 270 {lab=X}
N 1220 350 1220 370 {lab=SN1}
N 1220 320 1250 320 {lab=VGND}
N 1180 120 1150 120 {lab=GN}
N 1220 90 1220 70 {lab=SP1}
N 1220 150 1220 170 {lab=X}
N 1220 120 1250 120 {lab=VPWR}
N 1440 320 1410 320 {lab=X}
N 1480 290 1480 270 {lab=XB}
N 1480 350 1480 370 {lab=VGND}
N 1480 320 1510 320 {lab=VGND}
N 1440 120 1410 120 {lab=X}
N 1480 90 1480 70 {lab=VPWR}
N 1480 150 1480 170 {lab=XB}
N 1480 120 1510 120 {lab=VPWR}
N 1700 320 1670 320 {lab=XB}
N 1740 290 1740 270 {lab=SN2}
N 1740 350 1740 370 {lab=VGND}
N 1740 320 1770 320 {lab=VGND}
N 1700 120 1670 120 {lab=XB}
N 1740 90 1740 70 {lab=VPWR}
N 1740 150 1740 170 {lab=SP2}
N 1740 120 1770 120 {lab=VPWR}
N 1960 320 1930 320 {lab=GN}
N 2000 290 2000 270 {lab=X}
N 2000 350 2000 370 {lab=SN2}
N 2000 320 2030 320 {lab=VGND}
N 1960 120 1930 120 {lab=GP}
N 2000 90 2000 70 {lab=SP2}
N 2000 150 2000 170 {lab=X}
N 2000 120 2030 120 {lab=VPWR}
N 2220 320 2190 320 {lab=XB}
N 2260 290 2260 270 {lab=Q}
N 2260 350 2260 370 {lab=VGND}
N 2260 320 2290 320 {lab=VGND}
N 2220 120 2190 120 {lab=XB}
N 2260 90 2260 70 {lab=VPWR}
N 2260 150 2260 170 {lab=Q}
N 2260 120 2290 120 {lab=VPWR}
C {devices/ipin.sym} -100 -140 0 0 {name=p1 lab=D}
C {devices/ipin.sym} -100 -100 0 0 {name=p2 lab=GATE}
C {devices/iopin.sym} -120 -60 0 0 {name=p3 lab=VGND}
C {devices/iopin.sym} -120 -20 0 0 {name=p4 lab=VPWR}
C {devices/opin.sym} -120 20 0 0 {name=p5 lab=Q}
C {sky130_fd_pr/nfet_01v8.sym} 160 320 0 0 {name=MNG1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 110 320 0 0 {name=l1 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 180 270 0 1 {name=l2 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 180 370 0 1 {name=l3 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 210 320 0 1 {name=l4 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 160 120 0 0 {name=MPG1
L=0.15
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 110 120 0 0 {name=l5 sig_type=std_logic lab=GATE}
C {devices/lab_pin.sym} 180 70 0 1 {name=l6 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 180 170 0 1 {name=l7 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 210 120 0 1 {name=l8 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 420 320 0 0 {name=MNG2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 370 320 0 0 {name=l9 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 440 270 0 1 {name=l10 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 440 370 0 1 {name=l11 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 470 320 0 1 {name=l12 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 420 120 0 0 {name=MPG2
L=0.15
W=0.55
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 370 120 0 0 {name=l13 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 440 70 0 1 {name=l14 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 440 170 0 1 {name=l15 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 470 120 0 1 {name=l16 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MND
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 630 320 0 0 {name=l17 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 700 270 0 1 {name=l18 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 700 370 0 1 {name=l19 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 730 320 0 1 {name=l20 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 680 120 0 0 {name=MPD
L=0.15
W=0.69
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 630 120 0 0 {name=l21 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 700 70 0 1 {name=l22 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 700 170 0 1 {name=l23 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 730 120 0 1 {name=l24 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 940 320 0 0 {name=MNI
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 890 320 0 0 {name=l25 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 960 270 0 1 {name=l26 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 960 370 0 1 {name=l27 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 990 320 0 1 {name=l28 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 940 120 0 0 {name=MPI
L=0.15
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 890 120 0 0 {name=l29 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} 960 70 0 1 {name=l30 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 960 170 0 1 {name=l31 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 990 120 0 1 {name=l32 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1200 320 0 0 {name=MNC1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1150 320 0 0 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l35 sig_type=std_logic lab=SN1}
C {devices/lab_pin.sym} 1250 320 0 1 {name=l36 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 120 0 0 {name=MPC1
L=0.15
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1150 120 0 0 {name=l37 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l38 sig_type=std_logic lab=SP1}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l39 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1250 120 0 1 {name=l40 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1460 320 0 0 {name=MN2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1410 320 0 0 {name=l41 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 270 0 1 {name=l42 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1480 370 0 1 {name=l43 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1510 320 0 1 {name=l44 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1460 120 0 0 {name=MP2
L=0.15
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1410 120 0 0 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1480 70 0 1 {name=l46 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1480 170 0 1 {name=l47 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1510 120 0 1 {name=l48 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1720 320 0 0 {name=MNF
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 320 0 0 {name=l49 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1740 270 0 1 {name=l50 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 1740 370 0 1 {name=l51 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 1770 320 0 1 {name=l52 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1720 120 0 0 {name=MPF
L=0.15
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1670 120 0 0 {name=l53 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 1740 70 0 1 {name=l54 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 1740 170 0 1 {name=l55 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 1770 120 0 1 {name=l56 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 1980 320 0 0 {name=MNC2
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1930 320 0 0 {name=l57 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l58 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2000 370 0 1 {name=l59 sig_type=std_logic lab=SN2}
C {devices/lab_pin.sym} 2030 320 0 1 {name=l60 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 120 0 0 {name=MPC2
L=0.15
W=0.59
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1930 120 0 0 {name=l61 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l62 sig_type=std_logic lab=SP2}
C {devices/lab_pin.sym} 2000 170 0 1 {name=l63 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2030 120 0 1 {name=l64 sig_type=std_logic lab=VPWR}
C {sky130_fd_pr/nfet_01v8.sym} 2240 320 0 0 {name=MN4
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2190 320 0 0 {name=l65 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2260 270 0 1 {name=l66 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2260 370 0 1 {name=l67 sig_type=std_logic lab=VGND}
C {devices/lab_pin.sym} 2290 320 0 1 {name=l68 sig_type=std_logic lab=VGND}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2240 120 0 0 {name=MP4
L=0.15
W=0.69
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2190 120 0 0 {name=l69 sig_type=std_logic lab=XB}
C {devices/lab_pin.sym} 2260 70 0 1 {name=l70 sig_type=std_logic lab=VPWR}
C {devices/lab_pin.sym} 2260 170 0 1 {name=l71 sig_type=std_logic lab=Q}
C {devices/lab_pin.sym} 2290 120 0 1 {name=l72 sig_type=std_logic lab=VPWR}
