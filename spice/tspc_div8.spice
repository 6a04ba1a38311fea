* tspc divide-by-8 for the feedback path
.subckt tspc_div8 vdd vss clk out

* local supply
* every stage runs about 0.2 V below vdd, because clock feedthrough and charge sharing lift the dynamic
* and stack nodes 0.17 to 0.24 V past the rails; the bleed sets the level before the clock starts
xrdrop vdd vlocal vss sky130_fd_pr__res_high_po w=1 l=6.2 $ about 2.4 kohm, 0.21 to 0.22 V with the bleed and the stages
xrbleed vlocal vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 24 kohm, 70 uA bleed holds the drop with the clock stopped
xcdecap vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF, about 50 mV of ripple at the 0.8 GHz clock

* stage 1
xp1a n1a q1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two in series charge a1 within a 500 ps half period at ss
xp2a a1 clk n1a vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xp1a
xn1a a1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only clears a1
xp3a b1 clk vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ precharge, light clock load
xn2a b1 a1 n2a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pull-down evaluates at 1 GHz ss
xn3a n2a clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xn2a
xp4a q1 b1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the stage 2 clock
xn4a q1 clk n3a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ stacked pull-down, as xn2a
xn5a n3a b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as xn4a

* stage 2
xp1b n1b q2 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as stage 1
xp2b a2 q1 n1b vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as stage 1
xn1b a2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xp3b b2 q1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xn2b b2 a2 n2b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xn3b n2b q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xp4b q2 b2 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as stage 1
xn4b q2 q1 n3b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xn5b n3b b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1

* stage 3
xp1c n1c q3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as stage 1
xp2c a3 q2 n1c vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as stage 1
xn1c a3 q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
xp3c b3 q2 vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xn2c b3 a3 n2c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xn3c n2c q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xp4c q3 b3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as stage 1
xn4c q3 q2 n3c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1
xn5c n3c b3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as stage 1

* output buffer
xp6 qb q3 vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 as=0.64 ad=0.64 ps=4.98 pd=4.98 $ taper for xp7 on the local supply
xn6 qb q3 vss vss sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 as=0.32 ad=0.32 ps=2.78 pd=2.78 $ as xp6
xp7 out qb vlocal vlocal sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=1.74 ad=1.74 ps=12.58 pd=12.58 $ sharp fb rising edge from the local supply at ss keeps the detector's balance near zero
xn7 out qb vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=2 as=0.36 ad=0.36 ps=3.08 pd=3.08 $ as xp7

* wiring
cwclk clk vss 2f $ wire estimate
cwa1 a1 vss 0.5f $ wire estimate
cwb1 b1 vss 0.5f $ wire estimate
cwq1 q1 vss 1f $ wire estimate
cwa2 a2 vss 0.5f $ wire estimate
cwb2 b2 vss 0.5f $ wire estimate
cwq2 q2 vss 1f $ wire estimate
cwa3 a3 vss 0.5f $ wire estimate
cwb3 b3 vss 0.5f $ wire estimate
cwq3 q3 vss 1f $ wire estimate
cwqb qb vss 0.5f $ wire estimate
cwout out vss 2f $ wire estimate
.ends tspc_div8
