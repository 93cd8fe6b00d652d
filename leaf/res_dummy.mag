magic
tech sky130A
magscale 1 2
timestamp 1798086036
<< checkpaint >>
rect -1310 1995 1310 2047
rect -1545 -1995 1545 1995
rect -1310 -2047 1310 -1995
<< xpolycontact >>
rect -285 303 285 735
rect -285 -735 285 -303
<< ppolyres >>
rect -285 -303 285 303
<< viali >>
rect -269 320 269 717
rect -269 -717 269 -320
<< metal1 >>
rect -50 723 50 787
rect -281 717 281 723
rect -281 320 -269 717
rect 269 320 281 717
rect -281 314 281 320
rect -50 -314 50 314
rect -281 -320 281 -314
rect -281 -717 -269 -320
rect 269 -717 281 -320
rect -281 -723 281 -717
rect -50 -787 50 -723
<< labels >>
rlabel metal1 -50 -787 50 787 0 VSS
port 1 nsew
<< properties >>
string FIXED_BBOX -333 -787 333 787
string generated painted by leaf/paint.tcl from sizing/unit.tcl; do not edit
<< end >>
