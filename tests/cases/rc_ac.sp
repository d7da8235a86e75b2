RC low-pass for wrdata
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1u
.control
set wr_singlescale
set wr_vecnames
ac dec 2 10 1k
wrdata rc_ac.txt v(out) v(in)
.endc
.end
