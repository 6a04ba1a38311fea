* nand phase-frequency detector with delayed reset
.subckt pfd vdd vss ref fb up upb dn dnb

* local supply
* every stage runs about 0.2 V below vdd, because every fast node rose 110 to 140 mV past the supply
* as the devices that drive it turn off; the bleed sets the level between edges
xrdrop vdd vlocal vss sky130_fd_pr__res_high_po w=1 l=5.17 $ about 2 kohm, 0.20 to 0.22 V with the bleed
xrbleed vlocal vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 24 kohm, 70 uA bleed, so the drop holds with REF stopped
xcdecap0 vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ two units, about 2 pF against the charge of a reset
xcdecap1 vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decap unit

* input filters
* REF comes at the full supply with up to 0.13 V of overshoot from its driver, and FB at the divider's local
* supply, so REF is divided to about 0.9 of its swing and both inputs reach their gates through matched low-passes
xrinref ref refin vss sky130_fd_pr__res_high_po w=1 l=5.17 $ about 2 kohm
xrshref refin vss vss sky130_fd_pr__res_high_po w=0.35 l=18 $ about 18 kohm, REF's high level near the divider's own
xcinref refin vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about 9 fF, about 30 ps with the resistors
xrinfb fb fbin vss sky130_fd_pr__res_high_po w=1 l=5.17 $ same as REF, so the two edges keep their delay
xcinfb fbin vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ same as REF

* input inverters
xpir refb refin vlocal vlocal sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 2:1 for a mid-supply threshold, light load keeps edge-rate offset low
xnir refb refin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xpir
xpif fbb fbin vlocal vlocal sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the ref inverter for matched delay
xnif fbb fbin vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as the ref inverter for matched delay

* ref flip-flop
xpa1 a refb vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10 $ wider pull-up, node a drives three gates
xpa2 a upn vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10 $ as xpa1
xna1 a refb sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ two-high stack
xna2 sa upn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ two-high stack
xpb1 b a vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ latch, only times the reset release
xpb2 b c vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ latch, only times the reset release
xnb1 b c sb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ c on the drain side, so b starts to fall before xpb2 is off
xnb2 sb a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ latch, only times the reset release
xpc1 c b vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ latch, only times the reset release
xpc2 c rstd vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, a slower rise of c couples less into b
xnc1 c b sc vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ latch, only times the reset release
xnc2 sc rstd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ latch, only times the reset release
xpu1 upn a vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ holds upn high at rest, not on a timed edge
xpu2 upn b vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ holds upn high at rest, not on a timed edge
xpu3 upn rstd vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10 $ ends the pulse, sets the trailing edge
xnu1 upn a su1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58 $ three-high stack starts the pulse quickly
xnu2 su1 b su2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58 $ three-high stack starts the pulse quickly
xnu3 su2 rstd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58 $ three-high stack starts the pulse quickly

* fb flip-flop
xpe1 e fbb vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10 $ mirror of the ref side
xpe2 e dnn vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10 $ mirror of the ref side
xne1 e fbb se vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xne2 se dnn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpf1 f e vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpf2 f g vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xnf1 f g sf vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xnf2 sf e vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpg1 g f vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpg2 g rstd vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ mirror of the ref side
xng1 g f sg vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xng2 sg rstd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpd1 dnn e vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpd2 dnn f vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ mirror of the ref side
xpd3 dnn rstd vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 as=0.37 ad=0.37 ps=3.10 pd=3.10 $ mirror of the ref side
xnd1 dnn e sd1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58 $ mirror of the ref side
xnd2 sd1 f sd2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58 $ mirror of the ref side
xnd3 sd2 rstd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 as=0.43 ad=0.43 ps=3.58 pd=3.58 $ mirror of the ref side

* reset nand
xpr1 rst a vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, light load on a and part of the reset delay
xpr2 rst b vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, light load on b
xpr3 rst e vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, light load on e
xpr4 rst f vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, light load on f
xnr1 rst a sr1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, four-high stack adds to the reset delay
xnr2 sr1 e sr2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xnr1
xnr3 sr2 b sr3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xnr1
xnr4 sr3 f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xnr1

* reset delay
xpt1 t1 rst vlocal vlocal sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ minimum inverter, the rest of the reset delay
xnt1 t1 rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ as xpt1
xpt2 rstd t1 vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ drives six gates with a sharp edge
xnt2 rstd t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, a slower falling edge lifts the latch nodes less as c, g, upn and dnn rise

* up outputs
xpup0 upx upn vlocal vlocal sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ isolates the flip-flop from the output load
xnup0 upx upn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ isolates the flip-flop from the output load
xpup1 upi upx vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 $ inverting branch
xnup1 upi upx vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86 $ inverting branch
xpupg upt vss upx vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pass gate matched to the inverter delay
xnupg upt vlocal upx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ pass gate matched to the inverter delay
xpup2 up upi vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pump switch gate plus wire
xnup2 up upi vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pump switch gate plus wire
xpup3 upb upt vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as the up driver
xnup3 upb upt vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same as the up driver

* dn outputs
xpdn0 dnx dnn vlocal vlocal sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of the up side
xndn0 dnx dnn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the up side
xpdn1 dni dnx vlocal vlocal sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 as=0.38 ad=0.38 ps=3.18 pd=3.18 $ mirror of the up side
xndn1 dni dnx vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 as=0.19 ad=0.19 ps=1.86 pd=1.86 $ mirror of the up side
xpdng dnt vss dnx vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the up side
xndng dnt vlocal dnx vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ mirror of the up side
xpdn2 dn dni vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of the up side
xndn2 dn dni vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the up side
xpdn3 dnb dnt vlocal vlocal sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror of the up side
xndn3 dnb dnt vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ mirror of the up side

* latch and stack loads
* b and f float high while the nodes they drive rise at the start of a reset, and sa and se float while xna2 and xne2
* turn off, so each carries about 9 fF to keep the coupled charge from driving it past the supply or below ground
xcb b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcf f vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcsa sa vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xcse se vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wiring
cwref ref vss 1f $ wire estimate
cwfb fb vss 1f $ wire estimate
cwrefb refb vss 0.5f $ wire estimate
cwfbb fbb vss 0.5f $ wire estimate
cwa a vss 0.5f $ wire estimate
cwb b vss 0.5f $ wire estimate
cwc c vss 0.5f $ wire estimate
cwe e vss 0.5f $ wire estimate
cwf f vss 0.5f $ wire estimate
cwg g vss 0.5f $ wire estimate
cwupn upn vss 0.5f $ wire estimate
cwdnn dnn vss 0.5f $ wire estimate
cwrst rst vss 0.5f $ wire estimate
cwt1 t1 vss 0.5f $ wire estimate
cwrstd rstd vss 1f $ wire estimate
cwupx upx vss 0.5f $ wire estimate
cwupi upi vss 0.5f $ wire estimate
cwupt upt vss 0.5f $ wire estimate
cwdnx dnx vss 0.5f $ wire estimate
cwdni dni vss 0.5f $ wire estimate
cwdnt dnt vss 0.5f $ wire estimate
cwup up vss 1f $ wire estimate
cwupb upb vss 1f $ wire estimate
cwdn dn vss 1f $ wire estimate
cwdnb dnb vss 1f $ wire estimate
.ends pfd
