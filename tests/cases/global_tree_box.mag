magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string FIXED_BBOX 0 -100 1200 600
string hole 0 0 1000 400
string kind sorted
string nwell 100 -50 900 350
<< end >>
