* last stage of a divider for the pump bench tests
.subckt tspc_div8 vdd vss clk out
xrdrop vdd vlocal vss sky130_fd_pr__res_high_po w=1 l=6.2
xrbleed vlocal vss vss sky130_fd_pr__res_high_po w=0.35 l=24
xcdecap vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xp4c q3 b3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 $ from b3
xn4c q3 q2 n3c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xn5c n3c b3 vss vss
+ sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xp6 qb q3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn6 qb q3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
xp7 out qb vlocal vlocal sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2
xn7 out qb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2
xb2 b2 q1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cwq3 q3 vss 1f
cwqb qb vss 0.5f
cwout out vss 2f
.ends tspc_div8
