* cells for the stress tests
.subckt stage vdd vss in out
* inline comments and continuations are read as ngspice reads them
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 $ pull-down
xp out in vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=2 l=0.15
xr in mid vss sky130_fd_pr__res_high_po w=1 l=2
xc mid vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends stage

.subckt pair vdd vss in out
.subckt inner a b vss
xsw a b a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner
x1 vdd vss in mid stage
x2 vdd vss mid out stage
xi mid out vss inner
xhv out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends pair
