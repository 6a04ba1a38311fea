* three fingers of one pair device, one drawn the other way round, and one finger on another gate
.subckt cell a b g h vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=4.5 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.7 pd=6.7 as=0.1 ps=1.1 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=4.5 w=2 l=0.15
X3 a h b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=4.5 w=2 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 a vss 12.5f
.ends cell
