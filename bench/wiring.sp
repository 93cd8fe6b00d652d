Series wiring of the extracted ladder256, with every unit an ideal 500 ohm
* Run from bench/ after signoff run signoff/rstring8.toml, which writes the
* extracted netlist. The kit's unit is replaced by an ideal resistor, so the
* string resistance less 256 units is the wiring in series with them.
.subckt sky130_fd_pr__res_high_po_2p85 a b body l=3.19
runit a b 500
.ends
.include ../build/signoff/rstring8/netlists/ladder256.spice

.include ladder256_dut.inc
vrefh vrefh 0 1.8

.control
set num_threads=1
op
let string = 1.8 / (-i(vrefh))
let wiring = string - 256 * 500
print string wiring
.endc
.end
