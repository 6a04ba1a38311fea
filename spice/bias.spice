* bias references with enable, cascoded output currents and oscillator levels
.subckt bias vdd vss bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar

* enable
xinverter_p disable bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic, light load on bias_en
xinverter_n disable bias_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic

* core
xmirror_left left vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ lvt for headroom at 1.71 V, same unit as every output
xcascode_left vbn vbpc left vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ same unit as the output cascodes
xdiode vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ about 0.25 V overdrive at 50 uA
xmirror_right right vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matched to xmirror_left
xcascode_right vbp vbpc right vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ wide-swing diode connection
xwide0 vbp vbn degenerate vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units of xdiode, k = 4
xwide1 vbp vbn degenerate vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units of xdiode, k = 4
xwide2 vbp vbn degenerate vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units of xdiode, k = 4
xwide3 vbp vbn degenerate vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ four units of xdiode, k = 4
xrs degenerate vss vss sky130_fd_pr__res_high_po w=1 l=5.17 $ about 2 kohm, trimmed for 50 uA at tt and 27 C

* cascode bias
xcascode_sink vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one finger of xdiode, 12.5 uA
xcascode_diode vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1/16 of the unit, leaves 0.2 to 0.4 V across the mirrors

* start-up
* xstart_cascode also pulls vbpc down, because the cascodes block the kick while vbpc rests at vdd
xstart_load kick disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, under 1 uA
xstart_sense kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tens of uA at the running vbn, overrides the load
xstart_clear kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds kick low while disabled
xstart_inject vbp kick vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate 0.8 V below source once running
xstart_cascode vbpc kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ small, only has to beat xcascode_diode

* disable clamps
xclamp_vbp vbp bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off
xclamp_vbpc vbpc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off
xclamp_vbn vbn disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off

* flat reference
* the beta multiplier's current rises about 60% from -40 to 125 C, so the pump and the cores take theirs from here
* a weak-inversion loop on n-diffusion resistors gives a ptat current, and the split branch takes a ctat share from a copy of it, so twice the ptat current less the split diode's stays within -4.1% and +7.9% of 50 uA over process, supply and temperature
xflat_mirror_left flat_left flat_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ same unit as every output
xflat_cascode_left flat_gate vbpc flat_left vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ l=1 against drain-induced mismatch at ff and 125 C
xflat_diode flat_gate flat_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ weak inversion at 34 uA
xflat_mirror_right flat_right flat_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ matched to xflat_mirror_left
xflat_cascode_right flat_bias vbpc flat_right vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ wide-swing diode connection
xflat_wide_cascode flat_bias flat_cascode flat_wide_drain vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ holds the wide device's drain near the diode's
xflat_wide flat_wide_drain flat_gate flat_degenerate vss sky130_fd_pr__nfet_01v8 w=640 l=1 nf=64 ad=92.8 as=95.7 pd=658.6 ps=679.1 $ eight units of xflat_diode
xflat_rs flat_degenerate vss vss sky130_fd_pr__res_generic_nd w=1 l=21 $ about 2.5 kohm, n-diffusion for its +0.14%/C and its corners of about 6%

* nmos cascode bias
xcascode_feed flat_feed flat_bias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit copy of the ptat current
xcascode_feed_cascode flat_cascode vbpc flat_feed vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as xflat_cascode_left
xcascode_level flat_cascode flat_cascode flat_level vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ one cascode vgs above the diode
xcascode_base flat_level flat_level vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ copy of xflat_diode

* split branch
xsplit_sink split_low flat_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ copy of xflat_diode
xsplit_sink_cascode split flat_cascode split_low vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xflat_wide_cascode
xsplit_resistor vdd split vss sky130_fd_pr__res_generic_nd w=1 l=280 $ about 33 kohm across the diode's vsg, the ctat share
xsplit_diode split_mid split vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ low density, so its vsg falls with temperature and rises at ss
xsplit_cascode split vbpc split_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide-swing diode connection

* flat sum
xsum_mirror sum_mid sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit, 50 uA
xsum_cascode sum vbpc sum_mid vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ wide-swing diode connection
xsum_split sum_split_mid split vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ copy of xsplit_diode
xsum_split_cascode sum vbpc sum_split_mid vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ as xsplit_cascode
xsum_ptat0 sum_low0 flat_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ copy of xflat_diode
xsum_ptat_cascode0 sum flat_cascode sum_low0 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xflat_wide_cascode
xsum_ptat1 sum_low1 flat_gate vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 $ copy of xflat_diode
xsum_ptat_cascode1 sum flat_cascode sum_low1 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ as xflat_wide_cascode

* flat start-up
* flat_gate sits near 0.6 V in weak inversion, too low for a sense gate, so a quarter copy of the diode pulls the kick down instead
xflat_start_load flat_kick disable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long and weak, under 1 uA
xflat_start_sense flat_kick flat_gate vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ quarter copy of xflat_diode, about 8 uA once running
xflat_start_clear flat_kick disable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ holds the kick low while disabled
xflat_start_inject flat_bias flat_kick flat_gate vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off once flat_kick falls
xflat_clamp_bias flat_bias bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off
xflat_clamp_gate flat_gate disable vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off
xflat_clamp_sum sum bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt for low leakage when off

* output currents
xout_core_i mid_core_i sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror of the flat sum, 50 uA
xcascode_core_i ib_core_i vbpc mid_core_i vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as xsum_cascode
xout_core_q mid_core_q sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror of the flat sum, 50 uA
xcascode_core_q ib_core_q vbpc mid_core_q vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as xsum_cascode
xout_div1 mid_div1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror, 50 uA
xcascode_div1 ib_div1 vbpc mid_div1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit cascode
xout_div2 mid_div2 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror, 50 uA
xcascode_div2 ib_div2 vbpc mid_div2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit cascode
xout_dummy mid_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror, 50 uA
xcascode_dummy ib_dummy vbpc mid_dummy vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit cascode
* the dummy's second stage takes its current from the flat sum, because one more mirror on vbp slowed the beta
* multiplier's start, and vvar then lagged the cores' start enough to take the bank switches 13 mV nearer the
* stress limit at ff and -40 C
xout_dummy2 mid_dummy2 sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror of the flat sum, 50 uA
xcascode_dummy2 ib_dummy2 vbpc mid_dummy2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit cascode
xout_cp mid_cp sum vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ unit mirror of the flat sum, 50 uA
xcascode_cp ib_cp vbpc mid_cp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ as xsum_cascode

* divider supply
xdivider_switch divider_supply disable vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.25 nf=64 ad=46.4 as=47.85 pd=338.6 ps=349.1 $ about 7 mV drop at 0.7 mA, standard vt and l=0.25 for low leakage when off

* vtail
* the split tail gates pump charge into vtail as the cores start, so the divider is stiff (about 0.7 kohm) to recover within tens of ns
xtail_top divider_supply vtail vss sky130_fd_pr__res_high_po w=1 l=2.15 $ vtail near 0.65 vdd keeps the split tails deep in triode at rest and lets them carry the core current near the swing's trough
xtail_bottom vtail vss vss sky130_fd_pr__res_high_po w=1 l=5 $ about 0.58 mA through the pair
xtail_decap0 vtail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ five units, about 9 pF against the split tail gates
xtail_decap1 vtail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decap unit
xtail_decap2 vtail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decap unit
xtail_decap3 vtail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decap unit
xtail_decap4 vtail vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ decap unit

* vmid
xmid_top divider_supply vmid vss sky130_fd_pr__res_high_po w=0.35 l=94.14 $ about 95 kohm, 10 uA is plenty for a gate load; high_po, a plain resistor in the kit's model, where xhigh_po is a behavioural source that costs every deck time
xmid_bottom vmid vss vss sky130_fd_pr__res_high_po w=0.35 l=84.62 $ about 85 kohm
xmid_decap vmid vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, filters supply noise into the hold level

* vvar
* the mirrored current sets the slope through xvar_bottom (about 0.8 mV/C at l=18.5), and xvar_top then adds a flat share to bring the level back to 0.30 V at 27 C
* the kit model gives res_xhigh_po no temperature coefficient, so xvar_top is taken as flat here, and it stays xhigh_po because no plain kit resistor is flat
xptat mid_ptat vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=1 nf=64 ad=74.24 as=76.56 pd=530.6 ps=547.1 $ 64 fingers of the unit, 800 uA
xcascode_ptat vvar_gate vbpc mid_ptat vdd sky130_fd_pr__pfet_01v8_lvt w=512 l=0.5 nf=64 ad=74.24 as=76.56 pd=530.6 ps=547.1 $ 64 fingers of the unit cascode
xvar_top divider_supply vvar_reference vss sky130_fd_pr__res_xhigh_po w=22.4 l=71 $ about 8.3 kohm, 65 mV flat share
xvar_bottom vvar_reference vss vss sky130_fd_pr__res_high_po w=22.4 l=18.5 $ about 0.29 kohm, positive tc adds to the current's slope

* vvar follower
* the tank's common mode falls by about 0.13 V as the cores start, and the feeds return that charge from about 28 pF of coupled plates
* a source follower drives vvar so that the return does not sag it, and a replica diode carrying the ptat current cancels its vgs
xvar_replica vvar_gate vvar_gate vvar_reference vss sky130_fd_pr__nfet_01v8_lvt w=128 l=1 nf=16 ad=18.56 as=20.88 pd=132.6 ps=149.2 $ lvt for headroom under the ptat cascode at ss and -40 C
xvar_follower vdd vvar_quiet vvar vss sky130_fd_pr__nfet_01v8_lvt w=320 l=1 nf=40 ad=46.4 as=48.72 pd=331.6 ps=348.2 $ 2.5 replica units at twice the reference current, about 50 ohm out
* the bias core's flicker on vvar_gate tunes the cores as vctrl does, so the follower's gate is filtered with a
* 200 ns time constant, short against the 1.3 us of bias and hold settle before the band search
xvar_filter vvar_gate vvar_quiet vss sky130_fd_pr__res_high_po w=0.35 l=39 $ about 40 kohm, carries no dc current
xvar_quiet_decap vvar_quiet vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ about 5 pF, a corner near 800 kHz

* filter bypass at enable
* the filter alone held vvar near 0 V while the cores started, and the tank's common-mode step then drove the
* bank plates 75 mV below ground under switches whose gates sit at vdd (1.965 V at ff and -40 C), so the filter
* is shorted for about 280 ns after bias_en rises, past the slowest start and inside the bias settle
xvar_bypass vvar_gate bypass vvar_quiet vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 0.5 kohm on, its gate 1.2 V above the filter nodes
xbypass_delay bias_en enable_late vss sky130_fd_pr__res_high_po w=0.35 l=195 $ about 200 kohm
xbypass_decap enable_late vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ about 2 pF, 400 ns with xbypass_delay
xbypass_inverter_p bypass enable_late vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic
xbypass_inverter_n bypass enable_late vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ minimum logic
xvar_load vvar vss vss sky130_fd_pr__res_high_po w=44.8 l=18.5 $ half of xvar_bottom, about 2 mA at the replica's current density
xvar_decap vvar vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.8 pF, returns rf leaking through the varactor feeds

* wire loads
cwdisable disable vss 3f $ wire estimate
cwvbn vbn vss 15f $ wire estimate
cwvbp vbp vss 40f $ wire estimate, runs to all seven mirrors
cwvbpc vbpc vss 60f $ wire estimate, runs to all the pfet cascodes
cwkick kick vss 2f $ wire estimate
cwflat_bias flat_bias vss 20f $ wire estimate
cwflat_gate flat_gate vss 20f $ wire estimate
cwflat_cascode flat_cascode vss 10f $ wire estimate
cwflat_kick flat_kick vss 2f $ wire estimate
cwsplit split vss 5f $ wire estimate
cwsum sum vss 40f $ wire estimate, runs to the pump, core and second dummy outputs
cwleft left vss 3f $ wire estimate
cwright right vss 3f $ wire estimate
cwdegenerate degenerate vss 3f $ wire estimate
cwdivider_supply divider_supply vss 10f $ wire estimate
cwmid_core_i mid_core_i vss 2f $ wire estimate
cwmid_core_q mid_core_q vss 2f $ wire estimate
cwmid_div1 mid_div1 vss 2f $ wire estimate
cwmid_div2 mid_div2 vss 2f $ wire estimate
cwmid_dummy mid_dummy vss 2f $ wire estimate
cwmid_dummy2 mid_dummy2 vss 2f $ wire estimate
cwmid_cp mid_cp vss 2f $ wire estimate
cwmid_ptat mid_ptat vss 2f $ wire estimate
cwib_core_i ib_core_i vss 20f $ wire estimate, route to the core
cwib_core_q ib_core_q vss 20f $ wire estimate, route to the core
cwib_div1 ib_div1 vss 20f $ wire estimate, route to the divider
cwib_div2 ib_div2 vss 20f $ wire estimate, route to the divider
cwib_dummy ib_dummy vss 20f $ wire estimate, route to the dummy
cwib_dummy2 ib_dummy2 vss 20f $ wire estimate, route to the dummy
cwib_cp ib_cp vss 20f $ wire estimate, route to the pump
cwvtail vtail vss 30f $ wire estimate
cwvmid vmid vss 30f $ wire estimate
cwvvar vvar vss 30f $ wire estimate
cwvvar_gate vvar_gate vss 10f $ wire estimate
cwvvar_quiet vvar_quiet vss 10f $ wire estimate
cwbypass bypass vss 3f $ wire estimate
cwenable_late enable_late vss 3f $ wire estimate
cwvvar_reference vvar_reference vss 5f $ wire estimate

.ends bias
