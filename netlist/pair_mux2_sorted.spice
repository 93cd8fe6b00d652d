.include ../leaf/leaf.spice

.subckt pair_mux2_sorted A0 A1 Y S S_B VDD VSS
Xpair A0 A1 Y S S_B VDD VSS mux2_sorted
.ends pair_mux2_sorted
