.subckt cp vdd vss ib up upb dn dnb cp_en hold vmid out

* control logic
XMIE1 cp_enb cp_en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XMIE2 cp_enb cp_en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet for balanced edges
XMIH1 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XMIH2 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet
XMNOR1 en cp_enb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XMNOR2 en hold vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XMNOR3 nor_mid cp_enb vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ series stack, doubled
XMNOR4 en hold nor_mid vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ series stack, doubled
XMIN1 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ minimum logic
XMIN2 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ twice the nfet

* nmos reference and cascode bias
XMNR2 ib vcn nr1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ one finger of the sink cascode
XMNR1 nr1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two fingers of the sink, 1:10, 1 um long for matching
XMNCN vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ narrow so vcn leaves the sink about 0.2 V
XMNCP vcp ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 50 uA copy of the reference
XMPCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow so vcp leaves the source about 0.2 V
XMPCN vcn vcp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of the vcp diode, so vcn never waits on bias_p

* pmos reference
XMNQ1 nq1 ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ copy of the sink fingers, with xmpr1 most of the up and down mismatch
XMNQ2 bias_p vcn nq1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascoded like the sink
XMPR2 bias_p vcp pr1 vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two fingers of the source cascode
XMPR1 pr1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ six fingers of the source, 1:10, 1 um long for matching

* local supply
* the drivers' first stage takes up and dn at the detector's own level, about 0.2 V below vdd, and runs from
* a supply of that level so that its nodes stay within the rating; the last stage runs from vdd and gives
* the switch gates their full swing
xrdrop vdd vlocal vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1 kohm, 0.11 to 0.13 V with the bleed
xrbleed vlocal vss vss sky130_fd_pr__res_high_po w=0.35 l=24 $ about 24 kohm, 70 uA bleed holds the level between pulses
xcdecap0 vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ four units, about 4 pF, so an edge moves vlocal by about 45 mV
xcdecap1 vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decap unit
xcdecap2 vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decap unit
xcdecap3 vlocal vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ decap unit

* switch drivers
* every switch gate has a stronger on edge than off edge, so each pair makes before it breaks
* the cross-coupled pairs pull each complementary pair of inputs onto one crossing
* each last-stage pfet takes its gate through 1 kohm, because the first stage's edge through the pfet's gate-drain
* charge lifted the switch gates about 70 mV above vdd while the pfet was still on
* en gates the first stage and parks both switch pairs on dump, so the current sources run on and nothing recharges at enable
XMUA1 upn up upe vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 fF on the pfd, to drive the larger lvt switch drivers
XMUAE upe en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ static enable, four times the input device so the stack barely slows the edge
XMUA2 upn up vlocal vlocal sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 fF on the pfd, to drive the larger lvt switch drivers
XMUAP upn en vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the source dump switch on while disabled
XMUB1 upbn upb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 fF on the pfd, to drive the larger lvt switch drivers
XMUBN upbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the source out switch off while disabled
XMUB2 upbn upb upbe vlocal sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 fF on the pfd, to drive the larger lvt switch drivers
XMUBE upbe enb vlocal vlocal sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ static enable, four times the input device
XMUX1 upn upbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the input stage
XMUX2 upn upbn vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the input stage
XMUX3 upbn upn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the input stage
XMUX4 upbn upn vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the input stage
XMUA3 upg upn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ on edge into 150 fF of lvt gate
xrua4 upn upnp vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1 kohm, slows the edge on the pfet's gate alone
XMUA4 upg upnp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ half-strength off edge
XMUB3 upbg upbn vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ on edge into 150 fF of lvt gate
xrub4 upbn upbnp vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1 kohm, slows the edge on the pfet's gate alone
XMUB4 upbg upbnp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ half-strength off edge
XMDA1 dnn dn dne vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 fF on the pfd, as the source side, so up and dn carry equal loads
XMDAE dne en vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ static enable, four times the input device
XMDA2 dnn dn vlocal vlocal sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 fF on the pfd, as the source side
XMDAP dnn en vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the sink out switch off while disabled
XMDB1 dnbn dnb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 15 fF on the pfd, as the source side
XMDBN dnbn enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds the sink dump switch on while disabled
XMDB2 dnbn dnb dnbe vlocal sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 15 fF on the pfd, as the source side
XMDBE dnbe enb vlocal vlocal sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 $ static enable, four times the input device
XMDX1 dnn dnbn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the input stage
XMDX2 dnn dnbn vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the input stage
XMDX3 dnbn dnn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ a sixth of the input stage
XMDX4 dnbn dnn vlocal vlocal sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a sixth of the input stage
XMDA3 dng dnn vss vss sky130_fd_pr__nfet_01v8 w=2.2 l=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ weak off edge, trimmed with dnn at the local level so the sink's pulse is as wide as the source's
xrda4 dnn dnnp vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1 kohm, slows the edge on the pfet's gate alone
XMDA4 dng dnnp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on edge into 40 fF of switch gate
XMDB3 dnbg dnbn vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off edge at about 0.7 of the on edge
xrdb4 dnbn dnbnp vss sky130_fd_pr__res_high_po w=1 l=2.6 $ about 1 kohm, slows the edge on the pfet's gate alone
XMDB4 dnbg dnbnp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ on edge into 40 fF of switch gate

* sink
XMN1 ns ib vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ 500 uA near 0.1 V overdrive for headroom at 0.40 V, 1 um long for matching
XMN2 nc vcn ns vss sky130_fd_pr__nfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ cascode, low overdrive
XMN3 out dng nc vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ switch, about 20 mV drop at 500 uA
XMN4 dump dnbg nc vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ same as the out switch

* source
XMP1 ps bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=600 l=1 nf=60 ad=87 as=89.9 pd=617.4 ps=637.98 $ 500 uA near 0.1 V overdrive for headroom at 1.30 V, 1 um long for matching
XMP2 pc vcp ps vdd sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ cascode, low overdrive
XMP3 out upbg pc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ lvt so it turns on as far from the rail as the nfet switch
XMP4 dump upg pc vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ same as the out switch

* buffer input select
XMS1 bin holdb out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMS2 bin hold out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load only
XMS3 bin hold vmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate load only
XMS4 bin holdb vmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate load only

* buffer feedback select
* hold takes the feedback from out, so the drop across the hold gate carrying the filter current is inside the loop
XMS7 fbk holdb dump vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the input select
XMS8 fbk hold dump vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the input select
XMS9 fbk hold out vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as the input select
XMS10 fbk holdb out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the input select

* hold drive into out
XMS5 out hold dump vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ carries the filter slew current at about 100 ohm
XMS6 out holdb dump vdd sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=12.76 pd=84.64 ps=95.22 $ twice the nfet, carries the filter slew current near vdd

* buffer input pairs
XMBN1 ft1 fbk tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt, area for under 2 mV sigma
XMBN2 ft2 bin tn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ lvt, area for under 2 mV sigma
XMBNT tn ib vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ 50 uA tail for recovery within a ref cycle
XMBP1 fb1 fbk tp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, area for under 2 mV sigma
XMBP2 fb2 bin tp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ lvt, area for under 2 mV sigma
XMBPT tp bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ 50 uA tail for recovery within a ref cycle

* buffer folded cascode
XMT1 ft1 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ more than the nmos tail
XMT2 ft2 bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ more than the nmos tail
XMTC1 fm vcp ft1 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ density of the pump cascode
XMTC2 x vcp ft2 vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ density of the pump cascode
XMBC1 fm vcn fb1 vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ density of the pump cascode
XMBC2 x vcn fb2 vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ density of the pump cascode
XMB1 fb1 fm vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ wide-swing mirror
XMB2 fb2 fm vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ wide-swing mirror

* buffer output
XMPO dump x vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ standard vt so it turns off when hot, sources 600 uA
XMNO dump ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ 200 uA class-A sink, also raises the output pole
XMNOH dump hb vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=29 as=31.9 pd=205.8 ps=226.38 $ extra 500 uA sink while hold slews the filter
XRZ x xr vss sky130_fd_pr__res_high_po w=1 l=6 $ nulling resistor, above 1/gm of the output for phase lead
XCC xr dump sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ miller capacitor
XCD dump vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds dump through pulse skew

* hold sink gate
XMH1 hb hold ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, static
XMH2 hb holdb ib vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pass gate, static
XMH3 hb holdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the extra sink off

* wire loads
Cwout out vss 20f $ wire estimate
Cwdump dump vss 20f $ wire estimate
Cwnc nc vss 10f $ wire estimate
Cwpc pc vss 10f $ wire estimate
Cwns ns vss 10f $ wire estimate
Cwps ps vss 10f $ wire estimate
Cwx x vss 5f $ wire estimate
Cwbin bin vss 5f $ wire estimate
Cwfbk fbk vss 5f $ wire estimate
Cwvcn vcn vss 5f $ wire estimate
Cwvcp vcp vss 5f $ wire estimate
Cwib ib vss 10f $ wire estimate
Cwbias_p bias_p vss 10f $ wire estimate
Cwhb hb vss 5f $ wire estimate
Cwtn tn vss 2f $ wire estimate
Cwtp tp vss 2f $ wire estimate
Cwft1 ft1 vss 2f $ wire estimate
Cwft2 ft2 vss 2f $ wire estimate
Cwfb1 fb1 vss 2f $ wire estimate
Cwfb2 fb2 vss 2f $ wire estimate
Cwfm fm vss 2f $ wire estimate
Cwen en vss 2f $ wire estimate
Cwenb enb vss 2f $ wire estimate
Cwdng dng vss 5f $ wire estimate
Cwdnbg dnbg vss 5f $ wire estimate
Cwupg upg vss 5f $ wire estimate
Cwupbg upbg vss 5f $ wire estimate
Cwupn upn vss 2f $ wire estimate
Cwupbn upbn vss 2f $ wire estimate
Cwdnn dnn vss 2f $ wire estimate
Cwdnbn dnbn vss 2f $ wire estimate
Cwholdb holdb vss 5f $ wire estimate
Cwcp_enb cp_enb vss 2f $ wire estimate
Cwupe upe vss 1f $ wire estimate
Cwupbe upbe vss 1f $ wire estimate
Cwdne dne vss 1f $ wire estimate
Cwdnbe dnbe vss 1f $ wire estimate

.ends cp
