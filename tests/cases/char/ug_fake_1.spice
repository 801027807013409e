* ug_fake_1: a netlist whose hash the tests take
.subckt ug_fake_1 D GATE VGND VPWR Q
XMN1 GN GATE VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMP1 GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.56 nf=1 m=1
XMN2 Q D VGND VGND sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMP2 Q D VPWR VPWR sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.88 nf=1 m=1
.ends
