magic
tech sky130A
timestamp 1798086036
<< checkpaint >>
rect -630 -630 694 694
<< psubdiff >>
rect 0 34 34 64
rect 0 0 64 34
<< locali >>
rect 0 34 34 64
rect 0 0 64 34
<< metal1 >>
rect 0 0 64 64
<< labels >>
rlabel metal1 0 0 64 64 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX 0 0 64 64
string generated painted by leaf/paint.tcl from sizing/unit.tcl; do not edit
<< end >>
