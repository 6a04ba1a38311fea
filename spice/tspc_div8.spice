* static divide-by-8 for the feedback path
* The cell keeps the name of the TSPC stages that it replaced, whose floating nodes were lifted 0.2 V past the rails at ff.
.subckt tspc_div8 vdd vss clk out

* toggle stage on rising edges of c, with q the divided clock and d its complement
.subckt toggle vdd vss c q d

* local clock
xpcb cb c vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ wide pull-up holds cb against the feedthrough of a rising c
xncb cb c vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ lvt conducts early and takes the feedthrough before it lifts the output

* master, transparent while c is low
xnm1 d cb m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate, little clock feedthrough
xpm1 d c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ as xnm1
xpi1 mb m vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ strong, holds mb against the slave gate's feedthrough
xni1 mb m vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ as xpi1
xpi2 mf mb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper
xni2 mf mb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum keeper
xnm2 mf c m vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate
xpm2 mf cb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate

* slave, transparent while c is high
xns1 mb c s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate
xps1 mb cb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate
xpi3 q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ drives the next stage's clock
xni3 q s vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xpi3
xpi4 d q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ 2:1 inverter
xni4 d q vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ 2:1 inverter
xns2 d cb s vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate
xps2 d c s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum pass gate

* latch node loads
* About 8 fF on each node that a pass gate drives keeps the clock feedthrough within 50 mV at ff. The divider still counts a 0.9 GHz clock at ss at -40 and 125 C, against at most 0.86 GHz from the highest band.
xcm m vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcs s vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcmf mf vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcd d vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wiring
cwcb cb vss 0.5f $ wire estimate
cwc c vss 0.5f $ wire estimate
cwm m vss 0.3f $ wire estimate
cwmb mb vss 0.3f $ wire estimate
cwmf mf vss 0.3f $ wire estimate
cws s vss 0.3f $ wire estimate
cwq q vss 1f $ wire estimate
cwd d vss 0.5f $ wire estimate
.ends toggle

* three stages
x1 vdd vss clk q1 d1 toggle
x2 vdd vss q1 q2 d2 toggle
x3 vdd vss q2 q3 d3 toggle

* output buffer
xp6 qb q3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small taper keeps the coupled overshoot on out low
xn6 qb q3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xp6, lvt as in the stages
xp7 out qb vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 as=0.72 ad=0.72 ps=5.58 pd=5.58 $ sharp fb edge into 30 fF keeps the pfd offset low
xn7 out qb vss vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=2 as=0.36 ad=0.36 ps=3.08 pd=3.08 $ as xp7, lvt so that out stays within the stress limit at ff

* wiring
cwclk clk vss 2f $ wire estimate
cwqb qb vss 0.5f $ wire estimate
cwout out vss 2f $ wire estimate
.ends tspc_div8
