.subckt coil p n ct sp sn sct
lp1 p pa 1n
rp1 pa ct 1.005
rq1 p ct 402.1
rx p n 10k
.ends coil
