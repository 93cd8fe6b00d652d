RC step of tau = 100 ns, a full-scale step of 256 LSB
vin in 0 pwl(0 0 100n 0 100.001n 1.8)
rsource in out 1k
cload out 0 100p

.control
set num_threads=1
tran 1n 1.6u 0 1n
set wr_vecnames
wrdata rc.txt v(out)
.endc
.end
