* pair_mux2_sorted_half, cut down from Magic's extraction
.subckt pair_mux2_sorted_half A1 A0 Y S S_B VDD VSS
X0 A1__label2xt0 S__label5xt2 Y__label3xt0 A0__label1xt0 sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 Y__label3xt4 S__label5xt0 A0__label1xt2 A1__label2xt2 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.18
X2 Y__label3xt3 S_B__label6xt2 A0__label1xt4 A0__label1xt3 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X3 Y__label3xt5 S_B__label6xt0 A1__label2xt6 A1__label2xt5 sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58
+ as=0.29 ps=2.29 w=2 l=0.18
X4 A0__label1xt1 S__label5xt1 Y__label3xt2 A1__label2xt1 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.18
X5 A1__label2xt4 S_B__label6xt1 Y__label3xt1 A1__label2xt3 sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.18
Rw0 Y Y__label3xt0 100.5
Rw1 Y Y__label3xt4 220.0
Rw2 A0 A0__label1xt2 150.0
Cw0 A0__label1xt2 VDD__label0xn5 9.5e-16
Cw1 A0__label1xt2 Y__label3xt4 1.6e-15
Cw2 A1__label2xt1 Y 2.0e-15
Cw3 A1 VSS 1.5e-15
Cw4 Y VSS 4.9e-16
Cw5 VDD__label0xn5 VSS 1.27e-15
.ends pair_mux2_sorted_half
.end
