* cml master-slave divide-by-2 for the second stage, 1.6 GHz in
.subckt cml_div2_slow vdd vss ib clkp clkn outp outn

* tail reference
xrshift ib ref vss sky130_fd_pr__res_high_po w=0.35 l=2.5 $ about 0.14 V above the diode, low enough that the clock pair stays out of triode at 125 C
xmref ref ref vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long for matching
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds the clock bias against kickback
cwib ib vss 3f $ wire estimate
cwref ref vss 3f $ wire estimate

* clock gate bias
xrbp ib ckgp vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ about 29 kohm, high-pass corner well below 1 GHz, linear for the operating point as in the buffer
xrbn ib ckgn vss sky130_fd_pr__res_high_po w=0.35 l=28.3 $ matched to xrbp
xccp clkp ckgp sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, keeps about 0.8 of the tank swing on the gates
xccn clkn ckgn sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to xccp
cwckgp ckgp vss 3f $ wire and mim bottom plate estimate
cwckgn ckgn vss 3f $ wire and mim bottom plate estimate

* master latch, tracks while clkp is high
* The shared resistor holds the high level about 0.1 V below the supply. When a clock device turns off, its pair's source jumps and lifts the high node through the gate of the conducting device, up to 0.13 V above the supply at ff.
xrcmm vdd mtop vss sky130_fd_pr__res_high_po w=3.5 l=1 $ about 190 ohm at ff and 125 C, a fifth of the load
xrmp mtop mp vss sky130_fd_pr__res_high_po w=1 l=2 $ about 0.95 kohm, swing below the pair threshold at 125 C
xrmn mtop mn vss sky130_fd_pr__res_high_po w=1 l=2 $ matched load
cwmtop mtop vss 2f $ wire estimate
xmtmp mn outn mst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ track pair, lvt and wide for headroom in the three-high stack
xmtmn mp outp mst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ track pair
xmhmp mn mp msh vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ hold pair as strong as the track pair, so the latch holds at 125 C
xmhmn mp mn msh vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ hold pair
xmcmt mst ckgp mtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ clock pair, lvt, full steering on 0.2 V peak
xmcmh msh ckgn mtail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ clock pair
xmtailm mtail ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ ten times the reference
cwmp mp vss 4f $ wire estimate
cwmn mn vss 4f $ wire estimate
cwmst mst vss 1f $ wire estimate
cwmsh msh vss 1f $ wire estimate
cwmtail mtail vss 2f $ wire estimate

* slave latch, tracks while clkn is high
xrcms vdd stop vss sky130_fd_pr__res_high_po w=3.5 l=1 $ as xrcmm
xrsp stop outp vss sky130_fd_pr__res_high_po w=1 l=2 $ matched load
xrsn stop outn vss sky130_fd_pr__res_high_po w=1 l=2 $ matched load
cwstop stop vss 2f $ wire estimate
xmtsp outn mp sst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ track pair
xmtsn outp mn sst vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ track pair
xmhsp outn outp ssh vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ hold pair
xmhsn outp outn ssh vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ hold pair
xmcst sst ckgn stail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ clock pair
xmcsh ssh ckgp stail vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.35 nf=4 as=2.18 ad=2.18 ps=16.5 pd=16.5 $ clock pair
xmtails stail ref vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 as=6.38 ad=6.38 ps=48.4 pd=48.4 $ ten times the reference
cwoutp outp vss 6f $ wire estimate to the next stage
cwoutn outn vss 6f $ wire estimate to the next stage
cwsst sst vss 1f $ wire estimate
cwssh ssh vss 1f $ wire estimate
cwstail stail vss 2f $ wire estimate

* latch loads
* the bare latches oscillate near 1.9 GHz at ff, 1.71 V and 125 C, above this stage's clock, and then follow it
* undivided; these bring that oscillation near 0.8 GHz so the stage divides from ss to ff
xloadmp mp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ about 40 fF
xloadmn mn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matched to xloadmp
xloadoutp outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ as the master
xloadoutn outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ matched to xloadoutp
.ends cml_div2_slow
