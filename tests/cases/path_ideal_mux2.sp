.subckt {name} a0 a1 y s s_b vdd vss
* ideal switches, on above half of vdd
* ron stays at 1 ohm, because 1e-6 ohm against roff leaves solver errors of 1e-4 LSB
bvt vt vss v = v(vdd) / 2
s0 a0 y s_b vt idealswitch
s1 a1 y s vt idealswitch
.model idealswitch sw vt=0 vh=0 ron=1 roff=1e16
.ends {name}
