* a netlist that holds a 16:1 global tree under another name than global16

.subckt global_tree Y0 Y1 Y2 Y3 Y4 Y5 Y6 Y7 Y8 Y9 Y10 Y11 Y12 Y13 Y14 Y15 OUT S4 S4_B S5 S5_B S6 S6_B S7 S7_B VDD VSS
R0 Y0 OUT 1k
.ends global_tree
