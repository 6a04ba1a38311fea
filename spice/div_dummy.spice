* dummy of the divide-by-2 clock input load
.subckt div_dummy vdd vss ib inp inn

* tail reference
xrshift ib ref vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ as in the divider, sets the clock gate bias
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as in the divider
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in the divider
cwib ib vss 3f $ wire estimate
cwref ref vss 3f $ wire estimate

* clock gate bias
xrbp ib ckgp vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ as in the divider
xrbn ib ckgn vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ as in the divider
xccp inp ckgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in the divider
xccn inn ckgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ as in the divider
cwckgp ckgp vss 3f $ wire and mim bottom plate estimate
cwckgn ckgn vss 3f $ wire and mim bottom plate estimate

* clock input trim
* The divider's clock inputs load each tank node with about 2 fF more than the replicas below (45.4 against 43.4 fF at 3.2 GHz and tt), which left Q 1.75 degrees short of 90 behind I.
xctrimp ckgp vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ about 3 fF on the gate side, 2 fF at the tank node
xctrimn ckgn vss sky130_fd_pr__cap_mim_m3_1 w=1.1 l=1.1 $ matched to xctrimp

* clock pairs with their tails
xmc1 d1 ckgp tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in the divider
xmc2 d2 ckgn tail1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in the divider
xmc3 d3 ckgn tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in the divider
xmc4 d4 ckgp tail2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ as in the divider
xmtail1 tail1 ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ as in the divider
xmtail2 tail2 ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ as in the divider
cwtail1 tail1 vss 2f $ wire estimate
cwtail2 tail2 vss 2f $ wire estimate

* pair replicas
* Each clock drain carries one conducting device with its gate at the high output level and one cut-off device, as a latch pair does, so the drain swing and the feedback through the gate-drain overlap follow the divider.
* The replicas hang from a copy of the divider's shared load resistor, which sets that high level.
xrtop1 vdd top1 vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as xrcmm in the divider
xrtop2 vdd top2 vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as xrcms in the divider
cwtop1 top1 vss 2f $ wire estimate
cwtop2 top2 vss 2f $ wire estimate
xmu1 top1 top1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ conducting pair device
xmo1 top1 d1 d1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ cut-off pair device
xmu2 top1 top1 d2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ conducting pair device
xmo2 top1 d2 d2 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ cut-off pair device
xmu3 top2 top2 d3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ conducting pair device
xmo3 top2 d3 d3 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ cut-off pair device
xmu4 top2 top2 d4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ conducting pair device
xmo4 top2 d4 d4 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ cut-off pair device
cwd1 d1 vss 1f $ wire estimate
cwd2 d2 vss 1f $ wire estimate
cwd3 d3 vss 1f $ wire estimate
cwd4 d4 vss 1f $ wire estimate
.ends div_dummy
