* global16 as an extraction names it: n0_0 in two pieces joined by a
* resistor, with 1 fF to VSS, 2 fF to n0_1, 0.5 fF to VDD and 4 fF between
* its own pieces, which is no wiring to another net

.subckt global16 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 OUT S4 S4_B S5 S5_B S6 S6_B S7 S7_B VDD VSS
Rw0 n0_0__label1xt12 n0_0__label1xn3 12.5
Rw1 n0_1__label2xt14 n0_1 3.1
Cw0 n0_0__label1xt12 VSS 1f
Cw1 n0_0__label1xn3 n0_1__label2xt14 2e-15
Cw2 VDD__label0xn5 n0_0__label1xn3 0.5f
Cw3 n0_0__label1xt12 n0_0__label1xn3 4f
Cw4 n0_1 OUT 7f
.ends global16
