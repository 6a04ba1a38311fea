.subckt vco_core vdd vss outp outn gp gn vctrl vvar band0 band1 band2 ib

* bank unit cell
.subckt bank_unit p n band vvar vss
xcp p x sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0  $ about 1.8% of frequency per unit
xcn n y sky130_fd_pr__cap_mim_m3_1 w=8.0 l=8.0
xsw x band y vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=11.6 as=11.6 pd=50.4 ps=50.4  $ wide for on-resistance, the unit q dominates the low band loss
xrx x vvar vss sky130_fd_pr__res_xhigh_po w=0.35 l=20  $ holds the off plates at vvar so the switch never sees more than vdd
xry y vvar vss sky130_fd_pr__res_xhigh_po w=0.35 l=20
cwx x vss 3f  $ wire estimate
cwy y vss 3f  $ wire estimate
.ends bank_unit

* cross-coupled pair
xm1 outp outn sp vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=72.4 ps=72.4  $ wide for gm, but the rest source must stay low for the split tail
xm2 outn outp sn vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=20 ad=17.4 as=17.4 pd=72.4 ps=72.4

* split tail
xm3 sp gp tail vss sky130_fd_pr__nfet_01v8_lvt w=504 l=0.35 nf=72 ad=146 as=146 pd=539 ps=539  $ lvt and 3.6 times the pair w/l so it stays in triode at rest
xm4 sn gn tail vss sky130_fd_pr__nfet_01v8_lvt w=504 l=0.35 nf=72 ad=146 as=146 pd=539 ps=539

* tail mirror
xm5 ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ reference unit for 50 uA
xm6 tail ib vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.5 nf=80 ad=92.8 as=92.8 pd=352 ps=352  $ 80 reference units, 4 mA

* varactors
xccp outp vap sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.5 times the varactor maximum, sets the tuning range
xrvp vap vvar vss sky130_fd_pr__res_high_po w=0.35 l=8  $ bias feed, about 8 kohm, far above the varactor reactance yet settling in about 25 ns
xvp vap vctrl vap vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=234 ps=234  $ inversion mode, l=0.5 for channel q
xccn outn van sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrvn van vvar vss sky130_fd_pr__res_high_po w=0.35 l=8
xvn van vctrl van vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=234 ps=234

* fixed capacitance
xcf0 outp outn sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4  $ sets the band centre, 3.2 GHz falls on code 1 or 2 at vctrl 0.85 V

* band bank
xb0u0 outp outn band0 vvar vss bank_unit
xb1u0 outp outn band1 vvar vss bank_unit
xb1u1 outp outn band1 vvar vss bank_unit
xb2u0 outp outn band2 vvar vss bank_unit
xb2u1 outp outn band2 vvar vss bank_unit
xb2u2 outp outn band2 vvar vss bank_unit
xb2u3 outp outn band2 vvar vss bank_unit

* wire estimates
cwgp gp vss 20f  $ wire estimate
cwgn gn vss 20f  $ wire estimate
cwoutp outp vss 15f  $ wire estimate
cwoutn outn vss 15f  $ wire estimate
cwsp sp vss 5f  $ wire estimate
cwsn sn vss 5f  $ wire estimate
cwtail tail vss 10f  $ wire estimate
cwvap vap vss 5f  $ wire estimate
cwvan van vss 5f  $ wire estimate
.ends vco_core
