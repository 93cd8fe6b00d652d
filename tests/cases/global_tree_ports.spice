* global16 with S4 and S4_B swapped in its ports

.subckt global16 Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 OUT S4_B S4 S5 S5_B S6 S6_B S7 S7_B VDD VSS
R0 Y0 OUT 1k
.ends global16
