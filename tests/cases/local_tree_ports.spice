* tree16 with S0 and S0_B swapped in its ports

.subckt tree16 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Y S0_B S0 S1 S1_B S2 S2_B S3 S3_B VDD VSS
R0 T0 Y 1k
.ends tree16
