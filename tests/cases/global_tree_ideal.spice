* global16 of ideal gates for tests/python/test_global_tree.py: every gate
* 1 kohm on and 1e16 ohm off, and no capacitance.

.subckt ideal_sorted A0 A1 Y S S_B VDD VSS
* gate 0 on when S is low, gate 1 when S is high
bvt vt VSS v = v(VDD) / 2
s0 A0 Y S_B vt gate
s1 A1 Y S vt gate
.model gate sw vt=0 vh=0 ron=1k roff=1e16
.ends ideal_sorted

.subckt global16 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 OUT S4 S4_B S5 S5_B S6 S6_B S7 S7_B VDD VSS
Xl0_0 Y0 Y1 n0_0 S4 S4_B VDD VSS ideal_sorted
Xl0_1 Y2 Y3 n0_1 S4 S4_B VDD VSS ideal_sorted
Xl0_2 Y4 Y5 n0_2 S4 S4_B VDD VSS ideal_sorted
Xl0_3 Y6 Y7 n0_3 S4 S4_B VDD VSS ideal_sorted
Xl0_4 Y8 Y9 n0_4 S4 S4_B VDD VSS ideal_sorted
Xl0_5 Y10 Y11 n0_5 S4 S4_B VDD VSS ideal_sorted
Xl0_6 Y12 Y13 n0_6 S4 S4_B VDD VSS ideal_sorted
Xl0_7 Y14 Y15 n0_7 S4 S4_B VDD VSS ideal_sorted
Xl1_0 n0_0 n0_1 n1_0 S5 S5_B VDD VSS ideal_sorted
Xl1_1 n0_2 n0_3 n1_1 S5 S5_B VDD VSS ideal_sorted
Xl1_2 n0_4 n0_5 n1_2 S5 S5_B VDD VSS ideal_sorted
Xl1_3 n0_6 n0_7 n1_3 S5 S5_B VDD VSS ideal_sorted
Xl2_0 n1_0 n1_1 n2_0 S6 S6_B VDD VSS ideal_sorted
Xl2_1 n1_2 n1_3 n2_1 S6 S6_B VDD VSS ideal_sorted
Xl3_0 n2_0 n2_1 OUT S7 S7_B VDD VSS ideal_sorted
.ends global16
