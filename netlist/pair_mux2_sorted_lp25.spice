.include ../leaf/leaf.spice

.subckt pair_mux2_sorted_lp25 A0 A1 Y S S_B VDD VSS
Xpair A0 A1 Y S S_B VDD VSS mux2_sorted_lp25
.ends pair_mux2_sorted_lp25
