* a kit diode has no stress rating in the monitor
.subckt clamp a b
xd a b sky130_fd_pr__diode_pw2nd_05v5 area=1 pj=4
.ends clamp
