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
