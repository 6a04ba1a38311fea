.subckt vco_core vdd vss outp outn gp gn ct vctrl vvar band0 band1 band2 ib

* bank unit cell
.subckt bank_unit p n band vvar vss
xcp p x sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6  $ sets the step, at most 2.2% (code 0 to 1 at ss), so a target between two codes stays within the search's 12 counts
xcn n y sky130_fd_pr__cap_mim_m3_1 w=7.6 l=7.6
xsw x band y vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=20 ad=11.6 as=11.6 pd=50.4 ps=50.4  $ wide for on-resistance, the unit q dominates the low band loss; kept when the mims shrank, and its off capacitance in series takes about a fifth off the step
xrx x vvar vss sky130_fd_pr__res_high_po w=0.35 l=12.1  $ about 13 kohm, holds the off plates at vvar so the switch never sees more than vdd, and settles them in about 3 ns
xry y vvar vss sky130_fd_pr__res_high_po w=0.35 l=12.1  $ high_po, because the kit models xhigh_po's body as a behavioural source that cost as much a time point as every mosfet
.ends bank_unit

* cross-coupled pair
xm1 outp outn sp vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=27.84 as=27.84 pd=115.84 ps=115.84  $ wide for gm at rest, which sets the start-up margin at ss, 125 C on code 7
xm2 outn outp sn vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=32 ad=27.84 as=27.84 pd=115.84 ps=115.84

* split tail
xm3 sp gp vss vss sky130_fd_pr__nfet_01v8_lvt w=252 l=0.35 nf=36 ad=36.54 as=38.57 pd=262 ps=276.5  $ lvt, 1.1 times the pair w/l, deep in triode at rest so it barely degenerates the pair
xm4 sn gn vss vss sky130_fd_pr__nfet_01v8_lvt w=252 l=0.35 nf=36 ad=36.54 as=38.57 pd=262 ps=276.5

* top current source
* the core current is fed into the primary's centre tap, so the tank sits near 0.8 V and its peaks stay well under 1.95 V
xreference reference_low ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ self-cascoded diode, so the copies match whatever their drain voltage
xreference_cascode ib ib reference_low vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ twice the w/l of xreference
xcopy copy_low ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74  $ four units, 200 uA, slews source_gate in about 15 ns at start-up
xcopy_cascode source_gate ib copy_low vss sky130_fd_pr__nfet_01v8 w=64 l=0.5 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74
xcascode_copy cascode_low ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16  $ two units, 100 uA for the large cascode gate
xcascode_copy_cascode cascode_gate ib cascode_low vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xcascode_diode cascode_gate cascode_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ leaves 0.25 to 0.45 V across the source mirror
xsource_diode diode_mid source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=0.7 nf=4 ad=8.12 as=12.18 pd=57.16 ps=85.74  $ four units of 14/0.7
xsource_diode_cascode source_gate cascode_gate diode_mid vdd sky130_fd_pr__pfet_01v8_lvt w=112 l=0.35 nf=4 ad=16.24 as=24.36 pd=113.2 ps=169.7  $ wide-swing diode connection
xsource source_mid source_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1092 l=0.7 nf=78 ad=158.3 as=162.4 pd=1115 ps=1143  $ 78 units, which centres the mirror's corner spread on 4 mA, and l=0.7 keeps the gate near 7 pF
xsource_cascode ct cascode_gate source_mid vdd sky130_fd_pr__pfet_01v8_lvt w=2184 l=0.35 nf=78 ad=316.7 as=324.8 pd=2206 ps=2263  $ twice the unit width, so it needs little of the 0.9 V left at ss
xrest ct vss vss sky130_fd_pr__res_high_po w=0.35 l=22  $ about 20 kohm, about 1% of the core current; holds the tank near ground while the top source is off, because the off source's leakage otherwise lifts it to vdd and the bias step then drives the bank plates below ground
xcentre_decap ct vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ about 0.8 pF for the pair's second harmonic

* varactors
xccp outp vap sky130_fd_pr__cap_mim_m3_1 w=30 l=30  $ 1.5 times the varactor maximum, sets the tuning range
xrvp vap vvar vss sky130_fd_pr__res_high_po w=0.7 l=1.8  $ bias feed, about 1.35 kohm, settles the common-mode step in about 4 ns for about 4% of tank q
xvp vap vctrl vap vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=234 ps=234  $ inversion mode, l=0.5 for channel q
xccn outn van sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrvn van vvar vss sky130_fd_pr__res_high_po w=0.7 l=1.8
xvn van vctrl van vss sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=100 ad=58 as=58 pd=234 ps=234

* fixed capacitance
xcf0 outp outn sky130_fd_pr__cap_mim_m3_1 w=12.8 l=12.8  $ sets the band centre on the extracted core, whose wiring takes the place of 14.55 um of side; about 90 MHz a um of side at 3.5 GHz and tt

* band bank
* every bit is whole units: steps 0-1, 2-3, 4-5 and 6-7 are one unit whatever the larger bits weigh, so
* heavier upper bits to even out the steps would widen the span by under 0.4% and cost the single drawn cell
xb0u0 outp outn band0 vvar vss bank_unit
xb1u0 outp outn band1 vvar vss bank_unit
xb1u1 outp outn band1 vvar vss bank_unit
xb2u0 outp outn band2 vvar vss bank_unit
xb2u1 outp outn band2 vvar vss bank_unit
xb2u2 outp outn band2 vvar vss bank_unit
xb2u3 outp outn band2 vvar vss bank_unit

.ends vco_core
