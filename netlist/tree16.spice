* tree16: a local 16:1 tree of row pairs, its wells on the centre tap T8
* VDD holds the deep n-well around the p-well and VSS the substrate; no device reaches either

.include ../leaf/leaf.spice

.subckt tree16 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Y S0 S0_B S1 S1_B S2 S2_B S3 S3_B VDD VSS
Xl0_0 T0 T1 n0_0 S0 S0_B T8 T8 mux2_row
Xl0_1 T2 T3 n0_1 S0 S0_B T8 T8 mux2_row
Xl0_2 T4 T5 n0_2 S0 S0_B T8 T8 mux2_row
Xl0_3 T6 T7 n0_3 S0 S0_B T8 T8 mux2_row
Xl0_4 T8 T9 n0_4 S0 S0_B T8 T8 mux2_row
Xl0_5 T10 T11 n0_5 S0 S0_B T8 T8 mux2_row
Xl0_6 T12 T13 n0_6 S0 S0_B T8 T8 mux2_row
Xl0_7 T14 T15 n0_7 S0 S0_B T8 T8 mux2_row
Xl1_0 n0_0 n0_1 n1_0 S1 S1_B T8 T8 mux2_row
Xl1_1 n0_2 n0_3 n1_1 S1 S1_B T8 T8 mux2_row
Xl1_2 n0_4 n0_5 n1_2 S1 S1_B T8 T8 mux2_row
Xl1_3 n0_6 n0_7 n1_3 S1 S1_B T8 T8 mux2_row
Xl2_0 n1_0 n1_1 n2_0 S2 S2_B T8 T8 mux2_row
Xl2_1 n1_2 n1_3 n2_1 S2 S2_B T8 T8 mux2_row
* three pairs in parallel
Xl3_0_0 n2_0 n2_1 Y S3 S3_B T8 T8 mux2_row_lp18
Xl3_0_1 n2_0 n2_1 Y S3 S3_B T8 T8 mux2_row_lp18
Xl3_0_2 n2_0 n2_1 Y S3 S3_B T8 T8 mux2_row_lp18
.ends tree16
