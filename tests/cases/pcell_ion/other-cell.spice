* sweep_ring only
.subckt sweep_ring D0 G0 S0 VSUB
.ends sweep_ring
