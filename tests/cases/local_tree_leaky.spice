* tree16 of ideal gates for tests/python/test_local_tree.py: every gate
* 20 kohm on and 1e16 ohm off, the inner nodes named n*_m, as a netlist
* other than the schematic may name them, one 10 fF capacitor, on n1_3_m,
* and 1 nA into n1_3_m, which pulls it away from any held level.

.subckt ideal_pair A0 A1 Y S S_B PW NW
* gate 0 on when S is low, gate 1 when S is high; behavioural conductances,
* because ngspice's sw switch is open in an ac analysis whatever its state
b0 A0 Y i = v(A0, Y) * (v(S_B, S) > 0 ? 5e-5 : 1e-16)
b1 A1 Y i = v(A1, Y) * (v(S, S_B) > 0 ? 5e-5 : 1e-16)
.ends ideal_pair

.subckt tree16 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 Y S0 S0_B S1 S1_B S2 S2_B S3 S3_B VDD VSS
Xl0_0 T0 T1 n0_0_m S0 S0_B T8 T8 ideal_pair
Xl0_1 T2 T3 n0_1_m S0 S0_B T8 T8 ideal_pair
Xl0_2 T4 T5 n0_2_m S0 S0_B T8 T8 ideal_pair
Xl0_3 T6 T7 n0_3_m S0 S0_B T8 T8 ideal_pair
Xl0_4 T8 T9 n0_4_m S0 S0_B T8 T8 ideal_pair
Xl0_5 T10 T11 n0_5_m S0 S0_B T8 T8 ideal_pair
Xl0_6 T12 T13 n0_6_m S0 S0_B T8 T8 ideal_pair
Xl0_7 T14 T15 n0_7_m S0 S0_B T8 T8 ideal_pair
Xl1_0 n0_0_m n0_1_m n1_0_m S1 S1_B T8 T8 ideal_pair
Xl1_1 n0_2_m n0_3_m n1_1_m S1 S1_B T8 T8 ideal_pair
Xl1_2 n0_4_m n0_5_m n1_2_m S1 S1_B T8 T8 ideal_pair
Xl1_3 n0_6_m n0_7_m n1_3_m S1 S1_B T8 T8 ideal_pair
Xl2_0 n1_0_m n1_1_m n2_0_m S2 S2_B T8 T8 ideal_pair
Xl2_1 n1_2_m n1_3_m n2_1_m S2 S2_B T8 T8 ideal_pair
* three pairs in parallel
Xl3_0_0 n2_0_m n2_1_m Y S3 S3_B T8 T8 ideal_pair
Xl3_0_1 n2_0_m n2_1_m Y S3 S3_B T8 T8 ideal_pair
Xl3_0_2 n2_0_m n2_1_m Y S3 S3_B T8 T8 ideal_pair
Cprobe n1_3_m VSS 10f
ileak VSS n1_3_m 1n
.ends tree16
