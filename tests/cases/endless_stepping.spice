* switch that opens and closes on its own node, started without an operating point
i1 0 node 1m
c1 node 0 1f
s1 node 0 node 0 relax
.model relax sw(vt=0.5 vh=0.2 ron=1m roff=1e12)
.option method=trap
.control
set num_threads=1
tran 1p 5n uic
.endc
.end
