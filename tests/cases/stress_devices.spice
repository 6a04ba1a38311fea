* stand-ins with kit names for the stress run test
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
r1 d s 10k
rg g s 1g
rb b s 1g
.ends sky130_fd_pr__nfet_01v8
.subckt cell top bottom ctl
xm top ctl bottom 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends cell
