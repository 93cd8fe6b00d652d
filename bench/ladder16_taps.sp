Tap voltages of the extracted ladder16 at tt, VREFH = 1.8 V
* Run after signoff run signoff/rstring8.toml, which writes the extracted netlist.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/signoff/rstring8/netlists/ladder16.spice

xdut vrefh 0 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder16
vrefh vrefh 0 1.8

.control
set num_threads=1
op
set numdgt=7
print v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
print v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
print -i(vrefh)
.endc
.end
