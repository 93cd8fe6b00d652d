magic
tech sky130A
magscale 1 2
timestamp 1798086036
<< checkpaint >>
rect -1260 -1260 1460 1388
<< psubdiff >>
rect 0 51 200 68
rect 0 17 20 51
rect 180 17 200 51
rect 0 0 200 17
<< psubdiffcont >>
rect 20 17 180 51
<< locali >>
rect 0 51 200 68
rect 0 17 20 51
rect 180 17 200 51
rect 0 0 200 17
<< viali >>
rect 20 17 180 51
<< metal1 >>
rect 0 51 200 128
rect 0 17 20 51
rect 180 17 200 51
rect 0 0 200 17
<< labels >>
rlabel metal1 0 0 200 128 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 200 128
string generated painted by leaf/paint.tcl from sizing/unit.tcl; do not edit
<< end >>
