magic
tech sky130A
magscale 1 2
timestamp 0
<< properties >>
string hole 0 0 600
string kind sorted
<< end >>
