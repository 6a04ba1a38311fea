* cml-to-cmos converter for the divided clock
.subckt cml2cmos vdd vss inp inn out

* local supply
* the converter runs below vdd so that its output, the divider's clock, stays near the divider's own supply;
* the self-biased stages draw a steady current, which sets the drop from the operating point on
xrdrop vdd vlocal vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1 kohm, 0.11 to 0.19 V over the corners
xcdecap vlocal vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF against the output edges

* input coupling
xccp inp gp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about four times the gate load
xccn inn gn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matched to xccp
cwgp gp vss 2f $ wire and mim bottom plate estimate
cwgn gn vss 2f $ wire and mim bottom plate estimate

* self-biased input inverters
xrfp ap gp vss sky130_fd_pr__res_high_po w=0.35 l=146.4 $ about 147 kohm, high-pass corner well below 0.67 GHz, linear for the operating point as in the buffer
xrfn an gn vss sky130_fd_pr__res_high_po w=0.35 l=146.4 $ matched to xrfp
* The input and second stages are lvt because a standard inverter stops toggling on 0.2 V peak at ss and -40 C.
xmp1p ap gp vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ light load on the divider
xmn1p ap gp vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ light load on the divider
xmp1n an gn vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched
xmn1n an gn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matched
cwap ap vss 1f $ wire estimate
cwan an vss 1f $ wire estimate

* second stage
xmp2p bp ap vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same devices, so the same trip point
xmn2p bp ap vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ same devices
xmp2n bn an vlocal vlocal sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched
xmn2n bn an vss vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.35 nf=1 as=0.232 ad=0.232 ps=2.18 pd=2.18 $ matched
cwbp bp vss 1f $ wire estimate
cwbn bn vss 1f $ wire estimate

* cross-coupled pair
xmpxp bn bp vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ half the stage, aligns the crossings without latching
xmnxp bn bp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width
xmpxn bp bn vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 as=0.174 ad=0.174 ps=1.78 pd=1.78 $ matched
xmnxn bp bn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ matched

* output driver
xmp3p out bp vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ 15 fF in about 25 ps
xmn3p out bp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ 15 fF in about 25 ps
cwout out vss 3f $ wire estimate

* replica driver
xmp3n rep bn vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 as=0.725 ad=0.725 ps=5.58 pd=5.58 $ loads bn like bp
xmn3n rep bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ loads bn like bp
cwrep rep vss 1f $ wire estimate
.ends cml2cmos
