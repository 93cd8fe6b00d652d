* ladder16: one row of 16 units from VREFL to VREFH, a dummy at each end and a dummy row above and below

.include seg16.spice

.subckt ladder16 VREFH VREFL VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
Xrow VREFL T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VREFH VSS seg16

* DUMMIES
Xdummy_left_0 VSS res_dummy
Xdummy_right_0 VSS res_dummy
Xdummy_bottom_0 VSS res_dummy
Xdummy_bottom_1 VSS res_dummy
Xdummy_bottom_2 VSS res_dummy
Xdummy_bottom_3 VSS res_dummy
Xdummy_bottom_4 VSS res_dummy
Xdummy_bottom_5 VSS res_dummy
Xdummy_bottom_6 VSS res_dummy
Xdummy_bottom_7 VSS res_dummy
Xdummy_bottom_8 VSS res_dummy
Xdummy_bottom_9 VSS res_dummy
Xdummy_bottom_10 VSS res_dummy
Xdummy_bottom_11 VSS res_dummy
Xdummy_bottom_12 VSS res_dummy
Xdummy_bottom_13 VSS res_dummy
Xdummy_bottom_14 VSS res_dummy
Xdummy_bottom_15 VSS res_dummy
Xdummy_bottom_16 VSS res_dummy
Xdummy_bottom_17 VSS res_dummy
Xdummy_top_0 VSS res_dummy
Xdummy_top_1 VSS res_dummy
Xdummy_top_2 VSS res_dummy
Xdummy_top_3 VSS res_dummy
Xdummy_top_4 VSS res_dummy
Xdummy_top_5 VSS res_dummy
Xdummy_top_6 VSS res_dummy
Xdummy_top_7 VSS res_dummy
Xdummy_top_8 VSS res_dummy
Xdummy_top_9 VSS res_dummy
Xdummy_top_10 VSS res_dummy
Xdummy_top_11 VSS res_dummy
Xdummy_top_12 VSS res_dummy
Xdummy_top_13 VSS res_dummy
Xdummy_top_14 VSS res_dummy
Xdummy_top_15 VSS res_dummy
Xdummy_top_16 VSS res_dummy
Xdummy_top_17 VSS res_dummy
.ends ladder16
