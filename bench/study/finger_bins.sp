Off current of one wide pfet against its drawn 2 um fingers, ff, 125 C, 1.62 V

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
.option gmin=1e-15
vdd vdd 0 1.62

* LEVEL 7 SIBLING: 8 um at L 0.18 with 0.9 V across, gate and source at VDD
vlow low 0 0.72
vwide wide low 0
xwide wide vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1
vnf nf low 0
xnf nf vdd vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=4
vfingers fingers low 0
xfinger0 fingers vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1
xfinger1 fingers vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1
xfinger2 fingers vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1
xfinger3 fingers vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1

.control
set num_threads=1
op
let wide_amps = i(vwide)
let nf_amps = i(vnf)
let fingers_amps = i(vfingers)
print wide_amps nf_amps fingers_amps
.endc
.end
