* RC step written as a binary raw file
vin in 0 pwl(0 0 1m 0 1.000001m 1)
r1 in out 1k
c1 out 0 1u
.control
set num_threads=1
tran 20u 6m
write rc_step.raw
.endc
.end
