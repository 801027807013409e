* The cells of bench timing_ug_latp_1
* ug_latp_1, extracted by Magic
.subckt ug_latp_1 D GATE VGND VPWR Q
X0 Q__label5xt1 xb VGND__label0xt9 VGND__label0xt8 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X1 gp__a_198_957t0 gn__a_29_681t4 VPWR__label2xt3 VPWR__label2xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.14575 pd=1.63 as=0.099 ps=0.91 w=0.55 l=0.15
X2 xb__a_128_264t1 x VPWR__label2xt5 VPWR__label2xt4 sky130_fd_pr__pfet_01v8_hvt ad=0.15635 pd=1.71 as=0.13717 ps=1.055 w=0.59 l=0.15
X3 x__a_276_47t1 gp sp2 VPWR__label2xt9 sky130_fd_pr__pfet_01v8_hvt ad=0.0826 pd=0.87 as=0.06195 ps=0.8 w=0.59 l=0.15
X4 sn2 gn__a_29_681t2 x__a_276_47t3 VGND sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.0588 ps=0.7 w=0.42 l=0.15
X5 VPWR__label2xt13 GATE__label4xt0 gn__a_29_681t1 VPWR__label2xt12 sky130_fd_pr__pfet_01v8_hvt ad=0.099 pd=0.91 as=0.14575 ps=1.63 w=0.55 l=0.15
X6 VPWR__label2xt8 dn sp1 VPWR__label2xt7 sky130_fd_pr__pfet_01v8_hvt ad=0.13717 pd=1.055 as=0.06195 ps=0.8 w=0.59 l=0.15
X7 VPWR__label2xt15 D__label3xt0 dn__a_138_164t1 VPWR__label2xt14 sky130_fd_pr__pfet_01v8_hvt ad=0.0966 pd=0.97 as=0.18285 ps=1.91 w=0.69 l=0.15
X8 gp__a_198_957t1 gn VGND__label0xt7 VGND__label0xt6 sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X9 xb__a_128_264t0 x__a_276_47t4 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.09765 ps=0.885 w=0.42 l=0.15
X10 sn1__a_204_47t0 dn__a_138_164t2 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.0441 pd=0.63 as=0.1113 ps=1.37 w=0.42 l=0.15
X11 VGND xb__a_128_264t2 sn2__a_362_47t0 VGND sky130_fd_pr__nfet_01v8 ad=0.09765 pd=0.885 as=0.0441 ps=0.63 w=0.42 l=0.15
X12 VGND__label0xt11 GATE__label4xt1 gn__a_29_681t0 VGND__label0xt10 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X13 sp2__a_204_355t0 xb__a_128_264t3 VPWR__label2xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.06195 pd=0.8 as=0.15635 ps=1.71 w=0.59 l=0.15
X14 sp1__a_362_355t0 gn__a_29_681t3 x__a_276_47t0 VPWR__label2xt6 sky130_fd_pr__pfet_01v8_hvt ad=0.06195 pd=0.8 as=0.0826 ps=0.87 w=0.59 l=0.15
X15 x__a_276_47t2 gp__a_198_957t2 sn1 VGND sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.0441 ps=0.63 w=0.42 l=0.15
X16 Q__label5xt0 xb__a_128_264t4 VPWR__label2xt11 VPWR__label2xt10 sky130_fd_pr__pfet_01v8_hvt ad=0.18285 pd=1.91 as=0.0966 ps=0.97 w=0.69 l=0.15
X17 VGND__label0xt13 D__label3xt1 dn__a_138_164t0 VGND__label0xt12 sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
Rw0 Q Q__label5xt0 676.495
Rw1 Q Q__label5xt1 274.264
Rw2 D__label3xn0 D__label3xt1 215.829
Rw3 D__label3xn0 D__label3xt0 206.19
Rw4 D D__label3xn0 152.938
Rw5 GATE__label4xt0 GATE__label4xt1 422.553
Rw6 GATE GATE__label4xt0 318.048
Rw7 VPWR__label2xn5 VPWR__label2xt13 1767.99
Rw8 VPWR__label2xn5 VPWR__label2xt3 1125.09
Rw9 VPWR__label2xn5 VPWR__label2xt12 961.777
Rw10 VPWR__label2xn5 VPWR__label2xt0 707.725
Rw11 VPWR__label2xn5 VPWR__label2xt1 767.005
Rw12 VPWR__label2xn2 VPWR__label2xt11 1330.33
Rw13 VPWR__label2xn2 VPWR__label2xt15 1330.33
Rw14 VPWR__label2xn2 VPWR__label2xt8 2197.84
Rw15 VPWR__label2xn2 VPWR__label2xt5 946.772
Rw16 VPWR__label2xt6 VPWR__label2xt9 144.346
Rw17 VPWR__label2xt6 VPWR__label2xt7 120.849
Rw18 VPWR__label2xt14 VPWR__label2xt4 135.954
Rw19 VPWR__label2xt14 VPWR__label2xt7 70.4952
Rw20 VPWR__label2xt2 VPWR__label2xt9 104.064
Rw21 VPWR__label2xt13 VPWR__label2xt3 134.962
Rw22 VPWR__label2xt0 VPWR__label2xt2 16.785
Rw23 VPWR__label2xt0 VPWR__label2xt12 170.156
Rw24 VPWR__label2xt5 VPWR__label2xt8 163.327
Rw25 VPWR__label2xt11 VPWR__label2xt15 82.4194
Rw26 VPWR VPWR__label2xn2 9.53097
Rw27 VPWR VPWR__label2xt1 5565.65
Rw28 VPWR VPWR__label2xn5 12.4617
Rw29 VPWR__label2xt10 VPWR__label2xt4 8.39273
Rw30 VGND__label0xt12 VGND__label0xt8 1224.6
Rw31 VGND__label0xt12 VGND__label0xt6 7212.72
Rw32 VGND__label0xt10 VGND__label0xt6 1224.6
Rw33 VGND__label0xn3 VGND__label0xt12 4387.05
Rw34 VGND__label0xn3 VGND__label0xt6 4387.05
Rw35 VGND__label0xn3 VGND__label0xt9 12276.9
Rw36 VGND__label0xn3 VGND__label0xt13 12276.9
Rw37 VGND__label0xn3 VGND__label0xt7 12310.3
Rw38 VGND__label0xn3 VGND__label0xt11 12310.3
Rw39 VGND__label0xt11 VGND__label0xt7 87.2473
Rw40 VGND__label0xt13 VGND__label0xt9 87.2473
Rw41 VGND VGND__label0xn3 6.47808
Rw42 VGND VGND__label0xt9 501.281
Rw43 VGND VGND__label0xt13 501.281
Rw44 VGND VGND__label0xt7 501.225
Rw45 VGND VGND__label0xt11 501.225
Rw46 sn2 sn2__a_362_47t0 60.0005
Rw47 sn1 sn1__a_204_47t0 60.0005
Rw48 sp1 sp1__a_362_355t0 70.1191
Rw49 sp2 sp2__a_204_355t0 70.1191
Rw50 x__a_276_47t2 x__a_276_47t3 86.3217
Rw51 x__a_276_47n2 x__a_276_47n3 232.189
Rw52 x__a_276_47n2 x__a_276_47t2 546.284
Rw53 x__a_276_47n2 x__a_276_47t3 546.284
Rw54 x__a_276_47n3 x__a_276_47t4 295.267
Rw55 x x__a_276_47n3 168.34
Rw56 x__a_276_47n1 x__a_276_47n2 626.413
Rw57 x__a_276_47n1 x__a_276_47t1 46.7463
Rw58 x__a_276_47n1 x__a_276_47t0 46.7463
Rw59 dn__a_138_164n0 dn__a_138_164t0 324.122
Rw60 dn__a_138_164n0 dn__a_138_164n1 52.37
Rw61 dn__a_138_164n0 dn__a_138_164t1 624.971
Rw62 dn__a_138_164n1 dn__a_138_164t2 457.062
Rw63 dn dn__a_138_164n1 326.057
Rw64 gp__a_198_957n0 gp__a_198_957t1 309.212
Rw65 gp__a_198_957n0 gp__a_198_957t0 635.145
Rw66 gp gp__a_198_957n0 439.019
Rw67 gp gp__a_198_957t2 522.168
Rw68 xb__a_128_264n2 xb__a_128_264t0 255.494
Rw69 xb__a_128_264n2 xb__a_128_264t2 350.293
Rw70 xb__a_128_264n1 xb__a_128_264n2 36.8946
Rw71 xb__a_128_264n1 xb__a_128_264t3 356.632
Rw72 xb__a_128_264n0 xb__a_128_264n1 42.1652
Rw73 xb__a_128_264n0 xb__a_128_264t4 391.873
Rw74 xb__a_128_264n0 xb__a_128_264t1 631.746
Rw75 xb xb__a_128_264t4 469.147
Rw76 gn__a_29_681n0 gn__a_29_681t0 268.671
Rw77 gn__a_29_681n0 gn__a_29_681t1 672.417
Rw78 gn__a_29_681n0 gn__a_29_681n2 300.075
Rw79 gn__a_29_681n2 gn__a_29_681t4 120.87
Rw80 gn__a_29_681n2 gn__a_29_681t3 851.322
Rw81 gn__a_29_681t2 gn__a_29_681t3 522.168
Rw82 gn gn__a_29_681n0 1217.11
Rw83 gn gn__a_29_681n2 310.657
Cw0 D__label3xn0 Q__label5xt0 1.1095e-17
Cw1 D__label3xn0 VGND 5.9815e-17
Cw2 D__label3xn0 VPWR__label2xn5 1.527e-17
Cw3 D__label3xn0 VPWR__label2xt12 1.527e-17
Cw4 D__label3xn0 dn__a_138_164n0 1.4495e-17
Cw5 D__label3xn0 dn__a_138_164n1 1.4495e-17
Cw6 D__label3xn0 gn__a_29_681n0 6.755e-18
Cw7 D__label3xn0 gn__a_29_681n2 6.755e-18
Cw8 D__label3xn0 x__a_276_47n1 6.025e-19
Cw9 D__label3xn0 x__a_276_47n2 6.025e-19
Cw10 D__label3xn0 xb__a_128_264n0 1.85525e-17
Cw11 D__label3xn0 xb__a_128_264n1 1.85525e-17
Cw12 D__label3xt0 Q__label5xt1 5.5475e-18
Cw13 D__label3xt0 VGND 2.99075e-17
Cw14 D__label3xt0 VPWR__label2xt14 1.527e-17
Cw15 D__label3xt0 dn__a_138_164n1 1.4495e-17
Cw16 D__label3xt0 gn__a_29_681t1 6.755e-18
Cw17 D__label3xt0 x__a_276_47n3 6.025e-19
Cw18 D__label3xt0 xb__a_128_264n2 1.85525e-17
Cw19 D__label3xt1 Q__label5xt1 5.5475e-18
Cw20 D__label3xt1 VGND 2.99075e-17
Cw21 D__label3xt1 VPWR__label2xt7 1.527e-17
Cw22 D__label3xt1 dn__a_138_164t2 1.4495e-17
Cw23 D__label3xt1 gn__a_29_681t3 6.755e-18
Cw24 D__label3xt1 x__a_276_47t2 6.025e-19
Cw25 D__label3xt1 xb__a_128_264t3 1.85525e-17
Cw26 GATE__label4xt0 VGND 9.89325e-17
Cw27 GATE__label4xt0 VPWR__label2xn5 4.2845e-17
Cw28 GATE__label4xt0 VPWR__label2xt12 4.2845e-17
Cw29 GATE__label4xt0 VPWR__label2xt14 4.2845e-17
Cw30 GATE__label4xt0 gn__a_29_681n0 3.10125e-17
Cw31 GATE__label4xt0 gn__a_29_681n2 3.10125e-17
Cw32 GATE__label4xt0 gn__a_29_681t1 3.10125e-17
Cw33 GATE__label4xt0 gp__a_198_957n0 2.61e-18
Cw34 GATE__label4xt0 gp__a_198_957t0 1.305e-18
Cw35 GATE__label4xt1 VGND 3.29775e-17
Cw36 GATE__label4xt1 VPWR__label2xt7 4.2845e-17
Cw37 GATE__label4xt1 gn__a_29_681t3 3.10125e-17
Cw38 GATE__label4xt1 gp__a_198_957t2 1.305e-18
Cw39 Q__label5xt0 VGND 6.9965e-17
Cw40 Q__label5xt0 VPWR__label2xn5 1.50225e-17
Cw41 Q__label5xt0 VPWR__label2xt12 1.50225e-17
Cw42 Q__label5xt0 dn__a_138_164n0 4.475e-18
Cw43 Q__label5xt0 dn__a_138_164n1 4.475e-18
Cw44 Q__label5xt0 xb__a_128_264n0 9.3675e-18
Cw45 Q__label5xt0 xb__a_128_264n1 9.3675e-18
Cw46 Q__label5xt1 VGND 6.9965e-17
Cw47 Q__label5xt1 VPWR__label2xt14 1.50225e-17
Cw48 Q__label5xt1 VPWR__label2xt7 1.50225e-17
Cw49 Q__label5xt1 dn__a_138_164n1 4.475e-18
Cw50 Q__label5xt1 dn__a_138_164t2 4.475e-18
Cw51 Q__label5xt1 xb__a_128_264n2 9.3675e-18
Cw52 Q__label5xt1 xb__a_128_264t3 9.3675e-18
Cw53 VGND VPWR__label2xn5 3.4049e-16
Cw54 VGND VPWR__label2xt12 3.4049e-16
Cw55 VGND VPWR__label2xt14 3.4049e-16
Cw56 VGND VPWR__label2xt7 3.4049e-16
Cw57 VGND dn__a_138_164n0 6.8335e-17
Cw58 VGND dn__a_138_164n1 1.3667e-16
Cw59 VGND dn__a_138_164t2 6.8335e-17
Cw60 VGND gn__a_29_681n0 9.66575e-17
Cw61 VGND gn__a_29_681n2 9.66575e-17
Cw62 VGND gn__a_29_681t1 9.66575e-17
Cw63 VGND gn__a_29_681t3 9.66575e-17
Cw64 VGND gp__a_198_957n0 9.6315e-17
Cw65 VGND gp__a_198_957t0 4.81575e-17
Cw66 VGND gp__a_198_957t2 4.81575e-17
Cw67 VGND sn1__a_204_47t0 6.46e-18
Cw68 VGND sn2__a_362_47t0 6.13e-18
Cw69 VGND x__a_276_47n1 5.51075e-17
Cw70 VGND x__a_276_47n2 5.51075e-17
Cw71 VGND x__a_276_47n3 5.51075e-17
Cw72 VGND x__a_276_47t2 5.51075e-17
Cw73 VGND xb__a_128_264n0 1.33808e-16
Cw74 VGND xb__a_128_264n1 1.33808e-16
Cw75 VGND xb__a_128_264n2 1.33808e-16
Cw76 VGND xb__a_128_264t3 1.33808e-16
Cw77 VPWR__label2xn5 dn__a_138_164n0 1.25183e-16
Cw78 VPWR__label2xn5 gn__a_29_681n0 8.2085e-17
Cw79 VPWR__label2xn5 gp__a_198_957n0 5.82275e-17
Cw80 VPWR__label2xn5 sp1__a_362_355t0 3.475e-19
Cw81 VPWR__label2xn5 sp2__a_204_355t0 4.15e-19
Cw82 VPWR__label2xn5 x__a_276_47n1 3.54175e-17
Cw83 VPWR__label2xn5 xb__a_128_264n0 1.0358e-16
Cw84 VPWR__label2xt12 dn__a_138_164n1 1.25183e-16
Cw85 VPWR__label2xt12 gn__a_29_681n2 8.2085e-17
Cw86 VPWR__label2xt12 gp__a_198_957n0 5.82275e-17
Cw87 VPWR__label2xt12 sp1__a_362_355t0 3.475e-19
Cw88 VPWR__label2xt12 sp2__a_204_355t0 4.15e-19
Cw89 VPWR__label2xt12 x__a_276_47n2 3.54175e-17
Cw90 VPWR__label2xt12 xb__a_128_264n1 1.0358e-16
Cw91 VPWR__label2xt14 dn__a_138_164n1 1.25183e-16
Cw92 VPWR__label2xt14 gn__a_29_681t1 8.2085e-17
Cw93 VPWR__label2xt14 gp__a_198_957t0 5.82275e-17
Cw94 VPWR__label2xt14 sp1__a_362_355t0 3.475e-19
Cw95 VPWR__label2xt14 sp2__a_204_355t0 4.15e-19
Cw96 VPWR__label2xt14 x__a_276_47n3 3.54175e-17
Cw97 VPWR__label2xt14 xb__a_128_264n2 1.0358e-16
Cw98 VPWR__label2xt7 dn__a_138_164t2 1.25183e-16
Cw99 VPWR__label2xt7 gn__a_29_681t3 8.2085e-17
Cw100 VPWR__label2xt7 gp__a_198_957t2 5.82275e-17
Cw101 VPWR__label2xt7 sp1__a_362_355t0 3.475e-19
Cw102 VPWR__label2xt7 sp2__a_204_355t0 4.15e-19
Cw103 VPWR__label2xt7 x__a_276_47t2 3.54175e-17
Cw104 VPWR__label2xt7 xb__a_128_264t3 1.0358e-16
Cw105 dn__a_138_164n0 gn__a_29_681n0 1.9185e-17
Cw106 dn__a_138_164n0 gp__a_198_957n0 3.60875e-17
Cw107 dn__a_138_164n0 sn1__a_204_47t0 5.6e-19
Cw108 dn__a_138_164n0 sp1__a_362_355t0 1.455e-18
Cw109 dn__a_138_164n0 sp2__a_204_355t0 1.775e-18
Cw110 dn__a_138_164n0 x__a_276_47n1 4.2965e-17
Cw111 dn__a_138_164n0 xb__a_128_264n0 5.127e-17
Cw112 dn__a_138_164n1 gn__a_29_681n2 1.9185e-17
Cw113 dn__a_138_164n1 gn__a_29_681t1 1.9185e-17
Cw114 dn__a_138_164n1 gp__a_198_957n0 3.60875e-17
Cw115 dn__a_138_164n1 gp__a_198_957t0 3.60875e-17
Cw116 dn__a_138_164n1 sn1__a_204_47t0 1.12e-18
Cw117 dn__a_138_164n1 sp1__a_362_355t0 2.91e-18
Cw118 dn__a_138_164n1 sp2__a_204_355t0 3.55e-18
Cw119 dn__a_138_164n1 x__a_276_47n2 4.2965e-17
Cw120 dn__a_138_164n1 x__a_276_47n3 4.2965e-17
Cw121 dn__a_138_164n1 xb__a_128_264n1 5.127e-17
Cw122 dn__a_138_164n1 xb__a_128_264n2 5.127e-17
Cw123 dn__a_138_164t2 gn__a_29_681t3 1.9185e-17
Cw124 dn__a_138_164t2 gp__a_198_957t2 3.60875e-17
Cw125 dn__a_138_164t2 sn1__a_204_47t0 5.6e-19
Cw126 dn__a_138_164t2 sp1__a_362_355t0 1.455e-18
Cw127 dn__a_138_164t2 sp2__a_204_355t0 1.775e-18
Cw128 dn__a_138_164t2 x__a_276_47t2 4.2965e-17
Cw129 dn__a_138_164t2 xb__a_128_264t3 5.127e-17
Cw130 gn__a_29_681n0 gp__a_198_957n0 5.16e-17
Cw131 gn__a_29_681n0 x__a_276_47n1 1.3345e-17
Cw132 gn__a_29_681n0 xb__a_128_264n0 1.54275e-17
Cw133 gn__a_29_681n2 gp__a_198_957n0 5.16e-17
Cw134 gn__a_29_681n2 x__a_276_47n2 1.3345e-17
Cw135 gn__a_29_681n2 xb__a_128_264n1 1.54275e-17
Cw136 gn__a_29_681t1 gp__a_198_957t0 5.16e-17
Cw137 gn__a_29_681t1 x__a_276_47n3 1.3345e-17
Cw138 gn__a_29_681t1 xb__a_128_264n2 1.54275e-17
Cw139 gn__a_29_681t3 gp__a_198_957t2 5.16e-17
Cw140 gn__a_29_681t3 x__a_276_47t2 1.3345e-17
Cw141 gn__a_29_681t3 xb__a_128_264t3 1.54275e-17
Cw142 gp__a_198_957n0 x__a_276_47n1 6.24e-18
Cw143 gp__a_198_957n0 x__a_276_47n2 6.24e-18
Cw144 gp__a_198_957n0 xb__a_128_264n0 1.3025e-17
Cw145 gp__a_198_957n0 xb__a_128_264n1 1.3025e-17
Cw146 gp__a_198_957t0 x__a_276_47n3 6.24e-18
Cw147 gp__a_198_957t0 xb__a_128_264n2 1.3025e-17
Cw148 gp__a_198_957t2 x__a_276_47t2 6.24e-18
Cw149 gp__a_198_957t2 xb__a_128_264t3 1.3025e-17
Cw150 sn1__a_204_47t0 x__a_276_47n1 5.85e-19
Cw151 sn1__a_204_47t0 x__a_276_47n2 5.85e-19
Cw152 sn1__a_204_47t0 x__a_276_47n3 5.85e-19
Cw153 sn1__a_204_47t0 x__a_276_47t2 5.85e-19
Cw154 sn1__a_204_47t0 xb__a_128_264n0 2.825e-19
Cw155 sn1__a_204_47t0 xb__a_128_264n1 2.825e-19
Cw156 sn1__a_204_47t0 xb__a_128_264n2 2.825e-19
Cw157 sn1__a_204_47t0 xb__a_128_264t3 2.825e-19
Cw158 sn2__a_362_47t0 x__a_276_47n1 8.75e-19
Cw159 sn2__a_362_47t0 x__a_276_47n2 8.75e-19
Cw160 sn2__a_362_47t0 x__a_276_47n3 8.75e-19
Cw161 sn2__a_362_47t0 x__a_276_47t2 8.75e-19
Cw162 sn2__a_362_47t0 xb__a_128_264n0 3.625e-19
Cw163 sn2__a_362_47t0 xb__a_128_264n1 3.625e-19
Cw164 sn2__a_362_47t0 xb__a_128_264n2 3.625e-19
Cw165 sn2__a_362_47t0 xb__a_128_264t3 3.625e-19
Cw166 sp1__a_362_355t0 x__a_276_47n1 1.58e-18
Cw167 sp1__a_362_355t0 x__a_276_47n2 1.58e-18
Cw168 sp1__a_362_355t0 x__a_276_47n3 1.58e-18
Cw169 sp1__a_362_355t0 x__a_276_47t2 1.58e-18
Cw170 sp1__a_362_355t0 xb__a_128_264n0 3.125e-19
Cw171 sp1__a_362_355t0 xb__a_128_264n1 3.125e-19
Cw172 sp1__a_362_355t0 xb__a_128_264n2 3.125e-19
Cw173 sp1__a_362_355t0 xb__a_128_264t3 3.125e-19
Cw174 x__a_276_47n1 xb__a_128_264n0 5.68475e-17
Cw175 x__a_276_47n2 xb__a_128_264n1 5.68475e-17
Cw176 x__a_276_47n3 xb__a_128_264n2 5.68475e-17
Cw177 x__a_276_47t2 xb__a_128_264t3 5.68475e-17
.ends ug_latp_1

