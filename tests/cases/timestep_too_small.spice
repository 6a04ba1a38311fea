* comparator feeding back onto itself with no delay
b1 drive 0 v = v(out) > 0.5 ? 0 : 1
r1 drive out 1
c1 out 0 1e-18
.option method=trap
.control
set num_threads=1
tran 1p 5n uic
.endc
.end
