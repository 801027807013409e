* sweep_strap, twice
.subckt sweep_strap D0 G0 S0 D1 G1 S1 D2 G2 S2 B2 VSUB
.ends sweep_strap
.subckt sweep_strap D0 G0 S0 D1 G1 S1 D2 G2 S2 B2 VSUB
.ends sweep_strap
