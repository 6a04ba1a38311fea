* cml-to-cmos clock buffer
.subckt buffer vdd vss inp inn out

* input coupling
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about five times the gate load
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xccp
cwgp gp vss 2f $ wire and mim bottom plate estimate
cwgn gn vss 2f $ wire and mim bottom plate estimate

* self-biased input inverters
* The first two stages are lvt because standard devices carry almost no current at the trip point at ss and -40 C.
* The feed resistors are the kit's linear high_po. Nodes fed only through the behavioural xhigh_po model made the top's operating point singular at ff.
xrfp ap gp vss sky130_fd_pr__res_high_po w=0.35 l=72.6 $ about 73 kohm, holds the gate at the trip point
xrfn an gn vss sky130_fd_pr__res_high_po w=0.35 l=72.6 $ matched to xrfp
xmp1p ap gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 as=1.45 ad=0.725 ps=6.16 pd=3.08 $ two 2.5 um fingers, because each stage's threshold spread adds to the outputs' delay mismatch
xmn1p ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 nf=2 as=1.16 ad=0.58 ps=5.16 pd=2.58 $ strength of a 2 x 0.35 device at four times the area, because its threshold spread led the output delay spread
xmp1n an gn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 nf=2 as=1.45 ad=0.725 ps=6.16 pd=3.08 $ matched to the other side
xmn1n an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.7 nf=2 as=1.16 ad=0.58 ps=5.16 pd=2.58 $ matched to the other side
cwap ap vss 1f $ wire estimate
cwan an vss 1f $ wire estimate

* second stage
xmp2p bp ap vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 as=2.9 ad=1.45 ps=11.16 pd=5.58 $ first stage ratio, so the same trip point
xmn2p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 as=1.16 ad=0.58 ps=5.16 pd=2.58 $ two fingers for matching, so stage two drives the third stage about twice as hard
xmp2n bn an vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 as=2.9 ad=1.45 ps=11.16 pd=5.58 $ matched
xmn2n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 as=1.16 ad=0.58 ps=5.16 pd=2.58 $ matched
cwbp bp vss 1f $ wire estimate
cwbn bn vss 1f $ wire estimate

* third stage
* The pull-downs of the third stage and the driver are lvt. A standard nfet starts to conduct only once its gate has risen about 0.5 V, and until then the rising gate's feedthrough lifted the held-high output 60 to 70 mV above the supply at ff and -40 C.
xmp3p cp bp vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 as=1.6 ad=1.6 ps=11.6 pd=11.6 $ ratio sets the trip point at the lvt stage output level
xmn3p cp bp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ fan-out of about three into the driver
xmp3n cn bn vdd vdd sky130_fd_pr__pfet_01v8 w=5.5 l=0.15 nf=1 as=1.6 ad=1.6 ps=11.6 pd=11.6 $ loads bn like bp
xmn3n cn bn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ loads bn like bp
cwcp cp vss 2f $ wire estimate
cwcn cn vss 2f $ wire estimate

* driver gate load on cn
* cn carries a copy of the driver's gate load, because on its wire load alone the gate-drain feedthrough from bn lifted it 0.1 V above the supply at ff.
xmp5 vdd cn vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=2.61 ps=19 pd=19 $ as xmp4
xmn5 vss cn vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 as=1.09 ad=1.09 ps=8.37 pd=8.37 $ as xmn4

* output driver
xmp4 out cp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 as=2.61 ad=2.61 ps=19 pd=19 $ 50 fF in about 30 ps
xmn4 out cp vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=2 as=1.09 ad=1.09 ps=8.37 pd=8.37 $ 50 fF in about 30 ps
cwout out vss 3f $ wire estimate

* duty-cycle loop
* the loop trims the first-stage bias until out averages half the supply, which covers the trip-point spread of the later stages.
* there is no cross-coupled pair on the second stage, because its hysteresis with this loop gave a relaxation oscillation at ss 125 C with 0.35 V input.
xrra vdd vref vss sky130_fd_pr__res_high_po w=0.35 l=298.3 $ 0.7% below half supply for the edge shape of out
xrrb vref vss vss sky130_fd_pr__res_high_po w=0.35 l=289.5 $ matched to xrra
xcref vref vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ supply ripple filter
xrlp out fo vss sky130_fd_pr__res_high_po w=0.35 l=293.9 $ about 290 kohm output average, far above the gate load
xclp fo vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ dominant loop pole, settles in about 40 ns
xma1 gp fo sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ large for offset, which moves the output edge by about 60 fs a millivolt
xma2 da vref sa vss sky130_fd_pr__nfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xma1
xrta sa vss vss sky130_fd_pr__res_high_po w=0.35 l=109.5 $ about 110 kohm, 4 uA tail, loop gain near ten at tt
xma3 da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ mirror load, large for offset as xma1
xma4 gp da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xma3
cwfo fo vss 1f $ wire estimate
cwda da vss 0.5f $ wire estimate
cwsa sa vss 0.5f $ wire estimate
.ends buffer
