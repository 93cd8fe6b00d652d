Gradient string of four units with one value that ngspice cannot read
vlow t0 0 0
r0 t0 t1 1000
r1 t1 t2 thousand
r2 t2 t3 1000
r3 t3 t4 1000
vref t4 0 1

.control
set num_threads=1
set numdgt=12
op
print v(t0) v(t1) v(t2) v(t3)
.endc
.end
