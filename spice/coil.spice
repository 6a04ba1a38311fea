.subckt coil p n ct sp sn sct

* primary halves
lp1 p pa 1n
rp1 pa ct 1.005  $ series and shunt loss split evenly, so q stays near 10 across the band
rq1 p ct 402.1
lp2 n na 1n
rp2 na ct 1.005
rq2 n ct 402.1

* secondary halves
ls1 sp sa 1.000n
rs1 sa sct 1.005
rr1 sp sct 402.1
ls2 sn sb 1.000n
rs2 sb sct 1.005
rr2 sn sct 402.1

* coupling
k1 lp1 ls1 0.6
k2 lp2 ls2 0.6

* winding capacitance
cp1 p ct 15f
cp2 n ct 15f
cs1 sp sct 8f
cs2 sn sct 8f
cx1 p sp 4f
cx2 n sn 4f
.ends coil
