magic
tech sky130A
magscale 1 2
timestamp 1798086036
<< checkpaint >>
rect -1545 1983 1545 1995
rect -1545 946 1593 1983
rect -1593 -946 1593 946
rect -1593 -1983 1545 -946
rect -1545 -1995 1545 -1983
<< xpolycontact >>
rect -285 303 285 735
rect -285 -735 285 -303
<< ppolyres >>
rect -285 -303 285 303
<< viali >>
rect -269 320 269 717
rect -269 -717 269 -320
<< metal1 >>
rect -281 717 333 723
rect -281 320 -269 717
rect 269 320 333 717
rect -281 314 333 320
rect -333 -320 281 -314
rect -333 -717 -269 -320
rect 269 -717 281 -320
rect -333 -723 281 -717
<< labels >>
rlabel metal1 -333 -723 -281 -314 0 A
port 1 nsew
rlabel metal1 281 314 333 723 0 B
port 2 nsew
<< properties >>
string FIXED_BBOX -333 -787 333 787
string generated painted by leaf/paint.tcl from sizing/unit.tcl; do not edit
<< end >>
