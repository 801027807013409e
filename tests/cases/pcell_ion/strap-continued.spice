* sweep_strap, ports on continuation lines and in another order
.subckt sweep_strap VSUB D0 G0 S0
+ d1 g1 s1
+ D2 G2 S2 B2
X0 D0 G0 S0 VSUB sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends sweep_strap
