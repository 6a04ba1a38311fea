* rc low-pass step response in plain batch mode
v1 in 0 pulse(0 1 1n 10p 10p 10n 20n)
r1 in out 1k
c1 out 0 1p
.option method=trap
.tran 20p 12n 0 50p
.meas tran rise_time trig v(out) val=0.1 rise=1 targ v(out) val=0.9 rise=1
.end
