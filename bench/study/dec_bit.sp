Decoder bit driving level 0's selects of 16 extracted local trees

* CORNER, DEVICE AND LOAD
* python3 -m ladder_study.dec_bit_bench writes these into the run folder:
* the corner's models, temperature and .param vdd, the dec_bit netlist, and
* the 16 trees with their taps, static selects and the select wiring between
* them. The load names the selects of the tree nearest to the decoder near_s
* and near_sb, and those of the farthest far_s and far_sb.
.include corner.inc
.include dut.inc
.include load.inc

* SOURCES
* The decoder has its own supply, so that the trees' well currents stay out
* of its current. D rises at 2 ns and falls at 28 ns, with 1 ns edges.
vdec vdd 0 {vdd}
vleaf vdd_leaf 0 {vdd}
vd d 0 pulse(0 {vdd} 2n 1n 1n 25n 100n)
xbit d q q_b vdd 0 dec_bit

.options klu
.control
set num_threads=1
tran 0.025n 54n 0 0.05n
let idd = -i(vdec)
set wr_vecnames
set wr_singlescale
wrdata dec_bit.txt v(d) v(q) v(q_b) v(near_s) v(near_sb) v(far_s) v(far_sb) idd
.endc
.end
