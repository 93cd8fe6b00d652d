* maze-ladder leaf cells

.subckt res_unit A B SUB
XR A B SUB sky130_fd_pr__res_high_po_2p85 l=3.19
.ends res_unit

* both heads tied to VSS
.subckt res_dummy VSS
XR VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=3.19
.ends res_dummy

.subckt ring_seg VSS
.ends ring_seg

.subckt ring_corner VSS
.ends ring_corner

* LOCAL TREE PAIRS
* Gate 0 (A0 to Y) is on when S is low, gate 1 (A1 to Y) when S is high.
* The two gates of each kind share the Y stripe, so each device's Y side
* carries half of it. The nfets sit in the local tree's p-well on PW, the
* pfets in its n-well on NW.
.subckt mux2_row A0 A1 Y S S_B PW NW
XN0 A0 S_B Y PW sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.145 ps=1.29
XN1 A1 S Y PW sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.145 ps=1.29
XP0 A0 S Y NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
XP1 A1 S_B Y NW sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
.ends mux2_row

* The nfets keep L 0.15 on the pfets' stripe pitch, so their stripes are
* wider by the difference in length.
.subckt mux2_row_lp18 A0 A1 Y S S_B PW NW
XN0 A0 S_B Y PW sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.305 pd=2.61 as=0.16 ps=1.32
XN1 A1 S Y PW sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.305 pd=2.61 as=0.16 ps=1.32
XP0 A0 S Y NW sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 pd=4.58 as=0.29 ps=2.29
XP1 A1 S_B Y NW sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.58 pd=4.58 as=0.29 ps=2.29
.ends mux2_row_lp18

* GLOBAL TREE PAIRS
* Gate 0 (A0 to Y) is on when S is low, gate 1 (A1 to Y) when S is high.
* Every finger is 2 um and is written as a device of its own. The nfets sit
* in the pair's own p-well hole on A0, the pfets in its own n-well on A1.
* VDD holds the deep n-well around the hole and VSS the substrate tap
* beside it; no device reaches either.
.subckt mux2_sorted A0 A1 Y S S_B VDD VSS
XN0_0 A0 S_B Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.58 ps=4.58
XN0_1 A0 S_B Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29
XN1_0 A1 S Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29
XN1_1 A1 S Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.58 ps=4.58
XP0_0 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.58 ps=4.58
XP0_1 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP0_2 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP0_3 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_0 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_1 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_2 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_3 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.58 ps=4.58
.ends mux2_sorted

.subckt mux2_sorted_lp25 A0 A1 Y S S_B VDD VSS
XN0_0 A0 S_B Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.58 ps=4.58
XN0_1 A0 S_B Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29
XN1_0 A1 S Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29
XN1_1 A1 S Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.58 ps=4.58
XP0_0 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.58 ps=4.58
XP0_1 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP0_2 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP0_3 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_0 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_1 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_2 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_3 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.29 pd=2.29 as=0.58 ps=4.58
.ends mux2_sorted_lp25

* half the width, one finger a gate in the nfets and two in the pfets
.subckt mux2_sorted_half A0 A1 Y S S_B VDD VSS
XN0_0 A0 S_B Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
XN1_0 A1 S Y A0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
XP0_0 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.58 ps=4.58
XP0_1 A0 S Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_0 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.29 ps=2.29
XP1_1 A1 S_B Y A1 sky130_fd_pr__pfet_01v8 w=2 l=0.18 ad=0.29 pd=2.29 as=0.58 ps=4.58
.ends mux2_sorted_half

* DECODER BIT
* Q follows D. Both outputs are three stages from D: Q through an
* always-on pass gate and an inverter, Q_B through two inverters. The input
* and matching inverters share their rail stripe, and the fingers of an
* output stage share their stripes, so a shared stripe is split between the
* devices on it as Magic extracts it.
.subckt dec_bit D Q Q_B VDD VSS
XNIN db D VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.145 ps=1.29
XPIN db D VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
XNMID b db VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.145 ps=1.29
XPMID b db VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
XNPASS a VDD db VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
XPPASS a VSS db VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
* Q stage, 2/6 um in fingers of 1 and 2 um
XNQ0 Q a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 pd=1.29 as=0.29 ps=2.58
XNQ1 Q a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 pd=1.29 as=0.29 ps=2.58
XPQ0 Q a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
XPQ1 Q a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29
XPQ2 Q a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.58 ps=4.58
* Q_B stage, the same
XNQB0 Q_B b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 pd=1.29 as=0.29 ps=2.58
XNQB1 Q_B b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.145 pd=1.29 as=0.29 ps=2.58
XPQB0 Q_B b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.29 ps=2.29
XPQB1 Q_B b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.29 pd=2.29 as=0.58 ps=4.58
XPQB2 Q_B b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.29 ps=2.29
.ends dec_bit
