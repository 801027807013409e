* The cells of bench timing_ug_latp_1
* ug_latp_1, extracted by Magic
.subckt ug_latp_1 D GATE VGND VPWR Q
X0 dn GATE__label4xt0 x__a_117_615t3 VGND sky130_fd_pr__nfet_01v8 ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X1 y GATE__label4xt3 x__a_117_615t2 VPWR__label2xt9 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 VPWR__label2xt6 D__label3xt1 dn__a_390_47t2 VPWR__label2xt5 sky130_fd_pr__pfet_01v8_hvt ad=0.1484 pd=1.65 as=0.0784 ps=0.84 w=0.56 l=0.15
X3 VGND D__label3xt0 dn__a_390_47t1 VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X4 Q__label5xt1 x__a_117_615t6 VGND__label0xt1 VGND__label0xt0 sky130_fd_pr__nfet_01v8 ad=0.17225 pd=1.83 as=0.17225 ps=1.83 w=0.65 l=0.15
X5 gn__a_146_767t1 GATE__label4xt2 VPWR__label2xt10 VPWR__label2xt9 sky130_fd_pr__pfet_01v8_hvt ad=0.1484 pd=1.65 as=0.1484 ps=1.65 w=0.56 l=0.15
X6 y__a_200_615t1 gn x__a_117_615t1 VGND__label0xt4 sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0954 ps=1.25 w=0.36 l=0.15
X7 Q__label5xt0 x__a_117_615t4 VPWR__label2xt1 VPWR__label2xt0 sky130_fd_pr__pfet_01v8_hvt ad=0.2332 pd=2.29 as=0.2332 ps=2.29 w=0.88 l=0.15
X8 VPWR__label2xt8 xb__a_244_767t2 y__a_200_615t2 VPWR__label2xt7 sky130_fd_pr__pfet_01v8_hvt ad=0.0588 pd=0.7 as=0.0588 ps=0.7 w=0.42 l=0.15
X9 VGND__label0xt3 xb y__a_200_615t0 VGND__label0xt2 sky130_fd_pr__special_nfet_01v8 ad=0.0504 pd=0.64 as=0.0504 ps=0.64 w=0.36 l=0.15
X10 xb__a_244_767t1 x__a_117_615t5 VPWR__label2xt3 VPWR__label2xt2 sky130_fd_pr__pfet_01v8_hvt ad=0.1113 pd=1.37 as=0.0588 ps=0.7 w=0.42 l=0.15
X11 gn__a_146_767t0 GATE__label4xt1 VGND VGND sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.15
X12 xb__a_244_767t0 x VGND__label0xt6 VGND__label0xt5 sky130_fd_pr__special_nfet_01v8 ad=0.0954 pd=1.25 as=0.0504 ps=0.64 w=0.36 l=0.15
X13 dn__a_390_47t0 gn__a_146_767t2 x__a_117_615t0 VPWR__label2xt4 sky130_fd_pr__pfet_01v8_hvt ad=0.0784 pd=0.84 as=0.1484 ps=1.65 w=0.56 l=0.15
Rw0 D__label3xn0 D__label3xt1 347.577
Rw1 D__label3xn0 D__label3xt0 132.282
Rw2 D D__label3xn0 157.632
Rw3 GATE__label4xt2 GATE__label4xt3 385.601
Rw4 GATE__label4xn0 GATE__label4xt0 348.647
Rw5 GATE__label4xn0 GATE__label4xt1 126.927
Rw6 GATE__label4xn0 GATE__label4xt2 416.001
Rw7 GATE GATE__label4xt2 3859.5
Rw8 GATE GATE__label4xn0 180.717
Rw9 Q Q__label5xt0 400.933
Rw10 Q Q__label5xt1 253.19
Rw11 VPWR__label2xn4 VPWR__label2xt10 659.308
Rw12 VPWR__label2xn4 VPWR__label2xt3 1276.3
Rw13 VPWR__label2xn4 VPWR__label2xt8 1276.3
Rw14 VPWR__label2xt1 VPWR__label2xt6 5.10464e+06
Rw15 VPWR__label2xn2 VPWR__label2xt6 659.218
Rw16 VPWR__label2xn2 VPWR__label2xt1 386.889
Rw17 VPWR__label2xn2 VPWR__label2xt0 4243.04
Rw18 VPWR__label2xn2 VPWR__label2xt5 435.2
Rw19 VPWR__label2xt4 VPWR__label2xt5 144.346
Rw20 VPWR__label2xt2 VPWR__label2xt7 144.346
Rw21 VPWR__label2xt2 VPWR__label2xt4 30.2125
Rw22 VPWR__label2xt7 VPWR__label2xt9 144.346
Rw23 VPWR__label2xt0 VPWR__label2xt5 148.943
Rw24 VPWR__label2xt3 VPWR__label2xt8 138.458
Rw25 VPWR VPWR__label2xn2 0.188761
Rw26 VPWR VPWR__label2xn4 0.0109167
Rw27 VGND__label0xt0 VGND__label0xt5 2705.5
Rw28 VGND__label0xt2 VGND__label0xt5 1224.6
Rw29 VGND__label0xt2 VGND__label0xt4 1224.6
Rw30 VGND__label0xn2 VGND__label0xt1 9077.75
Rw31 VGND__label0xn2 VGND__label0xt6 467.869
Rw32 VGND__label0xn2 VGND__label0xt3 467.869
Rw33 VGND__label0xn2 VGND__label0xt4 287144
Rw34 VGND__label0xt3 VGND__label0xt6 103.675
Rw35 VGND VGND__label0xt1 262.705
Rw36 VGND VGND__label0xn2 8.38441
Rw37 VGND VGND__label0xt4 3226.96
Rw38 dn__a_390_47n0 dn__a_390_47t1 40.0005
Rw39 dn__a_390_47n0 dn__a_390_47n1 802.795
Rw40 dn dn__a_390_47n0 40.0005
Rw41 dn__a_390_47n1 dn__a_390_47t0 49.2505
Rw42 dn__a_390_47n1 dn__a_390_47t2 49.2505
Rw43 y__a_200_615n0 y__a_200_615t1 46.6672
Rw44 y__a_200_615n0 y__a_200_615t0 46.6672
Rw45 y__a_200_615n0 y__a_200_615n1 794.961
Rw46 y__a_200_615n1 y__a_200_615t2 65.6672
Rw47 y y__a_200_615n1 65.6672
Rw48 x__a_117_615n5 x__a_117_615t1 246.786
Rw49 x__a_117_615n5 x__a_117_615t2 703.68
Rw50 x__a_117_615n4 x__a_117_615t5 321.563
Rw51 x__a_117_615n4 x__a_117_615n5 385.924
Rw52 x x__a_117_615n5 1028.56
Rw53 x x__a_117_615n4 224.151
Rw54 x__a_117_615n3 x__a_117_615n4 224.475
Rw55 x__a_117_615n3 x__a_117_615t6 154.24
Rw56 x__a_117_615n3 x__a_117_615t4 228.148
Rw57 x__a_117_615n1 x__a_117_615t3 257.796
Rw58 x__a_117_615n1 x__a_117_615t0 634.25
Rw59 x__a_117_615n1 x__a_117_615n5 160.414
Rw60 x__a_117_615n1 x__a_117_615t2 10605.8
Rw61 xb__a_244_767n1 xb__a_244_767t0 247.019
Rw62 xb__a_244_767n1 xb__a_244_767t1 660.275
Rw63 xb__a_244_767n0 xb__a_244_767n1 209.865
Rw64 xb__a_244_767n0 xb__a_244_767t2 206.19
Rw65 xb xb__a_244_767n0 305.803
Rw66 gn__a_146_767n1 gn__a_146_767t0 241.114
Rw67 gn__a_146_767n1 gn__a_146_767t1 650.932
Rw68 gn__a_146_767n0 gn__a_146_767n1 9.3005
Rw69 gn__a_146_767n0 gn__a_146_767t2 381.397
Rw70 gn gn__a_146_767n0 748.062
Cw0 D__label3xn0 GATE__label4xn0 1.0125e-17
Cw1 D__label3xn0 GATE__label4xt0 1.0125e-17
Cw2 D__label3xn0 VGND 8.6525e-17
Cw3 D__label3xn0 VPWR__label2xn2 2.1795e-17
Cw4 D__label3xn0 VPWR__label2xt0 2.1795e-17
Cw5 D__label3xn0 dn__a_390_47n0 1.573e-17
Cw6 D__label3xn0 gn__a_146_767n0 2.227e-17
Cw7 D__label3xn0 x__a_117_615n1 1.2975e-18
Cw8 D__label3xn0 x__a_117_615n3 1.2975e-18
Cw9 D__label3xt0 GATE__label4xt2 1.0125e-17
Cw10 D__label3xt0 VGND 4.32625e-17
Cw11 D__label3xt0 VPWR__label2xt7 2.1795e-17
Cw12 D__label3xt0 dn__a_390_47n1 7.865e-18
Cw13 D__label3xt0 gn__a_146_767n1 1.1135e-17
Cw14 D__label3xt0 x__a_117_615n5 1.2975e-18
Cw15 D__label3xt1 GATE__label4xt3 1.0125e-17
Cw16 D__label3xt1 VGND 4.32625e-17
Cw17 D__label3xt1 VPWR__label2xt9 2.1795e-17
Cw18 D__label3xt1 dn__a_390_47n1 7.865e-18
Cw19 D__label3xt1 gn__a_146_767t1 1.1135e-17
Cw20 D__label3xt1 x__a_117_615t3 1.2975e-18
Cw21 GATE__label4xn0 VGND 7.8945e-17
Cw22 GATE__label4xn0 VPWR__label2xn2 4.4355e-17
Cw23 GATE__label4xn0 dn__a_390_47n0 1.695e-18
Cw24 GATE__label4xn0 gn__a_146_767n0 3.1665e-17
Cw25 GATE__label4xn0 x__a_117_615n1 1.154e-17
Cw26 GATE__label4xn0 xb__a_244_767n0 4.1875e-18
Cw27 GATE__label4xn0 y__a_200_615n0 1.72e-18
Cw28 GATE__label4xt0 VGND 7.8945e-17
Cw29 GATE__label4xt0 VPWR__label2xt0 4.4355e-17
Cw30 GATE__label4xt0 dn__a_390_47n0 1.695e-18
Cw31 GATE__label4xt0 gn__a_146_767n0 3.1665e-17
Cw32 GATE__label4xt0 x__a_117_615n3 1.154e-17
Cw33 GATE__label4xt0 xb__a_244_767n1 4.1875e-18
Cw34 GATE__label4xt0 y__a_200_615n0 1.72e-18
Cw35 GATE__label4xt2 VGND 7.8945e-17
Cw36 GATE__label4xt2 VPWR__label2xt7 4.4355e-17
Cw37 GATE__label4xt2 dn__a_390_47n1 1.695e-18
Cw38 GATE__label4xt2 gn__a_146_767n1 3.1665e-17
Cw39 GATE__label4xt2 x__a_117_615n5 1.154e-17
Cw40 GATE__label4xt2 xb__a_244_767n1 4.1875e-18
Cw41 GATE__label4xt2 y__a_200_615n0 1.72e-18
Cw42 GATE__label4xt3 VGND 7.8945e-17
Cw43 GATE__label4xt3 VPWR__label2xt9 4.4355e-17
Cw44 GATE__label4xt3 dn__a_390_47n1 1.695e-18
Cw45 GATE__label4xt3 gn__a_146_767t1 3.1665e-17
Cw46 GATE__label4xt3 x__a_117_615t3 1.154e-17
Cw47 GATE__label4xt3 xb__a_244_767t1 4.1875e-18
Cw48 GATE__label4xt3 y__a_200_615n1 1.72e-18
Cw49 Q__label5xt0 VGND 8.2095e-17
Cw50 Q__label5xt0 VPWR__label2xn2 2.5475e-17
Cw51 Q__label5xt0 VPWR__label2xt0 2.5475e-17
Cw52 Q__label5xt0 x__a_117_615n1 7.465e-18
Cw53 Q__label5xt0 x__a_117_615n3 7.465e-18
Cw54 Q__label5xt0 xb__a_244_767n0 3.4925e-18
Cw55 Q__label5xt0 xb__a_244_767n1 3.4925e-18
Cw56 Q__label5xt1 VGND 8.2095e-17
Cw57 Q__label5xt1 VPWR__label2xt7 2.5475e-17
Cw58 Q__label5xt1 VPWR__label2xt9 2.5475e-17
Cw59 Q__label5xt1 x__a_117_615n5 7.465e-18
Cw60 Q__label5xt1 x__a_117_615t3 7.465e-18
Cw61 Q__label5xt1 xb__a_244_767n1 3.4925e-18
Cw62 Q__label5xt1 xb__a_244_767t1 3.4925e-18
Cw63 VGND VPWR__label2xn2 3.53703e-16
Cw64 VGND VPWR__label2xt0 3.53703e-16
Cw65 VGND VPWR__label2xt7 3.53703e-16
Cw66 VGND VPWR__label2xt9 3.53703e-16
Cw67 VGND dn__a_390_47n0 6.9775e-17
Cw68 VGND dn__a_390_47n1 6.9775e-17
Cw69 VGND gn__a_146_767n0 2.1202e-16
Cw70 VGND gn__a_146_767n1 1.0601e-16
Cw71 VGND gn__a_146_767t1 1.0601e-16
Cw72 VGND x__a_117_615n1 1.37073e-16
Cw73 VGND x__a_117_615n3 1.37073e-16
Cw74 VGND x__a_117_615n5 1.37073e-16
Cw75 VGND x__a_117_615t3 1.37073e-16
Cw76 VGND xb__a_244_767n0 6.11775e-17
Cw77 VGND xb__a_244_767n1 1.22355e-16
Cw78 VGND xb__a_244_767t1 6.11775e-17
Cw79 VGND y__a_200_615n0 6.34425e-17
Cw80 VGND y__a_200_615n1 2.11475e-17
Cw81 VPWR__label2xn2 dn__a_390_47n0 2.61625e-17
Cw82 VPWR__label2xn2 gn__a_146_767n0 1.00975e-16
Cw83 VPWR__label2xn2 x__a_117_615n1 1.01722e-16
Cw84 VPWR__label2xn2 xb__a_244_767n0 6.49725e-17
Cw85 VPWR__label2xn2 y__a_200_615n0 2.25525e-17
Cw86 VPWR__label2xt0 dn__a_390_47n0 2.61625e-17
Cw87 VPWR__label2xt0 gn__a_146_767n0 1.00975e-16
Cw88 VPWR__label2xt0 x__a_117_615n3 1.01722e-16
Cw89 VPWR__label2xt0 xb__a_244_767n1 6.49725e-17
Cw90 VPWR__label2xt0 y__a_200_615n0 2.25525e-17
Cw91 VPWR__label2xt7 dn__a_390_47n1 2.61625e-17
Cw92 VPWR__label2xt7 gn__a_146_767n1 1.00975e-16
Cw93 VPWR__label2xt7 x__a_117_615n5 1.01722e-16
Cw94 VPWR__label2xt7 xb__a_244_767n1 6.49725e-17
Cw95 VPWR__label2xt7 y__a_200_615n0 2.25525e-17
Cw96 VPWR__label2xt9 dn__a_390_47n1 2.61625e-17
Cw97 VPWR__label2xt9 gn__a_146_767t1 1.00975e-16
Cw98 VPWR__label2xt9 x__a_117_615t3 1.01722e-16
Cw99 VPWR__label2xt9 xb__a_244_767t1 6.49725e-17
Cw100 VPWR__label2xt9 y__a_200_615n1 2.25525e-17
Cw101 dn__a_390_47n0 gn__a_146_767n0 9.68e-18
Cw102 dn__a_390_47n0 x__a_117_615n1 6.46475e-17
Cw103 dn__a_390_47n0 x__a_117_615n3 6.46475e-17
Cw104 dn__a_390_47n1 gn__a_146_767n1 4.84e-18
Cw105 dn__a_390_47n1 gn__a_146_767t1 4.84e-18
Cw106 dn__a_390_47n1 x__a_117_615n5 6.46475e-17
Cw107 dn__a_390_47n1 x__a_117_615t3 6.46475e-17
Cw108 gn__a_146_767n0 x__a_117_615n1 1.11333e-16
Cw109 gn__a_146_767n0 x__a_117_615n3 1.11333e-16
Cw110 gn__a_146_767n0 xb__a_244_767n0 2.3705e-17
Cw111 gn__a_146_767n0 xb__a_244_767n1 2.3705e-17
Cw112 gn__a_146_767n0 y__a_200_615n0 7.93e-18
Cw113 gn__a_146_767n1 x__a_117_615n5 1.11333e-16
Cw114 gn__a_146_767n1 xb__a_244_767n1 2.3705e-17
Cw115 gn__a_146_767n1 y__a_200_615n0 3.965e-18
Cw116 gn__a_146_767t1 x__a_117_615t3 1.11333e-16
Cw117 gn__a_146_767t1 xb__a_244_767t1 2.3705e-17
Cw118 gn__a_146_767t1 y__a_200_615n1 3.965e-18
Cw119 x__a_117_615n1 xb__a_244_767n0 5.7345e-17
Cw120 x__a_117_615n1 y__a_200_615n0 8.24125e-17
Cw121 x__a_117_615n3 xb__a_244_767n1 5.7345e-17
Cw122 x__a_117_615n3 y__a_200_615n0 8.24125e-17
Cw123 x__a_117_615n5 xb__a_244_767n1 5.7345e-17
Cw124 x__a_117_615n5 y__a_200_615n0 8.24125e-17
Cw125 x__a_117_615t3 xb__a_244_767t1 5.7345e-17
Cw126 x__a_117_615t3 y__a_200_615n1 8.24125e-17
Cw127 xb__a_244_767n0 y__a_200_615n0 3.142e-17
Cw128 xb__a_244_767n1 y__a_200_615n0 6.284e-17
Cw129 xb__a_244_767t1 y__a_200_615n1 3.142e-17
.ends ug_latp_1

* sky130_fd_sc_hd__dlxtp_1, extracted by Magic
.subckt sky130_fd_sc_hd__dlxtp_1 D GATE VGND VNB VPB VPWR Q
X0 VPWR D a_299_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X1 a_560_47 a_193_47 a_465_47 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0621 pd=0.705 as=0.066 ps=0.745 w=0.36 l=0.15
X2 VGND a_713_21 a_659_47 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0936 pd=1.24 as=0.0486 ps=0.63 w=0.36 l=0.15
X3 Q a_713_21 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.18525 pd=1.87 as=0.09262 ps=0.935 w=0.65 l=0.15
X4 a_465_47 a_299_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.066 pd=0.745 as=0.0567 ps=0.69 w=0.42 l=0.15
X5 VPWR GATE a_27_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0864 pd=0.91 as=0.1664 ps=1.8 w=0.64 l=0.15
X6 a_659_47 a_27_47 a_560_47 VNB sky130_fd_pr__special_nfet_01v8 ad=0.0486 pd=0.63 as=0.0621 ps=0.705 w=0.36 l=0.15
X7 VGND a_560_47 a_713_21 VNB sky130_fd_pr__nfet_01v8 ad=0.09262 pd=0.935 as=0.169 ps=1.82 w=0.65 l=0.15
X8 VPWR a_713_21 a_644_413 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1134 pd=1.38 as=0.07245 ps=0.765 w=0.42 l=0.15
X9 a_193_47 a_27_47 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1092 pd=1.36 as=0.0567 ps=0.69 w=0.42 l=0.15
X10 VPWR a_560_47 a_713_21 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1425 pd=1.285 as=0.26 ps=2.52 w=1 l=0.15
X11 a_193_47 a_27_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1664 pd=1.8 as=0.0864 ps=0.91 w=0.64 l=0.15
X12 Q a_713_21 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.285 pd=2.57 as=0.1425 ps=1.285 w=1 l=0.15
X13 VGND D a_299_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
X14 a_644_413 a_193_47 a_560_47 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.07245 pd=0.765 as=0.0567 ps=0.69 w=0.42 l=0.15
X15 a_465_369 a_299_47 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.09575 pd=0.965 as=0.0864 ps=0.91 w=0.64 l=0.15
X16 a_560_47 a_27_47 a_465_369 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.0567 pd=0.69 as=0.09575 ps=0.965 w=0.42 l=0.15
X17 VGND GATE a_27_47 VNB sky130_fd_pr__nfet_01v8 ad=0.0567 pd=0.69 as=0.1092 ps=1.36 w=0.42 l=0.15
Cw0 D VGND 1.886e-17
Cw1 D VNB 9.901e-17
Cw2 D VPB 6.236e-17
Cw3 D VPWR 1.651e-17
Cw4 D a_193_47 3.165e-17
Cw5 D a_27_47 4.452e-17
Cw6 D a_299_47 2.2021e-16
Cw7 GATE VGND 1.89e-17
Cw8 GATE VNB 1.6172e-16
Cw9 GATE VPB 6.983e-17
Cw10 GATE VPWR 1.908e-17
Cw11 GATE a_193_47 1.74e-18
Cw12 GATE a_27_47 1.9104e-16
Cw13 Q VGND 5.376e-17
Cw14 Q VNB 8.476e-17
Cw15 Q VPB 1.178e-17
Cw16 Q VPWR 1.012e-16
Cw17 Q a_560_47 1.9e-18
Cw18 Q a_713_21 6.181e-17
Cw19 VGND VNB 6.5219e-16
Cw20 VGND VPB 1.436e-17
Cw21 VGND VPWR 6.285e-17
Cw22 VGND a_193_47 6.868e-17
Cw23 VGND a_27_47 1.7244e-16
Cw24 VGND a_299_47 9.042e-17
Cw25 VGND a_465_47 8.35e-18
Cw26 VGND a_560_47 1.2833e-16
Cw27 VGND a_659_47 4.12e-18
Cw28 VGND a_713_21 1.2697e-16
Cw29 VNB VPB 1.13634e-15
Cw30 VNB VPWR 5.0459e-16
Cw31 VNB a_193_47 9.798e-17
Cw32 VNB a_27_47 2.6018e-16
Cw33 VNB a_299_47 8.925e-17
Cw34 VNB a_560_47 1.2319e-16
Cw35 VNB a_713_21 1.8574e-16
Cw36 VPB VPWR 1.4904e-16
Cw37 VPB a_193_47 8.665e-17
Cw38 VPB a_27_47 1.8259e-16
Cw39 VPB a_299_47 6.215e-17
Cw40 VPB a_560_47 6.955e-17
Cw41 VPB a_713_21 1.5603e-16
Cw42 VPWR a_193_47 2.1736e-16
Cw43 VPWR a_27_47 1.5408e-16
Cw44 VPWR a_299_47 1.2882e-16
Cw45 VPWR a_465_369 1.358e-17
Cw46 VPWR a_560_47 1.5617e-16
Cw47 VPWR a_644_413 3.09e-18
Cw48 VPWR a_713_21 2.0719e-16
Cw49 a_193_47 a_27_47 5.1763e-16
Cw50 a_193_47 a_299_47 1.9124e-16
Cw51 a_193_47 a_465_369 4.97e-18
Cw52 a_193_47 a_560_47 1.6306e-16
Cw53 a_193_47 a_713_21 3.769e-17
Cw54 a_27_47 a_299_47 1.1501e-16
Cw55 a_27_47 a_465_369 2.32e-18
Cw56 a_27_47 a_465_47 2.77e-18
Cw57 a_27_47 a_560_47 2.793e-17
Cw58 a_27_47 a_713_21 6.097e-17
Cw59 a_299_47 a_465_47 1.42e-18
Cw60 a_299_47 a_560_47 6.48e-18
Cw61 a_465_369 a_560_47 2.73e-18
Cw62 a_465_47 a_560_47 2.06e-18
Cw63 a_560_47 a_644_413 8.13e-18
Cw64 a_560_47 a_659_47 4.44e-18
Cw65 a_560_47 a_713_21 2.9594e-16
.ends sky130_fd_sc_hd__dlxtp_1
