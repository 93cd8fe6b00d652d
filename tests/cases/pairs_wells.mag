magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string hole 0 0 600 400
string kind sorted
string nwell 100 -50 900 350
<< end >>
