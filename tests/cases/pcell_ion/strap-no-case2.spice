* sweep_strap without case 2
.subckt sweep_strap D0 G0 S0 D1 G1 S1 VSUB
X0 D0 G0 S0 VSUB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sweep_strap
