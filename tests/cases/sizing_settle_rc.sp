Settling of the mid-scale tap and tree into 1 pF, a half-scale step to 0.5 LSB
* 70 kohm stands for 64 units of the string and the tree; the test turns it back into a unit value.
vstep in 0 pulse(0 0.9 0 1p 1p 10u 20u)
rsource in out 70k
cload out 0 1p

.control
set num_threads=1
tran 0.1n 2u
meas tran settle when v(out)=0.896484375 rise=1
.endc
.end
