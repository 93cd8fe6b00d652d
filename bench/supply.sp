Supply current of the ladder256 string from VREFH

.include ladder256_dut.inc
vrefh vrefh 0 {vdd}

* One unit alone at the unit's share of 1.8 V, for a check of the string
* current against 256 units and the extracted wiring (bench/wiring.sp)
xunit unit 0 0 sky130_fd_pr__res_high_po_2p85 l=3.19
vunit unit 0 {1.8 / 256}

.control
set num_threads=1
op
let istring = -i(vrefh) * 1e6
let unit = 1.8 / 256 / (-i(vunit))
echo "istring_ua = $&istring"
echo "unit_ohm = $&unit"
.endc
.end
