* subcircuit left open
.subckt stage vdd vss in out
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
