* rc low-pass frequency response
v1 in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1e4 1e7
wrdata rc_ac.txt v(out) vdb(out) i(v1)
.endc
.end
