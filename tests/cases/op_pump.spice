* operating point of a pinned node written with wrdata
v1 in 0 1
vout out 0 0.5
r1 in out 1k
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
wrdata op_pump.txt i(vout) v(in)
.endc
.end
