* seg16: 16 units in series, T0 at the bottom, T16 at the top

.include ../leaf/leaf.spice

.subckt seg16 T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 SUB
Xunit_0 T0 T1 SUB res_unit
Xunit_1 T1 T2 SUB res_unit
Xunit_2 T2 T3 SUB res_unit
Xunit_3 T3 T4 SUB res_unit
Xunit_4 T4 T5 SUB res_unit
Xunit_5 T5 T6 SUB res_unit
Xunit_6 T6 T7 SUB res_unit
Xunit_7 T7 T8 SUB res_unit
Xunit_8 T8 T9 SUB res_unit
Xunit_9 T9 T10 SUB res_unit
Xunit_10 T10 T11 SUB res_unit
Xunit_11 T11 T12 SUB res_unit
Xunit_12 T12 T13 SUB res_unit
Xunit_13 T13 T14 SUB res_unit
Xunit_14 T14 T15 SUB res_unit
Xunit_15 T15 T16 SUB res_unit
.ends seg16
