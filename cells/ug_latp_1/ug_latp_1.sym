v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -20 -70 -20 {}
L 4 -90 0 -70 0 {}
L 4 0 40 0 60 {}
L 4 0 -60 0 -40 {}
L 4 70 -20 90 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=D dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=GATE dir=in}
B 5 -2.5 57.5 2.5 62.5 {name=VGND dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=VPWR dir=inout}
B 5 87.5 -22.5 92.5 -17.5 {name=Q dir=out}
T {@symname} 0 6 0 0 0.3 0.3 {hcenter=true}
T {@name} 75 -52 0 0 0.2 0.2 {}
T {D} -65 -24 0 0 0.2 0.2 {}
T {GATE} -65 -4 0 0 0.2 0.2 {}
T {Q} 65 -24 0 1 0.2 0.2 {}
T {VPWR} 4 -38 0 0 0.15 0.15 {}
T {VGND} 4 28 0 0 0.15 0.15 {}
