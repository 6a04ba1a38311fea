* a follower with a built-in offset onto its own input has no operating point
b1 drive 0 v = v(out) + 1 + 0.1*tanh(v(out))
r1 drive out 1k
c1 out 0 1p
.option method=trap
.control
set num_threads=1
tran 10p 2n
.endc
.end
