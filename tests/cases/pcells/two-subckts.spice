* sweep_strap, extracted by Magic
.subckt sweep_strap D0 G0 S0 D1 G1 S1 D2 G2 S2 B2 VSUB
X0 S1__label10xt2 G1__label9xt0 D1__label8xt2 VSUB__label7xt3 sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 D0__label0xt0 G0__label1xt3 S0__label2xt0 VSUB__label7xt4 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X2 D1__label8xt3 G1__label9xt3 S1__label10xt3 VSUB__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X3 S0__label2xt1 G0__label1xt2 D0__label0xt1 VSUB__label7xt5 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X4 S1__label10xt1 G1__label9xt2 D1__label8xt1 VSUB__label7xt1 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X5 D1__label8xt0 G1__label9xt1 S1__label10xt0 VSUB__label7xt2 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X6 D0__label0xt2 G0__label1xt1 S0__label2xt2 VSUB__label7xt6 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X7 S0__label2xt3 G0__label1xt0 D0__label0xt3 VSUB__label7xt7 sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X8 D2__label3xt1 G2__label4xt1 S2__label5xt1 B2__label6xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.28 as=0.53 ps=4.53 w=2 l=0.15
X9 S2__label5xt0 G2__label4xt0 D2__label3xt0 B2__label6xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.53 pd=4.53 as=0.28 ps=2.28 w=2 l=0.15
Rw20 G1 G1__label9xn0 3.8403
Rw21 G1 G1__label9xn4 6.11844
Rw22 G1 G1__label9xt3 2079.2
Rw23 G1 G1__label9xt2 4227.08
Rw24 G1 G1__label9xn5 1446.17
Rw25 G1__label9xn0 G1__label9xn6 2.2487
Rw26 G1__label9xn0 G1__label9xt0 977.541
Rw27 G1__label9xn0 G1__label9xn5 261.941
Rw28 G1__label9xn0 G1__label9xt1 6844.96
Rw29 G1__label9xn4 G1__label9xn6 5.72682
Cw142 S1__label10xt3 S2__label5xt1 2.085e-18
Cw143 S1__label10xt3 VSUB 8.862e-17
Cw144 S2__label5xt0 VSUB 8.24e-17
Cw145 S2__label5xt1 VSUB 8.24e-17
.ends sweep_strap
.subckt sweep_strap D0 G0 S0 D1 G1 S1 D2 G2 S2 B2 VSUB
X0 S1__label10xt2 G1__label9xt0 D1__label8xt2 VSUB__label7xt3 sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X1 D0__label0xt0 G0__label1xt3 S0__label2xt0 VSUB__label7xt4 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X2 D1__label8xt3 G1__label9xt3 S1__label10xt3 VSUB__label7xt0 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.265 ps=2.53 w=1 l=0.15
X3 S0__label2xt1 G0__label1xt2 D0__label0xt1 VSUB__label7xt5 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X4 S1__label10xt1 G1__label9xt2 D1__label8xt1 VSUB__label7xt1 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X5 D1__label8xt0 G1__label9xt1 S1__label10xt0 VSUB__label7xt2 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X6 D0__label0xt2 G0__label1xt1 S0__label2xt2 VSUB__label7xt6 sky130_fd_pr__nfet_01v8 ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
X7 S0__label2xt3 G0__label1xt0 D0__label0xt3 VSUB__label7xt7 sky130_fd_pr__nfet_01v8 ad=0.265 pd=2.53 as=0.14 ps=1.28 w=1 l=0.15
X8 D2__label3xt1 G2__label4xt1 S2__label5xt1 B2__label6xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.28 pd=2.28 as=0.53 ps=4.53 w=2 l=0.15
X9 S2__label5xt0 G2__label4xt0 D2__label3xt0 B2__label6xt1 sky130_fd_pr__pfet_01v8_hvt ad=0.53 pd=4.53 as=0.28 ps=2.28 w=2 l=0.15
Rw20 G1 G1__label9xn0 3.8403
Rw21 G1 G1__label9xn4 6.11844
Rw22 G1 G1__label9xt3 2079.2
Rw23 G1 G1__label9xt2 4227.08
Rw24 G1 G1__label9xn5 1446.17
Rw25 G1__label9xn0 G1__label9xn6 2.2487
Rw26 G1__label9xn0 G1__label9xt0 977.541
Rw27 G1__label9xn0 G1__label9xn5 261.941
Rw28 G1__label9xn0 G1__label9xt1 6844.96
Rw29 G1__label9xn4 G1__label9xn6 5.72682
Cw142 S1__label10xt3 S2__label5xt1 2.085e-18
Cw143 S1__label10xt3 VSUB 8.862e-17
Cw144 S2__label5xt0 VSUB 8.24e-17
Cw145 S2__label5xt1 VSUB 8.24e-17
.ends sweep_strap
