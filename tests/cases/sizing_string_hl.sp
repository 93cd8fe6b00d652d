String current of 256 units, kit section hl (high resistors, typical transistors), 125 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice hl
.temp 125
.include ../../netlist/seg16.spice

.subckt run16 bottom top sub
xrow bottom n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 top sub seg16
.ends run16

vref t16 0 1.8
xrun0 0 t1 0 run16
xrun1 t1 t2 0 run16
xrun2 t2 t3 0 run16
xrun3 t3 t4 0 run16
xrun4 t4 t5 0 run16
xrun5 t5 t6 0 run16
xrun6 t6 t7 0 run16
xrun7 t7 t8 0 run16
xrun8 t8 t9 0 run16
xrun9 t9 t10 0 run16
xrun10 t10 t11 0 run16
xrun11 t11 t12 0 run16
xrun12 t12 t13 0 run16
xrun13 t13 t14 0 run16
xrun14 t14 t15 0 run16
xrun15 t15 t16 0 run16

.control
set num_threads=1
op
set numdgt=10
print -i(vref) v(t8)
.endc
.end
