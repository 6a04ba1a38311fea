Design failures
===============

Each entry names what failed, why, and what was changed. The figures are from the schematic unless an entry says extracted. Unless an entry names a bench, they come from the block designers' scratch runs, which ran ngspice outside signoff and so without its HSPICE-compatible mode.

Bias
----

Standard-threshold pfet mirrors
  A 16/1 um standard pfet needed about 1.3 V of source-to-gate voltage at 50 uA, so no cascode fitted at 1.71 V. The cause is the kit's pfet threshold of about -1.0 V. The mirrors and cascodes are lvt pfets.

Cascodes blocked start-up
  While the block is disabled the cascode gate rests at the supply, so the cascodes are off and the start-up injection alone could not open them. A second start-up nfet now pulls the cascode gate down as well.

Divider supply switch
  A standard 20/0.15 um pfet dropped 13 to 16 mV and shifted vtail. An lvt replacement leaked enough that vtail floated to 0.58 V when disabled at ff and 125 C. The switch is a standard-threshold pfet of 40/0.25 um in 8 fingers (about 5 mV drop, under 0.2 mV when off).

Temperature slope of vvar
  The first vvar set its slope by mixing high_po and xhigh_po resistors in series, which gave almost no range because the xhigh_po model has no temperature coefficient in ngspice. The slope is now set by a PTAT current into a high_po resistor, with a supply-ratio share for the level.

Pump and core currents following the beta multiplier
  The beta multiplier's current goes as one over mobility times the resistor squared, so it rose 59% from -40 to 125 C and followed the high_po sheet resistance, which the corners move by +14% and -15%. ib_cp ran from 33.1 uA (ss, 1.71 V, -40 C, a pump current of about 331 uA) to 83.7 uA (ff, 1.89 V, 125 C), and the cores from 2.65 to 6.6 mA. A temperature-flat current from high_po alone would still have moved about 12% at ss and 17% at ff. The pump and core outputs now come from a second reference on n-diffusion resistors, whose corners move about 6%. A weak-inversion loop gives a ptat current, a split branch draws the ctat current Vsg/R of a low-density lvt pfet from a copy of it, and the outputs carry twice the ptat current less the split diode's current. The divider, dummy and vvar currents stay on the beta multiplier. These figures come from scratch runs in signoff's HSPICE-compatible mode.

Ctat resistor across the loop diode
  The first flat loop put its ctat resistor across its own nfet diode. The loop then had no self-sustaining state near 50 uA, so the start-up injector held it at 4 to 20 uA according to the kick's threshold, and in that arrangement the ctat share steepens the slope instead of cancelling it. The ctat share is drawn in a separate branch fed from a copy of the ptat current.

Start-up sense on a weak-inversion gate
  A minimum nfet sensing the loop's 0.5 to 0.6 V gate could not pull the kick node down, and the injector kept 12 uA flowing into the loop. A quarter copy of the loop diode now pulls the kick down once the loop runs.

Copy errors in the flat sum
  Plain nfet copies of the weak-inversion diode sat 0.4 to 0.7 V higher than the diode and carried 3.8 to 5.4% more than it, which the sum doubles. The output moved 2.7% between 1.71 and 1.89 V and reached 59.7 uA at ff, 1.89 V, 125 C. The copies and the loop's wide device have lvt cascodes biased one Vgs above a copy of the diode, and the pfet cascodes of the reference and of the pump and core outputs are 64/1 um against drain-induced mismatch. ib_cp now stays within 48.2 to 52.8 uA.

Sag of VVAR from the feed return
  The resistive VVAR generator had about 0.29 kOhm of output resistance, and the varactor and bank feeds of both cores hang about 28 pF of coupled capacitance on it. When the cores started, the charge of the tank's common-mode step came back through VVAR, which sagged 14 mV at tt and 27 C (21 mV at ss and -40 C) and recovered with the feeds over some 30 ns. VVAR is now driven by an lvt source follower at about 2 mA. Its gate comes from a replica diode that carries the PTAT current above xvar_bottom, so the follower's Vgs cancels, and the level moved by -3.9 to +4.0 mV over the corners at -40 and 125 C (scratch operating points in signoff's HSPICE-compatible mode). The sag is now 7 mV at 7 ns and under 2 mV from 11 ns (tt, 27 C, code 3).

Pump
----

Zero-current state in the pump bias
  The diode that makes the sink cascode bias was fed from the pfet reference, which was itself cascoded by that bias. ngspice found the zero-current state at tt and ff at 125 C (4.5 mW, no output current). The diode is now fed from a copy of the pfet diode.

Dead band of the dump buffer
  Standard pfets need about 1.2 V of source-to-gate voltage at 100 uA, which pushed the buffer's input pairs into triode with five-transistor loads, and the dump node ran up to 0.45 V off at high VCTRL. The buffer is a folded cascode with lvt complementary inputs and 0.5 um cascodes.

Output stage leakage
  An lvt pfet output device could not be turned off at ff and 125 C, which gave a 54 mV dump-node error. The output device is a standard-threshold pfet.

Switch gates that did not overlap
  The nfet switch needs about 1.35 V on its gate, so at the mid-supply crossing of dn and dnb both switches were off, the cascode drain collapsed, and each pulse pair left -29 fC (about 58 ps of static phase error). The local drivers are skewed so that each switch pair makes before it breaks.

Kick at pump enable
  When CP_EN rose, VCTRL fell from 0.9584 to 0.9417 V within 20 ns (loop bench at tt), and the pump bench's hand-over run of the same pump moved it by 16.3 mV (tt, scratch run of the bench's decks). The enable switched both mirror gates to the rails. On enable the source mirror's gate, about 1.2 pF, recharged from the 50 uA pfet reference for about 20 ns, bias_p sagged with it, and because bias_p also sets the buffer's tail and folded cascode, the dump node fell to 0.79 V and the first pulses shared that error into the filter. The current sources now run whenever the bias runs, and the enable gates the first stage of the switch drivers, which parks both switch pairs on the dump node. In the pump bench the hand-over now moves VCTRL by 1.10 mV at tt, 0.98 mV at ss and 1.26 mV at ff (commit 374ebd8).

Integration error in the net charge
  At ngspice's default reltol of 1e-3 the net charge a cycle at tt read -5.1 fC with a 100 ps step limit and -0.8 fC with 20 ps, against -0.14 fC with reltol 1e-5 (scratch runs). One femtocoulomb is 2 ps of static error. The pump bench runs its transients at reltol 1e-4, where the charge reads within 0.2 fC of the tighter run.

Stalled DC sweeps of the pump output
  A DC sweep of the pinned pump output fell back to gmin stepping at most points, about 34,000 iterations for 120 points. The pump bench ramps the output up and down at 0.1 V/us and takes the mean of the two ramps, which matches the DC points within 0.1 mV and 0.1 uA in a quarter of the time.

Detector latched at the operating point
  The first mismatch run of the pump bench (20 samples at tt, commit e4364eb) gave static errors up to 39 ps that jumped between neighbouring control voltages in one sample. With REF and FB low the detector's latches have no preferred DC state, and in those runs the operating point had up asserted, so the sink drove the filter, the source railed the dump node at 1.69 V, and the buffer took about 100 ns to bring it back, which polluted every measured cycle. Holding up and dn low at the operating point was not enough, because the flip-flops kept their state and asserted dn within 1 ns of release. The bench now sets the flip-flop nodes a and e low, the state that REF and FB leave after a reset, and measures the filter capacitance with the pump's inputs held idle. Sample 7 at 0.535 V then read -3.0 ps in place of -33.4 ps (scratch run of the bench's deck).

Detector nodes over the stress limit
  In the pump bench the detector put 2.05 V from drain to bulk of xnf1 at tt, 1.94 V at ss and 2.14 V at ff (commit 374ebd8). As c and g rise at the end of a reset, they bootstrap the latch nodes b and f about 250 mV above the supply, because both pull-ups of those nodes are off and the nfet that c drives couples its whole channel into b. The nodes inside the nfet stacks are pulled 0.2 to 0.38 V below ground by the channel charge of a device that turns off while its partner is already off. Every other fast node of the detector and of the switch drivers overshoots by 50 to 130 mV at ff and -40 C, against 60 mV of room at 1.89 V. Turning the c and g stacks over took b and f down to 140 mV but pulled sb 50 mV lower, and 4 fF on every stack node only took the deepest dip from 0.38 to 0.24 V. A chain of minimum inverters overshoots by 110 to 150 mV at ff and -40 C and a chain with a fan-out of four by 46 to 58 mV, so every detector node would need about four times its load. The detector now runs from a local supply (Local supplies for the divider and detector).

Latch nodes lifted at the start of a reset
  When rstd falls, c and upn (g and dnn on the FB side) rise together, and both couple into b (f) through the gates that b drives and through xpb2 as it turns off, while b has neither pull-up on and its pull-down has not yet started. At ff and -40 C b and f reached 2.142 V. Three changes were tried in turn, each on top of the last, in scratch runs of the pump bench's hand-over and aligned decks at code 3 and 0.85 V. Moving c and g to the drain-side nfet of the b and f stacks and halving xpc2 and xpg2 took b and f to 2.108 V, and the largest voltage became 2.124 V across xna1, because sa fell 0.23 V below ground as xna2 turned off with xna1 already off. Halving xnt2, which slows the falling edge of rstd, gave 2.121 V and widened the shortest up pulse at ff from 208 to 239 ps. About 9 fF of MIM on b, f, sa and se gave 2.031 V at ff, 1.930 V at tt and 1.838 V at ss, with the output skew unchanged (-4.4 and -3.7 ps at ff) and up pulses of 238 to 242 ps at ff, 317 to 322 ps at tt and 458 to 470 ps at ss. The detector keeps all three changes. At ff every fast node still rises 110 to 140 mV above the 1.89 V supply (b and f, rst and t1, refb and fbb, and the pump's cross-coupled driver pair dnn and dnbn), against 60 mV of room, so the pump_stress row was still missed at ff, until the local supplies (Local supplies for the divider and detector). In the pump bench (commit 0aeab02, schematic) the largest device voltage is 1.926 V at tt (xnr1 in the hand-over run), 1.838 V at ss and 2.032 V at ff (xnf1, drain to bulk).

Pump bench over its time budget
  The pump bench took 381 to 474 s of CPU a corner against its 2-minute budget, most of it in four oscillator points of 24 ns, each preceded by its own operating-point run, at about 3 s of CPU a simulated ns. The bench now starts each point with 0.6 pC into one tank node, runs it for 10 ns and reads the last two 2 ns windows once the swing has settled. A first kick of 60 fC left the swing still growing at 8 ns at ss (0.53 to 0.70 V over the last two windows), and the larger kick brings it within 1% of its final value by 7 ns there. On the cores of commit ea2c318, which still drifted, the points at tt read 0.1 to 0.7% below the 24 ns readings and the search kept code 2 in place of code 3. With the cores that settle within 10 to 20 ns (commit 0aeab02) it keeps code 3 at tt, as the 24 ns points did. A drift common to both points of the gain cancels in it. The gain is read from the searched code's VMID point and one point twice as far from VMID as the expected operating VCTRL (at least 0.1 V away), so that the operating VCTRL lies between them. The static error, the ripple and the skew come from the aligned run alone, as in the mismatch samples, and the HOLD runs use a 5 ns step limit, which changed the error by under 0.1 uV. At commit 0aeab02 the bench takes 164 s of CPU at tt, 148 s at ss and 136 s at ff, each on one thread.

Pump bench still over its time budget
  In the CI run of commit b38db13 the bench took 160 to 200 s of CPU a corner and about 55 s a mismatch sample, against 2 minutes and 1 minute. In a run at tt through signoff sim with no samples (commit 88ad5b7, 117 s of CPU) the four oscillator points took half of the time, the hand-over run a quarter, the aligned run a tenth, and the two HOLD runs, the ramps and the capacitance the rest. Each point runs its 10 ns at a fixed step, and most of the hand-over run's steps fall on the detector's edges. Four changes were made. The oscillator points take a step that gives 3.3 GHz 50 steps a cycle (5.94 ps) in place of 5 ps, and a point that reads faster is run again at its own step. A point then takes about 7,150 Newton iterations in place of 8,090 and reads 0.036% lower (code 2 at VMID, 3.2444 in place of 3.2456 GHz at tt). The hand-over run starts one cycle before CP_EN rises in place of two and runs at a 300 ps step limit, which read the same kick to 0.1 uV and took 9,152 iterations in place of 11,765 at tt. The aligned run and the two HOLD runs, which share a circuit, now run in one ngspice run, each rebuilt with its own parameters by alterparam and reset, and so do the three aligned runs of a mismatch sample. A HOLD run read the same error there to every printed digit as on its own. Over the oscillator points, the aligned, HOLD and hand-over runs at tt this is 44,790 iterations in place of 51,169 (12% fewer). The ramps at the corner's own supply, which give only the currents for the static error, no longer run the idle state, which gives only the dump node's error, so the corner run has eight ramps in place of nine and a mismatch sample two in place of three. The capacitance is unchanged.

  The bench at commit 6fb7a41 gave the same code, currents, dump error and HOLD error as at commit 88ad5b7 at tt and ss. VCTRL moved from 0.7952 to 0.7921 V at tt and from 0.8350 to 0.8319 V at ss, the gain from -373.6 to -372.3 MHz/V and from -360.9 to -360.5 MHz/V, the spur from -77.35 to -77.47 dBc and from -70.43 to -70.51 dBc, and the kick by under 1 uV. The static error read 0.645 ps in place of 0.633 ps at tt and 0.362 ps in place of 0.586 ps at ss. The second aligned run of a mismatch sample, run alone in a deck of the same form, gave the same charge a cycle to every printed digit as in the shared ngspice run. The deck form itself (parameters in place of numbers) moves the aligned run's charge a cycle by about 0.1 ps of error, which one sample showed as 11.36 against 11.25 ps at 0.85 V. Over the 20 mismatch samples at tt the worst static error was 28.01 ps (sample 8), as in the CI run of commit b38db13. The largest device voltage at tt rose from 1.9268 V (aligned run) to 1.9288 V (hand-over run), because the hand-over run's peaks move by a few millivolts with its step limit (1.9251 V at 100 ps). At ff commit 6fb7a41 read a static error of 1.20 ps, a spur of -80.52 dBc and 2.0316 V across xnf1 of the detector, against 1.23 ps, -80.3 dBc and 2.032 V in the CI run of commit b38db13, and with the sink_dump_switch_phase fault applied to a copy it read 1,614.6 ps at tt. Commit eae6906 gave the same figures as commit 6fb7a41 at tt and ss, and the same static errors in the two mismatch samples run. The measured CPU time cannot resolve the saving: on a machine shared with other simulations (load average 4 to 8) the same oscillator deck took 13.9, 30.4 and 23.6 s of CPU at different times, and the bench took 117 to 135 s at tt and 158 s at ss at commit 88ad5b7, 136 to 139 s and 167 s at commit 6fb7a41 and 123 s and 151 s at commit eae6906, in runs a few minutes apart. A mismatch sample took 60 to 61 s, 46 to 48 s and 31 to 33 s at the three commits. With 12% fewer iterations the bench stays over its budget, at an estimated 160 s at tt on the CI run's load. This is open.

  These were measured and not taken. The oscillator points cannot be shortened, because at 10 ns their frequency still rises by about 0.07% a ns (codes 2 to 4 at VMID and the gain point, tt). The aligned runs cannot be shortened either, because the net charge a cycle of a mismatch sample still grows from cycle to cycle (18.68, 19.13, 19.37 and 19.67 ps in one sample of an earlier mismatch run), so that fewer cycles would read up to 2% low. A 300 ps step limit in the aligned run saved 17% of its iterations, but its net charge a cycle at tt scattered from 0.64 to 0.87 ps in place of 0.62 to 0.65 ps. The default reltol in the hand-over run (at a 1 ns step limit) read a kick of 1.81 mV in place of 1.13 mV. Device bypass took about 30% off the aligned run's CPU in one pair of runs, but read a static error of 1.08 ps in place of 0.64 ps.


Static error measured on an ideal drive
  The pump bench drove REF and FB alike, through 100 Ohm with 50 ps edges, while in the top FB comes from the TSPC divider's output stage (design review R26). With REF through two kit clock inverters (clkinv_2, then clkinv_4, with 5 fF of wire) and FB through a copy of the divider's last stage, both aligned at the detector's pins by their lags measured in the same run, the error at tt moved from +0.67 to -1.41 ps, and the 20 mismatch samples at ss reached 32.6 ps (sample 8, sigma 8.8 ps) (pump bench through signoff sim, commit abb8d1c). The kit's mismatch constants put most of the UP against DN current error in the mirrors xmnq1 and xmpr1 (5 and 15 um\ :sup:`2`). Every mirror off ib and bias_p is now 1 um long at twice its width, which took the worst sample to 23.4 ps at ss, 17.8 ps at tt and 12.6 ps at ff (commits 8c5943e and 2e33915). The gain is about 30%, not the twofold that the mirrors alone would give, so other sources remain (the detector's and drivers' delay mismatch and the dump buffer's offset), and they were not separated. The reset width was left as it is, because a faster reset path would undo the slow reset edge and latch loading that hold down the detector's overshoot.

Operating point lost with KLU in ff mismatch samples
  With the longer mirrors, 6 of the 20 ff mismatch samples stopped with "source stepping failed" in the capacitance, lag and aligned decks, which hold the idle cores (commit bd6f5bb). Removing the bank units or the cores let gmin stepping converge, and nodesets, itl1, gminsteps and grounding the centre taps did not help. 1 TOhm from every node to ground fixed four of them but not sample 15 (commit 8c5943e). The sparse solver found every one of these operating points, so the pump bench's decks with idle cores keep it, and all 20 ff samples ran (commit 2e33915). Gmin stepping still fails on them, so their convergence is marginal.

REF overshoot at the detector's input
  The kit driver into the detector's REF input and 5 fF takes REF to 1.93 V at tt, with 86 mV of undershoot, and the detector's REF input inverter xnir becomes the worst device of the pump bench at tt (1.937 V gate to source) and ss (1.855 V). At ff the worst is still xnf1 at 2.032 V (commit 2e33915).

Pump bench on the worker pool
  The bench's independent runs share the worker pool. At tt it took 104.6 s of CPU and 75.3 s of wall time on two workers with one bench at a time (commit 2e33915), against 103 s of CPU and 103 s of wall time serial before, because the real drivers add a lag run and about a quarter more time points. A mismatch sample took 43.9 to 51.8 s of CPU. The ss and ff corner runs, made while samples ran beside them, took 122 to 195 s. In the CI run of commit 125eb8b the bench took 114 s of CPU at tt, 125 s at ss and 116 s at ff, and 39 to 52 s a mismatch sample, so the budget of 2 minutes a corner is still missed at ss and stays open.

Divider and buffers
-------------------

Headroom of the three-high CML stack
  With standard nfets at 0.15 um in the latch, clock and tail stack, the threshold with body effect was about 0.8 V and the tail sat at 0.1 V in triode. The pairs are lvt at 0.35 um, and a resistor level shift on ib sets the clock gate bias.

Clock that did not steer
  100 fF of coupling into two 6 um clock gates kept only 0.64 of the input swing, and the latch outputs stayed balanced. The coupling is 200 fF into 4 um clock devices.

Second stage that would not toggle
  With 1 kOhm loads the first stage gave 0.17 V peak single-ended, too little for the second. The loads are 1.3 kOhm.

Symmetric divider in simulation
  A divider started from its balanced operating point stays at its metastable point in ngspice. Benches of the divider alone break the symmetry with .ic on the master latch nodes.

Buffer without gain at ss and -40 C
  A standard-threshold self-biased inverter carried 2.7 uA at its trip point there (28 uA at tt), so it had no gain and the output stuck. The first and second stages are lvt.

Buffer that latched at tt and -40 C
  A cross-coupled pair at half the second stage's strength latched the buffer. It is now minimum size.

Operating point singular at ff
  At ff and -40 C the top found no operating point by Newton or by either gmin method, and source stepping stopped on a singular matrix at the buffers' gn, so ngspice fell back to its transient operating point. The nodes named were fed only through xhigh_po resistors (buffer gp, gn and vref, converter gp and gn, divider ckgp and ckgn). The kit models the xhigh_po body as a behavioural resistor whose value follows its terminal and substrate voltages. Every such resistor in the buffer, converter, divider and dummy is now a linear high_po of the same value at 27 C. Nodesets on the self-biased nodes were tried first and did not help, because at ff and -40 C Newton from the default start fails even on one nfet driven at 1.89 V into 100 kOhm, and nodesets made source stepping fail at points where it had passed.


Feedback divider over the stress limit
  With every device of the top watched in the loop bench (design review R25) the TSPC divide-by-8 reached 2.021 V at tt (loop bench through signoff sim, commit 28218de), and about 2.13 V at ff in scratch decks of the converter, divider and detector load at -40 C and 0.82 GHz. Clock feedthrough and charge sharing push the TSPC's floating and stack nodes 0.1 to 0.24 V past the rails. Static pass-gate toggle stages in its place reached 2.026 V, then 1.987 V with 8 fF on the latch nodes, 1.950 V with one local clock phase and lvt converter drivers, and 1.943 V at ff in the loop bench with loads on the replica and a wider pull-up (commits 6b421cb and f4d89bf), but the specification names a TSPC divider, so those stages were taken back (commit d0ada09). Widening their slave pass gate, to count a 0.95 GHz clock at ss and -40 C, had left the whole top without an operating point at tt. Within the TSPC form, kit MIM to ground on the dynamic nodes of the three stages (8 fF on a, b, n1 and n2, 18 fF on q) took the worst of the scratch deck from 2.131 to 1.982 V at ff and -40 C, and the divider still counted at ss from 0.72 to 0.92 GHz at both extremes, but in the loop bench it reached 1.969 V at ff with the converter at 1.958 V, and at tt FB's half period held 16.63 tank cycles in place of 16, so the bench stopped (commit d4f497e). lvt pull-downs in the converter's output and replica drivers on top of that took the scratch deck to 1.963 V, but left the loop bench's divider deck without an operating point at ff (commit 9a04089). Larger capacitors on the first stage stopped it counting 0.92 GHz at ss. Both changes were taken back. Capacitors chosen so that FB keeps its 16-cycle half period, checked in the loop bench's own divider deck at tt, were the next step. The divider now runs from a local supply instead (Local supplies for the divider and detector).

Oscillator
----------

Split tail in saturation at rest
  With the pair and the split devices of equal size (12 um) and VTAIL at 1.4 V, each split device sat at the edge of saturation, about 1.1 kOhm in series with a pair source. The pair's effective transconductance fell to about 1 mS and the cores never started from rest. The split devices are lvt with 3.6 times the pair's W/L, and VTAIL tracks the supply at about VDD - 0.22 V, which raised the small-signal loop gain at rest from 0.8 to 1.3 at the worst case (ss, 125 C, code 7).

Fixed VTAIL at the fast corner
  A fixed VTAIL of 1.6 V gave a loop gain of 0.79 at ff and -40 C, because the pair's source rises with the supply while VTAIL stayed put. VTAIL is now a ratio of the supply.

Wrong quadrature sequence
  With the Q coil's secondary crossed into the I core, both starts (kicks a quarter period apart) settled with Q leading I. Crossing the I coil's secondary into the Q core instead leaves only Q lagging I, from both starts, at tt and 27 C.

Frequency offset of the quadrature cores
  The rest-state AC sweep put the resonance at 3.17 GHz while the running cores oscillated at 2.89 GHz, because quadrature operation pulls the cores off their tanks' resonance. The fixed capacitance is set from transient runs of both cores.

Tank above the stress limit
  With the primary's centre tap at VDD each tank node swung about VDD and drove the other pair device's gate. At ff, 1.89 V, code 0, VCTRL 0.85 V a tank node peaked at 2.21 V (-40 C) and 2.40 V (125 C) and the split tail gates at 1.96 and 2.15 V, against the specification's 1.95 V. The core current now comes from a cascoded lvt pfet source into the centre tap, the split tails' sources are grounded and VTAIL is about 0.55 VDD, so the tank sits near 0.9 V. At ff and code 0, VCTRL 0.40 V the tank now peaks at 1.29 V (-40 C) and 1.32 V (125 C) and the split tail gates at 1.45 V. These figures come from scratch runs in signoff's HSPICE-compatible mode.

Uncascoded top source
  A plain 80:1 lvt pfet mirror of 0.5 um length gave 14 to 20% more than its ratio, because the output's source-drain voltage (about 0.9 V) was far above the diode's (about 0.5 V). The mirror is cascoded through a wide-swing diode and its nfet copies are self-cascoded. The cascoded mirror still gives 3 to 4% above its ratio at ff and 125 C, where its Vsg is smallest, so it has 78 output units for 80, which centres the corner spread on 4 mA.

Slow start of the top source
  With a 1 um mirror (13.6 pF of gate) fed by 50 uA and a cascode gate of 6.8 pF fed by 12.5 uA, the core current took about 200 ns to appear after the bias, and at ss and -40 C the cores had not started 250 ns after BIAS_EN. The mirror is 0.7 um long, its diode takes 200 uA and the cascode gate 100 uA, and the cores start within 130 ns at ss.

Split tails loading the tank
  Grounded and at their old size (3.6 times the pair's W/L), the split tails put about 1.6 pF on each 1 nH secondary half, which resonated near 4 GHz. The bands fell 5 to 6% below the previous core's, and the swing at ss, 125 C on code 7 was 0.22 V. At 1.2 times the pair's W/L the bands rose 15 to 19% and the swing about 0.1 V, and the fixed capacitor grew from 12.4 to 16 um to re-centre them. The split tails still start from rest because their gates rest at VTAIL, well above threshold.

Tank common mode rising in oscillation
  Each branch conducts for about a quarter cycle, so in oscillation the centre tap rises until the pair passes the core current. With VTAIL at 0.445 VDD it reached 1.06 V at ss, 125 C on code 7, left the source 0.65 V and cut the swing to 0.24 V. With VTAIL at 0.55 VDD the centre tap stays near 0.91 V there and the swing is 0.31 V.

Frequency drift from the common-mode step
  The tank's common mode falls by about 0.15 V as the cores start, and the MIMs couple that step into the varactor and bank feeds, whose charge returns through VVAR. At ss and -40 C VVAR sagged 38 mV and the frequency on code 0 rose 1.1% over the first 130 ns, with a time constant near 35 ns. The varactor feeds are 4 kOhm and the bank feeds about 57 kOhm (about 1% of swing), and VVAR's generator runs at four times the current into a quarter of the resistance, so the sag is 13 mV and the frequency is within 0.15% of its final value 50 ns after start and within 0.05% after 70 ns.

Slow settling after start
  From the operating point the frequency kept rising long after the swing had settled, by about 0.07% every 2 ns at 22 ns (tt, 27 C, code 3, VCTRL 0.85 V), with a time constant near 20 ns. A run with VVAR held by a source in place of its generator drifted almost as much, so the feeds carried most of it. The tank's common mode falls by about 0.13 V as the cores start, and the MIMs carry that step into the varactor nodes (4.9 kOhm feeds on about 2.7 pF) and the bank's off plates (73 kOhm on about 0.16 pF), which both took about 14 ns to recover. The varactor feeds are now 1.35 kOhm and the bank feeds 13 kOhm, and VVAR has a follower (see Bias). The lower feed resistances cost about 7% of swing at tt on code 3. With both cores and the bias alone, the frequency is within 0.05% of its value at 150 ns by 11.5 to 18.5 ns after the kick at tt and 27 C and at ss and ff at -40 and 125 C, on codes 0 and 7 at VCTRL 0.40 and 1.30 V, and 12 ns after the kick it is at most 0.19% low (ss, 125 C, code 0, 0.40 V). The remaining error is the swing's own rise at ss and the varactor feeds, whose resistance could only fall further at the cost of tank Q. These figures come from scratch runs of the schematic in signoff's HSPICE-compatible mode.

Start-up margin at ss and 125 C
  At ss, 125 C, 1.71 V, code 7, VCTRL 1.30 V the cores had a loop gain of about 1.27 at rest, and with the coil's Q lowered to 7.2 they did not start within 200 ns of BIAS_EN. The 60 um pair ran at a large overdrive, and the split tails, with VTAIL at 0.55 VDD, still degenerated it. The pair is now 96 um, the split tails 252 um, and VTAIL 0.65 VDD, which also brings the tank's common mode down by about 0.1 V and leaves the top source more headroom. The fixed capacitor went from 16 to 14.2 um to put the bands back where they were. At rest the swing's envelope now grows at 0.89 per ns there, against 0.31 before, which puts the loop gain at rest near 1.8 if the other losses are unchanged. With the coil's Q at 7.2 the envelope still grows at 0.52 per ns and the swing reaches 90% 128 ns after BIAS_EN. From the two growth rates the coil's loss could rise 1.9 times before the cores stop starting. The cores start from rest within 58 to 116 ns of BIAS_EN at ss, tt and ff at -40 and 125 C. These figures come from scratch runs of the schematic in signoff's HSPICE-compatible mode, with the buffers and divider as loads.

Bank switches stressed at power-up
  With BIAS_EN low the top source's leakage, far larger than that of the split tails, lifted the centre tap and both tank nodes to VDD. When the bias came up the split tails pulled the tank down by about 1.2 V, and the MIMs carried that step onto the bank's off plates, which fell below ground while the switches' gates sat at VDD. The vco bench's start from rest put 2.248 V (tt), 2.113 V (ss) and 2.376 V (ff) between the gate and the plates of xb0u0.xsw (vco bench runs on commits ab37339 and 350bb2b, schematic). A 20 kOhm high_po resistor from the centre tap to ground now holds the tank near ground while the source is off (0.3 V at ff and 125 C). In scratch runs of the bench's start deck at ff, 1.89 V the worst oscillator device then stayed within the supply, and the start time moved from 58.7 to 57.9 ns (-40 C). The worst device of those runs became the buffers' cn node (1.984 V to ground, -40 C) and the first divider's master outputs (1.993 V, 125 C), both overshoots above the 1.89 V supply. They are mended under the divider and the buffer (Master latch nodes above the supply, Unloaded third-stage output in the buffer).


Band step wider than the search tolerance
  At ss, searched at the measured hold level of 0.803 V, the step from code 0 to code 1 at -40 C is 2.50% (3.31174 against 3.23092 GHz), wider than twice the search's tolerance of 12 counts (1.2%). The target midway between them, 3.2697 GHz, counts 1037 on code 0 and 1011 on code 1, so either code is 13 counts off and the search sets CAL_FAIL (1 of 159 searches, vco bench through signoff sim, commit f327cde, and again on commit 50e9ba2). The bank steps 2.0 to 2.5% a code, largest at code 0, where the bank adds least to the tank. Short AC runs of one bank unit gave its step at 3.2 GHz as 121.6, 105.6 and 91.0 fF a side at ss, tt and ff with 8 um plates, of which the switch's off capacitance in series takes about a fifth. The plates are now 7.6 um and the fixed capacitor grew from 14.2 to 14.55 um to keep the bands centred. The widest step fell to 2.18% at ss, 2.00% at tt and 1.83% at ff, and no search set CAL_FAIL at any corner (vco bench through signoff sim, commit 6c6c955, first attempt). The span shrank by about 1.8%, so the top of code 0 at ss and the bottom of code 7 at ff now lie about 3.3% beyond 3.28 and 3.12 GHz.

Detector and TSPC divider
-------------------------

Reset delay too long
  The first reset chain of long-channel inverters (0.5 um) gave a minimum up and dn pulse of about 800 ps at tt. A minimum-size four-input reset NAND with one inverter and a driver gives 208 ps at ff and -40 C and 392 ps at ss and 125 C.

Slow complementary outputs
  A cross-coupled keeper between the up and upb paths, driven straight from the flip-flop, fought the drivers, so each stage took about 150 ps and the skew reached 18 ps. The keeper is gone, and each output pair is split after a buffer into an inverter path and a pass-gate path, with at most 7 ps of skew.

Balanced reset stack
  A second, input-swapped stack in the reset NAND, meant to balance the REF and FB loads, doubled the Miller load and the error step grew from about 3 to 8.6 ps. The single stack was kept.

Slow FB edge
  FB's 76 ps edge against REF gave a 13 ps offset in the detector. A sharper divider output and larger detector input inverters cut it to about 4 ps. A larger output pre-driver then pushed the divider's overshoot to 1.947 V at ff and -40 C, so it was made smaller again (1.936 V).

Slow up-side switch
  After the drivers were skewed, a weak 1 um pull-up on the 150 fF lvt switch gate kept the dump switch on for the whole up pulse, the up current peaked near 315 uA and never reached 90%, and the up charge per 200 ps pulse was 77 fC against 90 fC down. Two-stage drivers sized for the gate load switch the current in 6 to 23 ps over the corners and match the charges within 2.3 fC.

Latching input pairs
  Cross-coupled pairs at half the input stage's strength, meant to align up with upb and dn with dnb, latched against the detector and gave runt pulses at ss. They are a sixth to a quarter of the input stage.

Dump buffer out of saturation
  Doubling the buffer's input tails without scaling the folded cascode and its mirror took the pfet input pair out of saturation at 0.40 V and -40 C, and the dump error grew from 1.7 to 10 mV. The cascode branch and mirror are scaled with the current.

Ringing buffer
  A higher buffer transconductance made its loop ring with up to 21% overshoot. A 200 uA output sink and a larger nulling resistor damp it.

Second divide-by-2 running free at 125 C
  The second stage oscillated by itself near 2.3 GHz instead of following its 1.6 GHz clock. Its swing (I R of 0.75 to 1.0 V at 125 C, where the bias current is highest) took the conducting pair devices and the clock pair into triode, so the clock no longer steered the current. A stronger clock pair alone did not help. The track and hold pairs are wider and equal, the loads are 0.95 kOhm, and the ib level shift is halved so that the clock pair keeps its headroom at ff and 125 C.

Second divide-by-2 undivided at ff, 1.71 V and 125 C
  At the crossing of ff devices with low passives at 1.71 V and 125 C (outside CI) the loop bench stopped with 11 REF edges where it expected 13, because FB ran at 200 MHz. The second stage followed its 1.6 GHz clock undivided, as in the iq bench's deck at the same point (1.601 GHz out, its tails at 0.27 V). Its bare latches oscillate near 1.9 GHz there, above their clock, and clock pairs twice as wide still ran free at 1.90 GHz. Larger coupling capacitors (1.32 GHz out) and 40 fF on the outputs alone (1.23 GHz) did not restore the division. The second stage is now its own cell, cml_div2_slow, with a 40 fF kit MIM on each latch's output and internal node, which divides to 0.800 GHz there and at ss (scratch runs of the iq deck). The first stage keeps cml_div2, because the same loads would slow it at 3.2 GHz. With the new cell the loop bench met every row at that crossing and at ss (signoff sim, commit 5bdecb4). No CI corner runs the divider at that point, so the case stays on the crossing runs.

Smaller hold pair
  With the hold pair at half the track pair, the divider stuck in its balanced state. The hold pair equals the track pair.

Converter stalled at ss and -40 C
  The standard-threshold self-biased input of cml2cmos stopped toggling on about 0.19 V peak at 4 GHz tank input. Its first two stages are lvt.

Clock buffer duty cycle
  The buffer's duty cycle spans 45 to 52% over the corners against a 1% target, and its output reaches only 1.56 V at ss and 125 C with a 0.35 V input. Two lvt third stages were tried: a 5.5/2.2 um stage gave 38.6% at tt and stopped at 125 C, and a 10/4 um stage with a matching driver did not toggle at 0.35 V. This is still open.

Frequency drift after start-up
  In the first loop run at tt the oscillator ran about 0.2% fast by the time of the phase step, so the phase error crossed zero at a steady 20 ps a cycle, overshot to -193 ps and had not settled after 40 REF cycles. The cause was VTAIL: as the cores start, the split tail gates' nonlinear capacitance pushes charge into the coil secondaries' centre tap, VTAIL rose by about 22 mV, and the high-resistance divider (about 14 kOhm on 9 pF) restored it with a time constant near 130 ns, moving the frequency by about 0.46 MHz per mV. The VTAIL divider is now high_po at about 0.9 kOhm, and the frequency settles within 0.1 MHz 40 ns after start-up.

Duty cycle of the clock buffer
  The first cut's duty cycle spanned 45.3 to 52.1% over the corners. A slow duty-cycle loop now averages the output through a resistor and a 392 fF capacitor, compares it with a divider reference, and trims the first stage's bias with a balanced current (49.9 to 50.9% over the corners and temperatures run). On the way, current pushed into the self-biased gate was cancelled by the self-bias loop until the correction was made balanced, a two-stage integrator rang near 16 MHz because the first stage's gain for slow bias changes is about 20, and the loop together with the cross-coupled pair oscillated at ss with a 0.35 V input, so the pair was removed. The output average and the duty cycle measured at half supply differ by 0.5 to 0.9% because of overshoot, so the reference sits 0.7% below half supply.

Slower drift from the varactor bias
  With VTAIL stiff, the free-running frequency still fell by about 0.55 MHz every 100 ns for hundreds of ns. Runs with the buffers or the dividers replaced by capacitors drifted the same way, so the cause was in the cores and the bias. The varactors' RF nodes shift their DC level as the swing builds up, and they were fed through about 114 kOhm from a VVAR source of about 19 kOhm, so the charge settled with time constants near 0.3 us. The varactor feeds are about 8 kOhm (high_po), which costs under 1% of tank Q, and VVAR's generator runs at sixteen times the current into one sixteenth of the resistance (about 1.1 kOhm, the same level and slope). The frequency now moves less than 0.2 MHz after 120 ns.

Master latch nodes above the supply
  In the vco bench at ff the first divider's master nodes mn and mp reached 2.022 V at 125 C (code 0 at 0.535 V) and 1.995 V at -40 C (code 0 at 0.85 V), against 1.95 V (commit b38db13). Their loads held the high node at the supply. When a clock device turns off, its pair's common source rises by about 0.4 V, and the gate-source capacitance of the conducting device lifts the node on its gate, which is the high one. The slave outputs carry the second divider's input and stayed 40 mV above the supply, while the master nodes carry no next stage and rose 0.1 to 0.13 V. A 32 fF MIM on each master node gave 1.921 V at ff and 125 C, but at ss and 125 C with a 3.42 GHz clock the master swing fell to 0.22 V. Each latch's two loads now hang from a shared resistor that carries the tail current, so the high level sits about a fifth of the swing below the supply. With 132 and 165 Ohm (values at ff and 125 C) the master nodes peaked at 1.939 and 1.917 V at ff and 125 C, but 165 Ohm still gave 1.945 V at -40 C, where the tail current is lowest. 188 Ohm gave 1.938 V there, and the divider keeps it. At ss and 125 C with 3.42 GHz in, the second divider starts by running free and falls into step 13.4 ns after the kick, against 9.3 ns with the old loads and 16.9 ns with 220 Ohm. The dummy's pair replicas hang from a copy of the resistor, so the dummy still loads the Q tank as the divider loads the I tank. These figures come from scratch runs of the vco bench's tuning deck in signoff's HSPICE-compatible mode. In the vco bench on commit 8626639 (schematic) the master nodes reached 1.941 V at ff (mn at -40 C, code 0 at 0.535 V), and the tuning table moved by -0.013% (tt) and -0.015% (ff) on average and by at most -0.028%, about 0.7 fF more on each tank node from the divider, dummy and buffer changes together. The model bench's divider deck, run alone as a scratch deck at ss and ff and at -40 and 125 C, still counted 15.9 to 16.3 tank cycles in the last FB half period.

Unloaded third-stage output in the buffer
  cn, the output of the n side's third stage, was left on its 2 fF wire load. The feedthrough from bn through the stage's gate-drain capacitance lifted it to 1.989 V at ff and -40 C (vco bench, commit b38db13). cn now carries a copy of the driver's gate load, a pfet and an nfet of the driver's sizes with their sources and drains on the rails, which took it to 1.955 V (the buffer alone, driven by a 3.45 GHz sine through 100 Ohm, scratch run).

Feedthrough above the supply in the last buffer stages
  At ff and -40 C out rose to 1.958 V and cp to 1.955 V (vco bench, commit b38db13), and every corner showed the same 65 to 70 mV above its supply. As the driver's gate rises, the driver's gate-drain capacitance, mostly the pfet's channel, pushes charge into out while the pfet still holds it high, and a standard nfet conducts only once its gate has passed about 0.5 V. cp takes the same kick from bp. These attempts were run on the buffer alone at ff and -40 C (3.45 GHz) and at ss and 125 C (3.28 and 3.42 GHz), where the buffer has the least speed to spare. A third stage of 4/1.45 um with 5 fF on cp took out to 1.942 V, but at ss and 125 C and 3.42 GHz the output gave runt pulses and its duty cycle fell to 28%. About 5 fF from cn to out, to cancel the feedthrough with the opposite phase, took out to 1.915 V, but the same capacitor coupled out's edges back into cn, which rose to 1.966 V, and at ss and 125 C out stopped 25 mV short of the supply. Cross capacitors from bn to cp and from bp to cn kept every node below 1.94 V at ff, but at ss and 125 C the buffer gave runt pulses at 3.28 GHz. A third stage split into two inverters, one for each driver gate and skewed so that each driver device turns off after the other has turned on, took out to 1.923 V, but its own outputs still reached 1.95 V, and at ss and 125 C the weak pull-down left the nfet gate at 0.62 V. The pull-downs of the third stage and the driver are now lvt at the same sizes, which shortens the time before the nfet conducts. The buffer alone then gave 1.939 V on out, 1.930 V on cp and 1.935 V on cn at ff and -40 C, and at ss and 125 C and 3.28 GHz its edges became faster (58.6 and 51.8 ps in place of 62.5 and 59.4 ps, 20 to 80%). Its duty cycle rose by 0.2 to 0.5% at the corners run (50.4 to 51.1%), because the duty loop's reference still allows for the old overshoot. In the vco bench's tuning deck at ff and -40 C (code 1 at 0.85 V) out reached 1.939 V, cn 1.937 V and cp 1.934 V. In the vco bench on commit 8626639 (schematic) out reached 1.941 V, cn 1.937 V and cp 1.936 V at ff, and out 1.859 V at tt, all at -40 C.

Divider clock from the full supply
  The TSPC divider alone on a supply 0.15 or 0.22 V below vdd, with the converter still on vdd, took its own stack nodes to 1.973 and under 1.95 V, but the converter's output swung to 1.937 V while a1 dipped below ground, so xp2a reached 2.040 V from gate to drain at ff and -40 C (scratch runs of the converter, divider and detector load behind both CML dividers, 3.2 GHz tank, in signoff's HSPICE-compatible mode). With the converter on the same drop the worst device was 1.968 V at 0.15 V and 1.914 V at 0.2 V. The converter now runs below vdd as well, so the divider's clock and its supply sit near the same level.

Detector outputs as the level shift
  With the detector's flip-flops, reset and first output stages on its local supply and its four output drivers on vdd, so that the pump saw full-swing inputs as before, the pump bench at ff (signoff sim, working tree before commit 02da0bc, extracted core) read 2.023 V from gate to source of xnir, REF's own overshoot at the pin, and 2.003 V between the pump's dnn and dnbn in the hand-over run. The static error moved from -0.68 to -5.28 ps and the output skew from -3.6 to -16.6 ps. The pump's first driver stage overshoots its supply by itself, so it moved to a local supply too, and the output drivers went back to the detector's own supply.

Pump drivers on a local supply before the retrim
  With the first stage of the pump's switch drivers on a local supply the balance gap at ff read 2.86 ps with a 2 kOhm drop and 3.05 ps with 1 kOhm, against 1 ps and against 0.43 ps before (pump bench at ff through signoff sim, working tree). The last stage, now driven from the lower level, switches the nfet sink switches and the pfet source switches later by different amounts. XMDA3 at 3.4 um in place of 2.8 gave 5.16 ps and at 2.0 um 0.36 ps, at about 3.5 to 4.6 ps a micron at ff and 7.3 ps a micron at tt. The first attempt's kick at tt read 2.11 mV against 2 mV (see REF overshoot into the detector on its local supply). XMDA3 is 2.2 um.

Switch gates lifted by the last driver stage
  With every other node of the detector and the drivers inside 1.93 V, the pump's switch gates dng, dnbg, upg and upbg still reached 1.956 to 1.960 V at ff and -40 C. The first stage's edge couples through the gate-drain charge of the last stage's pfet while that pfet is still on, about 5 fF at 27 V/ns into a few hundred ohms, and the same overshoot (upg at 1.968 V) was there before the local supplies. These were tried in scratch runs of the pump bench's aligned deck at ff. 9 to 38 fF of MIM on the four gates gave 1.952 V. The first stage's dnn pull-up at half width gave 1.945 V on dng and 1.964 V on dnbg. A 12 um pfet in place of 8 um gave 1.970 V on dng. 2 kOhm into each last-stage pfet's gate gave 1.915 to 1.924 V, but the gates then fell 0.06 V below ground as the nfet's own charge went unanswered, 1.952 V from vdd to dnbg in the pump bench. 1 kOhm gave 1.931 V and -0.044 V, and the drivers keep it.

REF overshoot into the detector on its local supply
  REF comes from two kit clock inverters at the full supply and rose to 2.018 V at ff, which no local supply removes. 22 and 32 fF of MIM on REF took it to 1.974 and 1.962 V (scratch runs). A 2, 3 or 4 kOhm resistor with 9 fF ahead of both input inverters took the gate to 1.957, 1.947 and under 1.947 V at ff, but at tt the kick rose to 1.55, 2.02 and 2.11 mV against 2 mV and the static error to -9.3, -11.5 and -13.4 ps, because REF swung to vdd and FB only to the divider's local supply, so the filter delayed FB more than REF. Thick-oxide (g5v0d10v5) input inverters with no filter took the gate overshoot off the thin devices, but their slow output lifted refb so that xpa1 reached 2.151 V at ff, and the static error read -17.1 ps at ff and -26.8 ps at tt, with the kick at 2.42 and 3.99 mV. REF is now divided to 0.9 of its swing (2 kOhm and 18 kOhm), close to FB's level, and both inputs pass 2 kOhm and 9 fF. The static error fell to 0.4 to 0.8 ps and the kick to 1.30 to 1.39 mV over the corners (pump bench, commit 0dbe0e9).

Slow FB edge from the divider's local supply
  In the loop bench at ss (commit 0dbe0e9) the transistor run's detector balance read -25.4 ps against 20 ps, so the run did not count as locked. FB's rising edge at ss took 84.5 ps over 20 to 80% of its swing against 41.3 ps on the full supply (scratch divider deck), because xp7 pulls up from 1.50 V. xp7 at 8 um with a wider xp6 and xn6 gave -20.1 ps. A diode-connected nfet in place of the bleed resistor, to draw less at ss, left the loop bench's step divider deck without an operating point at ss (source stepping failed). xp7 at 12 um, xp6 at 2.2 um and xn6 at 1.1 um gave -17.1 ps and every loop row met at ss (commit 67647f1).

Local supplies for the divider and detector
  The converter, the TSPC divider, the detector and the first stage of the pump's switch drivers each run from a local supply, a high_po drop resistor from vdd with a bleed resistor to ground and kit MIM decoupling, so the level is set before the first clock edge. The pump's last driver stage stays on vdd as the level shift, so the switch gates keep their full swing. The supplies need no bias. From the values their time constants are 0.5 to 4 ns, so they are up long before BIAS_EN takes effect (not simulated from power-up). The levels below are means over the active runs (scratch runs in signoff's HSPICE-compatible mode on commit 67647f1: the divider deck behind both CML dividers for the converter and divider, the pump bench's aligned deck for the detector and pump). The divider counted at every point, with a delay of 887 to 1,538 ps.

  .. list-table::
     :header-rows: 1

     * - Block
       - Drop and bleed
       - Decoupling
       - ff -40 C / 125 C
       - tt -40 C / 125 C
       - ss -40 C / 125 C
     * - TSPC divider
       - 2.4 kOhm, 24 kOhm
       - 484 um\ :sup:`2` (1 pF)
       - 1.678 / 1.669 V
       - 1.587 / 1.579 V
       - 1.501 / 1.493 V
     * - Converter
       - 1 kOhm, its own stages
       - 256 um\ :sup:`2` (0.5 pF)
       - 1.732 / 1.703 V
       - 1.662 / 1.627 V
       - 1.596 / 1.556 V
     * - Detector
       - 2 kOhm, 24 kOhm
       - 968 um\ :sup:`2` (2 pF)
       - 1.682 / 1.671 V
       - 1.595 / 1.586 V
       - 1.508 / 1.501 V
     * - Pump driver first stage
       - 1 kOhm, 24 kOhm
       - 1,936 um\ :sup:`2` (4 pF)
       - 1.773 / 1.765 V
       - 1.686 / 1.681 V
       - 1.598 / 1.595 V

  The detector's supply dips by up to 80 mV at the edges and the divider's ripples by about 50 mV. On commit 67647f1, through signoff sim with the extracted core and the other blocks as schematics, pump_stress read 1.947 V at ff (xmnor1 of the pump's enable logic in the hand-over run), 1.861 V at tt and 1.778 V at ss, and top_stress 1.947 V at ff (xmie1 of the pump's enable logic), 1.863 V at tt and 1.775 V at ss, with the divider at 1.914 V and the detector at 1.864 V at ff. Every other row of the pump and loop benches was met at the three corners: balance gap 0.09, 0.43 and 0.88 ps, static error 6.1, 6.9 and 10.2 ps, kick 1.30, 1.22 and 1.64 mV, and the transistor run's detector balance -4.6, -9.8 and -17.1 ps at ff, tt and ss. The up and dn pulses are longer (281 to 287 ps at ff and 580 to 589 ps at ss with the pins aligned, against 238 ps and 458 to 470 ps), and the power at tt is 40.66 mW against 40.4. The model bench on the same commit met its rows at tt and ff, with the jitter estimate at 1.009 and 1.202 ps against 0.931 and 1.166 ps in the CI run of commit b498477 (fom_stretch missed as before). No mismatch samples, crossings, model bench at ss, or vco and iq benches were run on these blocks.

Loop
----

Pump rebound in the first closed loop
  The first closed loop used the behavioural oscillator and divider with the transistor detector, first-cut pump and filter (tt, scratch run). The phase error fell from 96 to 57 ps and then grew to 124 ps. After each pulse pair the pump node fell about 16 mV and then rose about 18 mV over 600 ps, so the net step had the wrong sign in 39 of 40 cycles. The up-side switch of the first-cut pump switched slowly and its skewed drivers left charge on the output. The reworked pump switches in 6 to 23 ps and matches its charges within 2.3 fC, and the same loop on transistors then corrected in the right direction from the first cycle.

Bench waveforms with repeated times
  The loop runs at tt and ss locked (the phase error fell from 104 ps to within 4 ps in 18 REF cycles), but the bench stopped on reading its waveform file, because ngspice's default print precision wrote two equal times for steps finer than 0.1 ps late in the run. The benches now set twelve digits.

Wrong-sign kick at pump enable
  With the pump enabled 2 ns before the phase step, the first pulse pair moved the pump node up by 5.4 mV while the detector asked for a pull-down, because the pump's internal nodes recharge on the first pulses after CP_EN rises. The loop bench now enables the pump three REF cycles before the step. The kick itself is listed as open.

The loop at ff
  The loop bench did not finish at ff within its 45 minutes in the CI run: the 110 ns probe run of the whole top, which takes about 3 minutes with ngspice's default settings, ran for over 30 minutes under signoff's start-up file (HSPICE-compatible mode). The cause is not found yet. An earlier ff run also showed the operating-point search's second secant step extrapolating past the flat top of code 5's tuning curve, so the loop would have started 1.3% fast (3.241 GHz at 1.117 V). Both are open.



Settling run judged before it came to rest
  The settling run stopped 40 REF cycles after the step, where a 2 MHz loop still holds about a tenth of the step: at tt its final error was -10.8 ps and the worst of its last 8 cycles -12.1 ps, against a detector balance of -4.8 ps (loop bench through signoff sim, commit 815dcd0). It now runs 200 REF cycles, with the oscillator gain of a 30 mV secant at the operating point and the divider's measured delay, and at tt its final error was -0.3 ps (commit b1d6d93).

Detector balance is not where the loop rests
  Judged against the detector's balance, the error at which its net pulse width is zero, the settling run's last 8 cycles lay 3.8 to 4.2 ps away at tt and 5.2 ps at ff, although the run had stopped moving (commits 3610868 and b1d6d93 at tt, f4d89bf at ff), and 4.35, 3.02 and 4.68 ps at tt, ss and ff in the CI run of commit 125eb8b. The loop rests where the pump's net charge a REF cycle is zero. With the pins aligned in the pump bench that point lay 4.44, 3.95 and 4.86 ps from the detector's balance (commit 50e9ba2), of which the source against the sink current at the operating VCTRL explained only -0.72, -1.68 and -0.05 ps. The rest came from the switch drives. In copies of the aligned deck with 0 V sources in the two out switches the source's current pulse was 22.3 ps shorter than the detector's dn pulse and the sink's 26.3 ps shorter than up, while resizing the switches or adding 20 fF at their common nodes moved the gap by under 0.6 ps. The detector's dn output also carried 10 fF of pump input against 15 fF on up. The sink's input stage now has the source side's sizes (3 and 6 um) with its enable devices scaled to match, and the sink out switch's off edge (XMDA3) is trimmed from 3 to 2.8 um. In the aligned decks a trim of XMDA3 alone moved with device speed and could not meet every corner (0.11, -1.80 and 1.43 ps at 2 um), and the equal input stage alone left 3.21, 4.14 and 2.80 ps. Together they left 0.31, 0.52 and 0.47 ps. The pump bench prints the gap and its two shares, and row pump_balance_gap (at most 1 ps) guards it. The settling run then rested 0.26, 1.19 and 0.43 ps from the detector's balance at tt, ss and ff (loop bench through signoff sim on the pump of commit c4a0141, schematic).

Detector start from the operating point
  The loop bench starts the top from a forced operating point with the detector free, and in the first 5 ns at tt the detector's xnr1 reached 2.146 V (commit 3610868). The stress of the top is judged from 10 ns on, and the peaks of the start are printed apart.

Top's operating point lost at ff
  With the dummy's copy of both divider stages on the Q tank, the loop bench's whole-top deck at ff stopped with "source stepping failed" in the CI run of commit 09ab09f, and every loop row at ff gave no value. tt and ss converged. The sparse solver in place of KLU found the operating point of an op analysis of that deck, but not the transient's, which holds VCTRL by .ic, and the CI run of commit 7a566ff failed the same way. With 1 TOhm from every node to ground (rshunt), the transient's operating point was found by source stepping on either solver, while gminsteps and srcsteps of 200 or a gmin of 1e-11 did not help (scratch runs of those decks under signoff's start-up file). The whole-top decks now carry the shunt, about 2 pA a node, and keep KLU.

Crossings
---------

These entries come from `make crossings`, the pump, iq and loop benches run once through signoff sim at each crossing of the specification's ranges that CI does not run: ss at 1.71 V and -40 C (ss_cold), ff at 1.71 V and 125 C (ff_hot), ff with high resistors and capacitors at 1.71 V and 125 C (ff_rhigh), and ss with low ones at 1.89 V and -40 C (ss_rlow). The pump and iq runs and the loop runs at ss_cold, ff_rhigh and ss_rlow were made on commit b57961b, the loop run at ff_hot on commit 5bdecb4. Every iq run met its rows.

Charge balance away from the detector's at the crossings
  pump_balance_gap read 3.54 ps at ss_cold, 1.49 ps at ff_hot, 1.19 ps at ff_rhigh and 1.18 ps at ss_rlow, against 1 ps, and positive at each. At ss_cold the switching share was 7.48 ps and the current share -3.95 ps. The loop rests at the charge balance, so settling_rest at ss_cold read 2.34 ps from the detector's balance against 2 ps, while the rest from the charge balance was 0.65 ps. A narrower sink input device (XMDA3 at 2.4 in place of 2.8 um, on a copy) took ss_cold to 2.64 ps and tt to 1.30 ps, so no trim of that device meets both. The source switch is an lvt pfet and the sink switch a standard nfet, and their edges move apart with temperature. This is open under crossings.

Pump current with the passives against the devices
  With ff devices and high resistors the pump delivered 415.0 to 423.9 uA, and with ss devices and low resistors 572.3 to 622.4 uA, against 450 to 550 uA (design review R19). The loop still kept 63.0 and 64.7 degrees of margin at those crossings (loop bench). This is open under crossings.

Overshoot at ss with low passives
  At ss_rlow the detector reached 2.056 V (pump bench) and the TSPC divider's xp2c 2.127 V (loop bench), the same overshoots that pump_stress and top_stress hold open at ff. This is open under crossings.

Jitter budget
-------------

These entries come from the model bench's jitter estimate through signoff sim.

Bias noise on VVAR
  The first estimate gave 1.343 ps at tt and 1.561 ps at ss against 1.5 ps (commit 18069b4). VVAR biases the varactors' plates and so tunes the cores at the full oscillator gain, and its noise was 82 nV/rtHz at 1 MHz and 452 nV/rtHz at 10 kHz at ss, 76% of the jitter. It came from the bias core's diode, mirror and resistor through the replica and the follower. The follower's gate is now fed through about 40 kOhm of res_high_po with 5 pF of MIM to ground (200 ns), and its output stays low-impedance for the feeds' charge return. The estimate fell to 0.932 ps at tt, 1.012 ps at ss and 1.144 ps at ff, and the fitted tuning tables moved by at most 0.4 MHz and the start times by at most 1.5 ns (commits de004a8 to cedad15).

Bank switches over the stress limit behind the VVAR filter
  The filter on the follower's gate held VVAR near 0 V for the first 60 ns after BIAS_EN, while the cores started, and the tank's common-mode step drove the bank plates 75 mV below ground under switches whose gates sit at the supply. device_stress read 1.965 V at ff (xm8, a bank switch of core Q, gate to source, in the start from rest at -40 C) in the CI run of commit 2ca63e4, against 1.95 V. A scratch start from that run's deck without the filter kept the plates within 1 mV of ground. An nfet now shorts the filter from BIAS_EN until an RC copy of it (about 200 kohm and 2 pF) crosses an inverter's threshold about 280 ns later, past the slowest start and inside the 320 ns bias settle. In the same scratch start the plates then fell to 43 mV below ground, because the filter's capacitor still loads the bias while it starts. The bypass is off in steady state, so the filter and the jitter estimate are unchanged. With it the vco bench at ff read 1.944 V, from a buffer in a table run as before the filter, and the model bench at ss 1.010 ps of jitter (signoff sim, commit b498477).

Kicks that traded their steps
  Two kicks close in time can share their lasting phase steps through the slow transients that follow each, and at ss two kicks did, which moved the sensitivity's first harmonic by 37% between two runs. The kick furthest from the sensitivity's four-harmonic Fourier fit is dropped while it lies more than four robust deviations away, at most four times. With other fit choices the sensitivity's rms still moves by up to about a factor of 2, so the oscillator devices' share of the jitter carries about 3 dB of uncertainty. The shares of VVAR, the pump, the filter, the reference and the detector do not depend on it.

Figure of merit
  fom_stretch is missed at every corner: -157.2, -157.5 and -154.2 dB at tt, ss and ff against -172 dB, with VVAR's noise counted as the oscillator's. Without it the cores alone give -166.4 dB at tt, -167.5 dB at ss and -156.9 dB at ff, where the pair's flicker dominates at -40 C. It is a stretch row and gates nothing.

Drawn oscillator core
---------------------

These entries come from DRC, LVS and extraction of layout/vco_core.py through signoff, and from the core bench.

Cuts off the grid
  Each contact and via was rounded to the grid on its own, which gave 0.165 and 0.195 um cuts (licon.3, ct.2, via2.1a). Every cut array now starts on the grid.

Unjoined halves of the top source
  The top source is drawn as two mirrored halves, and LVS found 7 pfet_01v8_lvt against 5 because the halves of source_mid were not joined. They are joined on met4 over the centre.

Bank vias under the MIM
  The bank's via2 pads sat under capm (Magic capm.8). They moved to a tongue of the bottom plate outside capm.

P diffusion far from an n-tap
  Magic's LU.3 found the middle of the 28 um cascode fingers more than 15 um from any n-tap (120 errors). An n-tap strip between the rows left 63, and columns beside the centre devices 30. Each cascode half is now split into three parts with n-tap columns between them.

Finger-per-device extraction
  Magic extracts every finger as a device of its own, 655 MOSFETs a core against 24 in the schematic, and a time point cost about 14 times the schematic's (core bench at tt, 384 against 24 s of CPU for the same 9,618 points). The vco bench on that netlist ran into its own time limit. The loop's configuration now simulates the extracted netlist with its parallel fingers merged back into multi-finger devices (layout/merge_fingers.py), which keeps every wiring capacitor. Merged, code 0 read 3.43519 GHz at tt against 3.42555 GHz finger by finger (0.28% higher) for 22.9 s of CPU. The drawn core's own configuration keeps Magic's netlist.

Bands lowered by the wiring
  Extraction put 215 and 219 fF on outp and outn (78 fF of it to the varactor plates, 35 fF between the tank nodes), 32 fF on each secondary gate and 537 fF on the centre tap, against estimates of 15, 20 and 20 fF. Code 0 at VCTRL 0.40 V fell by 5.76% at tt and 5.26% at ss (core bench, commit d4028e7). The fixed capacitor shrank from 14.55 to 12.8 um, which put code 0 at 3.5653 GHz at 125 C against 3.5645 GHz on the schematic with its wire estimates (core bench at tt, commit 150c482, merged extraction).

I/Q outputs
-----------

These entries come from the iq bench through signoff sim, on the schematic core.

Q short of 90 degrees
  At tt the outputs stood 1.744 degrees from quadrature (commit 8c2f8dc). The divider's clock inputs load each I tank node with 45.2 and 45.6 fF at 3.2 GHz, and the dummy loaded each Q node with 43.4 fF. With a dummy on both tanks, or with neither, scratch runs put the cores at exactly 90.000 degrees. A MIM of about 3 fF on each dummy clock gate brings the Q load to 45.4 fF, and the error to 0.073 degrees at tt (commit 989fe1f). The trim does not track every corner exactly, and Q then stands 0.26 degrees short of 90 at ss and 0.95 beyond it at ff.

Dummy load that followed the divider at tt only
  Without mismatch, CK90 stood 1.02 degrees beyond quadrature at ff and -40 C (error 1.098 degrees), 1.31 to 1.42 beyond at ss and -40 C (error 1.562), 0.48 to 0.49 short at ff and 125 C (error 0.580) and 0.25 to 0.28 short at ss and 125 C (error 0.448), against 0.09 to 0.14 beyond at tt (error 0.237) (commit 6d7e7d8). The dummy copied only the first divider's clock input, with fixed pair replicas in place of the latches and a MIM trim set at tt, so its load on the Q tank did not follow the switching divider over process and temperature. Earlier runs at ff, whose worktree was not kept, had read 0.097 to 0.105 degrees with that dummy on both tanks, 0.097 with no divider on either and 0.10 with the whole divider chain on both. A copy of cml_div2 on Q whose outputs drove a passive copy of the second stage's clock input (its couplings, bias resistors and four clock gates carrying no current) read 0.255 degrees at ff and -40 C, with CK90 now 0.14 to 0.18 degrees short (uncommitted netlist on commit 6d7e7d8).

  A copy of both stages, the second on a new bias output ib_dummy2 mirrored from vbp as the divider's are, brought CK0 to CK90 within 0.08 degrees of 90 at every corner and at both temperature extremes (error 0.104 degrees at ff and -40 C, commit 2456309). As two instances of the dividers it put their definitions twice into the vco bench's cells, and the stress check stopped the bench, so the stages are copied device by device (commit fa9d88a, the same figures at ff). The vco bench at ff then read every row met, but the bank switches of both cores reached 1.947 V in the cold start against 1.933 V before (device_stress 1.9469 V against 1.9438 V, commit fa9d88a against 6d7e7d8). The extra gate on vbp slowed the beta multiplier's start, and VVAR stood at 0.022 V against 0.042 V when the cores had started. A scratch rerun of that start deck with an ideal 50 uA in place of the new mirror read 1.934 V. Sharing the first stage's reference with the second stage's tails and clock bias, with no new output at all, read 0.346 degrees at ff and -40 C, CK90 0.22 to 0.25 beyond (uncommitted netlist on commit 15d1527).

  ib_dummy2 now mirrors the flat sum (commit 5934ece). The error is 0.109 degrees at ff and -40 C, 0.101 at ff and 125 C, 0.180 at tt, 0.188 at ss and 125 C and 0.227 at ss and -40 C, with CK0 to CK90 within 0.08 degrees of 90 in every run. What remains is a shift of CK180 and CK270 together against CK0 and CK90, which the dummy does not touch. The vco bench meets every row at tt, ss and ff, and device_stress reads 1.944 V at ff on a buffer as before. The dummy draws 3.60 mW at ff and -40 C against 1.73 mW, and the iq deck 44.65 mW against 42.68 mW (39.69 against 37.93 mW at tt). The loop bench at tt reads 42.14 mW (row power), with top_stress still set by the TSPC divider at 2.018 V and the dummy's worst device at 1.832 V beside xdiv1's 1.831 V.

Buffer delay mismatch over the I/Q limit
  In the 20-sample run at tt the worst sample was 6.178 degrees and 4 samples were over 3 degrees (commit 8c2f8dc). The saved waveforms put the buffer's delay mismatch at 0.96 ps sigma and the cores' own I-to-Q phase at 0.58 degrees sigma. A Monte Carlo of one buffer over 16 seeds gave 1.051 ps, led by the first-stage nfet (0.48 ps), the second-stage pfet and third-stage nfet (0.38 and 0.36 ps) and the duty-cycle loop's devices (0.24 ps each). In that Monte Carlo the loop at 4/4 with its mirror at 2/2 and a 4/0.3 third-stage nfet gave 0.995 ps, the first-stage nfet at 2/0.7 alone 0.836 ps, the first stage with the loop 0.730 ps, a 7.5/0.5 second-stage pfet 0.749 ps with 30 ps more delay, and a 10/0.7 one left the loop unsettled. The first-stage nfets are now 2/0.7 and the loop's devices 4/4 (0.705 ps), and the worst of the 20 samples at tt was 2.835 degrees (commit 0e71bc7). On the extracted core the worst sample rose to 3.237 degrees (CI run of commit 713a113). In the same one-buffer Monte Carlo, twice the width at the same length in the first three stages gave 0.513 ps, and the 20 samples' worst fell to 2.635 degrees, but the stronger third stage drove the driver's gate faster and its feedthrough lifted xbuf270.xmn4 to 1.952 V at ff, over the stress row (vco bench through signoff sim, uncommitted netlist on commit 713a113). Twice the width in the first two stages alone gave 0.490 ps with the third stage unchanged, and the worst sample was 2.944 degrees with device_stress at 1.944 V at ff (commit 0d12b30), which is kept. A doubled third stage would also need a slower driver gate edge. Later attempts to cut the spread further (the entries below) did not hold up in the iq bench at ff, and these sizes stand.

Buffer delay spread by device
  A scratch bench through signoff sim drove one buffer with an ideal differential sine at each corner's tank amplitude and common mode (0.454, 0.496 and 0.418 V a side at tt, ff and ss, read from the iq bench's corner runs) into 50 fF, and offset the gate of each device in turn by its one-sigma threshold mismatch from the kit's coefficients. On the sizes of commit 6d7e7d8 the summed spread of the rising edge was 0.527 ps at tt, 0.390 ps at ff and 0.677 ps at ss. At ss the third-stage nfet led (0.396 ps), then the second-stage pfet (0.372 ps), the first-stage nfet (0.221 ps), the driver nfet and third-stage pfet (0.164 and 0.160 ps) and the loop's four devices (0.11 ps each). A Monte Carlo of four buffers over 20 seeds at ff gave 0.35 to 0.40 ps a buffer and 0.56 to 0.64 degrees a deviation, as the sum predicts. The first stage is slow: at ss ap swings only 0.45 V and lags gp by 94 degrees, and the second-stage pfet switches on that edge at low overdrive.

Where the ff spread comes from
  In the iq bench's 20 seeds at ff on commit 6d7e7d8 with the extracted core (deviations 1.35 to 1.42 degrees sigma), the cores' own I-to-Q phase, read from the tanks' differential zero crossings, had a sigma of 0.976 degrees, and the difference between the I and Q buffers' delays 0.568 degrees, with a covariance of 0.29 square degrees between the two. The two buffers on one tank differed by 0.623 degrees, about 0.44 degrees a buffer, which agrees with the scratch Monte Carlo. The rest of the buffer part follows the cores: the I and Q tanks' amplitudes differ by 8.1 mV sigma, and at ff a buffer's delay moves by 30 fs a millivolt of amplitude. The cores' own share alone is above the aim of 0.8 degrees sigma at ff, so the buffers cannot bring the deviations there by themselves. A buffer's input capacitance spread, 7 to 14 aF in the same sensitivity bench, is far too small to move the cores' phase.

Stronger first stage against the delay spread
  With the first stage at 10/0.35 and 8/0.5, a 14/0.35 second-stage pfet, a 4/0.3 third-stage nfet, a 7/0.21 driver nfet, an 8/8 loop pair on an 8 x 8 um filter capacitor, and the inn side cut to its first stage with its second stage as gate load only, the summed spread fell to 0.372 ps at tt, 0.293 ps at ff and 0.464 ps at ss, at 2.68 mW a buffer at tt against 2.46. Each input then loaded the tank with 25.5 fF at 3.2 GHz against 19.8 fF, the ff operating point moved from code 5 to codes 3 and 4, and the 20 ff seeds' deviations rose to 1.85 to 1.89 degrees sigma, worst sample 4.379 degrees (commit ef5778e). The two buffers on one tank differed by 0.437 degrees, but the cores' own I-to-Q phase rose to 1.379 degrees sigma on the same core draws, so the cores' spread depends on their operating point.

Later stages and loop resized for matching
  With the first two stages as before and the rest as above (0.360 ps at ff and 0.582 ps at ss, and about 0.5 mW less a buffer), the 20 ff seeds read 1.48 to 1.57 degrees sigma, worst sample 4.607 degrees (commit 224faaf). The cores' phase was unchanged (0.975 degrees) and the buffers on one tank differed by 0.458 degrees, but the I and Q buffers by 0.689 degrees, because the slower chain (13 ps more delay) moved by 41 fs a millivolt of tank amplitude against 30. The last windows of each run still moved by 0.02 to 0.04 degrees, because the larger pair's gate on fo slowed the loop. In the vco bench at ff the 7/0.21 driver nfet's feedthrough lifted xbuf180.xmn4 to 1.9575 V, over the stress row (406.8 s of CPU, 180,080 points). The buffer went back to the sizes of commit 6d7e7d8 (commit 9e0f5cf).

Other buffer sizes in the sensitivity bench
  Each at ss against 0.677 ps: a 14/0.5 second-stage pfet with the old first stage gave 0.720 ps, because it loaded ap and the third-stage nfet's share rose to 0.454 ps. An 8/0.35 one after the stronger first stage gave 0.576 against 0.531 ps. A 7.7/0.21 third-stage pfet left the loop unsettled after 100 ns. The whole loop at 8/8 on the old capacitor gave 0.647 ps but slowed the loop. Feed resistors of 218 kOhm, for three times the loop gain, gave 0.326 ps, but the loop rang with a period near 60 ns and settled only after about 120 ns, because the feed resistor and the gate's capacitance put a pole near the loop's bandwidth. Three times the tail current on three times the filter capacitance gave 0.442 against 0.464 ps, with the edge still moving 0.18 ps between the last two 10 ns windows. The inn side's third stage and driver load drive nothing and cost about 0.46 mW a buffer at ss, but cutting them was run only together with the resizing above.

Band bits stepped by piecewise-linear sources
  The iq bench's table of the codes at the hold level first drove each band bit from a piecewise-linear source of its whole level. At ff and -40 C the operating point before that run failed in gmin and then in source stepping. Each bit is now a DC source of its first level in series with a step source that starts at zero, and the same deck finds its operating point by source stepping (iq bench through signoff sim at ff, extracted core, before commit f08a135).

Time points locked to the cycle of the high end
  The iq bench's runs stepped at 50 steps a cycle of 3.28 GHz. At the lock window's high end at ff and -40 C the cores ran at 3.278 GHz, so the time points fell at nearly the same place in every cycle, and the phases of successive 5 ns windows swung by up to 0.12 degree with a period of about 10 ns. The run was taken as unsettled at 40 ns and ran on to 80 ns. At 0.98 and 0.95 of that step the same point's windows moved by at most 0.04 degree from one window to the next after 40 ns, without the swing (iq bench and a scratch copy of it through signoff sim, extracted core, commit f08a135). The bench now takes 36.5 steps a cycle of 3.28 GHz, half-way between whole numbers.

Twice the step in the iq runs
  At 25 steps a cycle of 3.28 GHz the ff corner run took 31,159 time points against 42,118 at 50, but its error moved from 1.0985 to 1.1699 degrees and the Q-first windows wandered by about 0.05 degree from window to window. At 33 steps it took 33,373 points and moved the error to 1.1214 degrees (scratch copy of the bench through signoff sim, extracted core, commit 6d7e7d8). The bench now runs at 36.5 steps, at which every phase of the tt corner run moved by 0.02 degree or less against 52.6 steps (the bench and a scratch copy of it through signoff sim, extracted core, commit fa52b6b).

Code steps with a carry held 4 ns
  The iq bench's table of the codes at the hold level held every code step 4 ns, from ff readings in which each 1 ns window after 1 ns lay within 0.01% of a 7 ns hold. At ss and 125 C the steps that change two or three band bits at once (1 to 2, 3 to 4, 5 to 6) dropped the swing by up to 7% (code 4: 0.711 V in the first nanosecond against 0.761 V at 4 ns), the swing check stopped the bench, and code 4's frequency still fell by 0.03% over its last 2 ns. The single-bit steps had settled. The steps with a carry are now held 7 ns (iq bench through signoff sim at ss, extracted core, commit 1536c40).

Operating point from one stepped run, again
  The iq bench now reads loop.operating_point's two probes of a code in one stepped run, a cut that CI over its budget on two cores dropped before, because the lock window's ends add about 35,000 time points to every corner run and the samples pay for them. At tt the two samples' operating points moved from 0.7737 and 0.7767 V to 0.7833 and 0.7865 V, and their errors from 1.487 and 1.686 degrees to 1.517 and 1.765 at 52.6 in place of 50 steps a cycle of 3.28 GHz, and to 1.506 and 1.753 at the bench's 36.5 (scratch copies of the bench at commits 6d7e7d8 and 85d4d73 through signoff sim, extracted core). A sample took 17,779 time points before, 14,304 with the stepped operating point and 11,131 at 36.5 steps. Sample 2 still moved by about 0.035 degree a window between 60 and 90 ns, so part of the difference may lie in how far it had settled.

Tank mismatch behind the cores' own I-to-Q spread
  At ff the iq bench's 20 samples put the cores' own I-to-Q phase (the tanks' differential zero crossings) at 0.976 degree sigma. A scratch bench ran both extracted cores and the bias at code 5 and 0.83 V, kicked I first as in the iq bench, and read that phase over 50 to 60 ns with one device of the I core offset at a time (threshold for MOSFETs, area for MIMs, by the kit's mismatch coefficients). The phase per one sigma, with the top's buffers and dividers on the tanks, was 0.30 degree for the fixed capacitor xcf0 (0.037% of its area), 0.14 for each varactor xvp and xvn (0.34 mV), 0.045 for each of the 10 bank MIMs switched in at code 5, 0.057 and 0.059 for xm1 and xm2, 0.016 for each varactor coupling MIM, 0.004 for each split tail and under 0.001 for a bank switch. Offsetting either device of a pair moved the phase the same way, so the spread comes from detuning one core against the other, not from asymmetry inside a core. These figures come from five-sigma offsets. With matched 40 fF loads in place of the buffers and dividers they agreed within 0.006 degree, and the pair's, a varactor's and xcf0's did so at one and at minus five sigma as well.

  The current path is not linear. At one sigma the bias's xout_core_i moved the phase by -0.079 degree, and xreference, xsource_diode, xcopy and xsource of the core's own mirror by 0.01 to 0.03. With the matched loads the same offsets gave +0.090 for xout_core_i and -0.11 for xsource_diode, and five sigma of xout_core_i gave -0.007 degree a sigma one way and +0.21 the other. Taking the Q core's devices as equal to the I core's, the devices above give 0.58 degree over both cores, against 0.664 degree sigma from 20 samples of the same deck and 0.464 with the matched loads (scratch bench through signoff sim at ff and -40 C, extracted core, commit 23cc950). The sum leaves out the bank's off units, the resistors, the cascodes and every mismatch parameter other than threshold and MIM area. The buffers' and divider's inputs add about 0.47 degree on the tanks, and the rest of the 0.976 was not separated (the iq samples ran at their own operating points, code 4 in half of them). Of the cores' own variance the MIMs carry about two thirds (0.33 degree a core), the varactors a quarter, and the pair and the current path about 5% each.

  One core's xcf0 offset by 0.037% of 0.33 pF detunes its tank by about 49 ppm (2 nH across the tank at 3.195 GHz) and moved the phase by 0.30 degree, so the phase is about 54 times the tanks' relative capacitance difference. In the usual analysis of coupled LC oscillators this ratio is of the order of the tank's Q over the coupling strength, which puts the coupling near 0.2 of the core current for the coil's Q of 10. No cheap change was found. A MIM's relative mismatch falls only with its own area, so at a fixed tank capacitance the MIMs' share is the same however the capacitance is split. Halving it needs four times the tank capacitance at a quarter of the inductance, and about four times the core current for the same swing. Twice the coupling strength halves every tank term, but it raises the phase noise, because the tanks then run further from resonance, and it needs wider split tails, which load the tank and narrow the tuning range. Four times the varactors' area halves their share, at the cost of Q at a longer channel or of range at a wider one. A bias output mirror of four times the area would halve a term of about 5% of the variance, so it was left alone.

Benches
-------

Tuning table read before the varactor bias settled
  The first oscillator bench stepped VCTRL every 5 ns and read the last 2.5 ns. A step moves the varactor's RF node by about a third of the step through the varactor itself, and that node returns through its 8 kOhm feed and VVAR with a time constant near 26 ns, so the table read up to 0.9% off. At ff and -40 C code 0 at 0.85 V read 3.6644 GHz against 3.6337 GHz held from the start (scratch run, 195 ns), and the step from 0.40 V still left 0.11% after 58 ns. Code steps disturb VVAR as well: the bank switches inject charge through their 114 kOhm bias resistors, a step that turns on four units lifted VVAR by 15 mV, and in a run that stepped the codes at one VCTRL code 7 read 0.2% high after 12 ns. Every point of the table was then made its own start with code and VCTRL held. Once the feeds were made faster, each code's table went back to one run stepped up through VCTRL, with 9 ns at each value (Oscillator bench over its budget).

Start-up drift of a held point
  A point held from its own start still drifts as the swing builds up and VTAIL and the varactor nodes find their oscillating levels. In scratch runs the reading 4 to 8 ns after the start was 0.04% low at ff and -40 C and 0.34% low at ss and -40 C (code 0 at 0.40 V), and only fell within 0.05% after 20 to 30 ns. In a scratch run at ff and -40 C, presetting VTAIL, VVAR and the varactor and bank nodes to their oscillating levels with .ic did not shorten it. Each point is run for 24 ns and settled from three 4 ns windows at its end, and the point that moved most in its last window is run for 100 ns as a check.

Second operating point in one ngspice session
  Reading several points in one ngspice run with alter and a new tran left the second operating point on a wrong solution (tank nodes at -1.4 V at the start, 7 V between device terminals). Every point now follows a reset, which rebuilds the circuit before its alter and tran.

Peak voltages mixed with ngspice notes
  ngspice writes its notes to the error stream, and one of them landed inside a printed peak voltage, so a value could not be read. The peaks are written to a file of their own for each run.

Transient operating point at ff
  The unfinished ff run was spent in ngspice's transient operating point, which simulates the whole top for up to 10 us before the first time point. Newton and both gmin methods fail on the top at ff and -40 C, and source stepping then failed at some codes and control voltages (code 5 at 1.08 V, and every code at 1.30 V). Two things stopped it: nodes fed only through xhigh_po resistors (Divider and buffers, "Operating point singular at ff"), and the bench's .ic holding up and dn low, which fought the detector's outputs while the supplies were stepped. With the resistors linear and the detector left free, the top's operating point was reached on every code at 0.40, 0.85 and 1.30 V (and at 1.073 and 1.08 V on code 5) by source stepping at ff and by gmin stepping at tt and ss (scratch runs of the loop bench's top deck with the detector free, on the cells of commit 4277238). The loop bench locked at ff on code 7 at 0.815 V (commit eef5f04).

Search past a flat tuning curve
  The operating-point search took VCTRL from a line through two probes, and at ff its second step went past the flat top of code 5's curve. The search now runs any VCTRL more than 0.1 V beyond its probes before using it, takes the target only between two runs, and moves to another code by the band step (about 1.8%) when they do not bracket it. Because the tuning curve flattens towards both ends of the control range, a line that leaves the lock window before the target also marks a code that cannot reach it, so such a code is left without a run. At ff the preset code 3 ran at 3.377 GHz at 0.95 V and the search reached code 7 in four runs. REF now takes its period from FB at the end of the pump-off part of the run, so a residual frequency error of the operating point no longer becomes a phase ramp. Each tuning run costs about 50 s of CPU at ff, and at ff the run past the probes of code 3 (1.139 V) only showed that code 5 was needed, which the band step had already named. The band step is now taken first, and a point past the probes is run only when the band step names the same code.

Error before the step from the enable kick
  With REF aligned with FB and the pump enabled five cycles before the step, the landed pump's enable kick moved VCTRL by 6 to 7 mV in those cycles, and the error before the step reached -12.2 ps at tt, -29.1 ps at ss and -18.4 ps at ff (loop bench, commits 9c60990 to 179e3d1, schematic). The kick is removed in the pump itself (Pump, "Kick at pump enable").

Detector offset against the lock rule at ss
  At ss the loop settled to -2.7 ps, but in 9 of the 40 cycles after the step the error lay between -5 and -6 ps while the detector's up pulse was still 4 to 5 ps wider than its dn pulse (loop bench at ss, commit 179e3d1, schematic). The net pulse width crosses zero near -10 ps of error at the pins, because the detector's REF and FB paths differ by about 10 ps, and the loop settles where the pump's charge balances, about 4 to 7 ps of net width. The lock rule counts those cycles as corrections of the wrong sign, so the run is not locked. The rule now judges each correction's sign about the detector's balance, the error at which a line fitted to the net pulse width against the error over the 40 cycles after the step crosses zero, and a balance more than 20 ps from zero is not lock. The balance read -5.95 ps at tt and -9.76 ps at ss, and neither run then had a cycle of the wrong sign (loop bench, commit 2cb5c8d, schematic).

Cost of the closed-loop run
  With REF aligned 220 ns after the kick, the closed-loop run at tt took 112,990 time points and 2,135 s of CPU (18.9 ms a point on a machine running six to eight simulations), and the whole loop bench with its model comparison 2,282 s (commit 2cb5c8d). The oscillator that settles within about 20 ns allowed alignment at 100 ns, and the run then took 92,530 points and 1,751 s at tt and 93,905 points and 1,920 s at ff, with 1,906 s and 2,194 s for the whole bench (commit 70e4ccf). Both are over 30 CPU-minutes a corner, past which the specification's two-run form replaces the whole-transistor run. The bench now uses that form (Two-run form of the loop bench).

Two-run form of the loop bench
  In the CI run of commit b38db13 the loop bench took 1,781 to 2,161 s of CPU a corner, and its closed-loop run of the whole top 1,577 to 1,835 s (602 ns and 93,892 points at about 18 ms each at ff). About 175 ns of that run came before the step (100 ns with the pump off, about 15 ns to align REF and 5.75 REF cycles in lock) and 405 ns after it, and the tuning runs and small decks took about 250 s. The 40 cycles after the step alone cost about 1,300 s at ff, so no cut before the step could bring the whole-transistor run under 20 minutes, and ending it sooner would judge lock before the loop settles (at ss the error was still -15.3 ps at cycle 21). The pump-off part cannot shrink much either. The cores' start pulls VCTRL down by 33 to 46 mV, which returns through R1 with a time constant near 20 ns, and REF takes its period from FB at the probe. On the waveforms of that run a probe at 70 ns would have left the period 0.7 to 2.3 ps a cycle from its settled value, against 0.03 to 0.5 ps at 100 ns, and a geometric extrapolation of three FB periods missed by up to 7 ps.

  The bench therefore runs the specification's two runs. The settling run has the bias, detector, pump and filter on transistors around a behavioural oscillator and divider, fitted in the same bench run. The oscillator is the line through the bench's tuning runs on the chosen code, VCTRL carries the varactor gates' capacitance at 2 MHz from an AC run of both cores at the operating point, and FB is a ramp with the median rise time of the transistor run's FB edges. The divider's delay is left out, because REF is aligned with FB. The settling run starts in lock, takes the 100 ps step and runs 40 REF cycles, and it is judged by the rule of the whole-transistor run: 32 oscillator cycles and an error within 20 ps in each of the last 8 cycles, and every correction of the right sign about the detector's balance. The transistor run is the whole top as before, with one REF cycle in lock before the step and ten after it. It must count 32 oscillator cycles in every cycle after the step, and every correction must have the right sign about its own balance. locked needs both runs, power_mw is the transistor run's last 10 REF cycles, and step_error_pct compares the model with the transistor run's ten cycles.

  At a 25 ps step limit and ngspice's default tolerance, the settling run's errors after cycle 20 moved by 2 to 3 ps against a run at 10 ps, because the pump's net charge a cycle was integrated too loosely (Pump, "Integration error in the net charge"). At reltol 1e-4 and 25 ps it agreed with the 10 ps run within 0.3 ps, for 99 s of CPU against 187 s (scratch runs of the settling deck at ff). The tuning runs now last 24 ns in place of 32 ns and read 0.02 to 0.06% below the 16 to 32 ns window of the same runs, and REF's first edge is the first FB edge at least 1 ns after the probe.

  Two runs of this form at ff on uncommitted versions of the bench took 1,294 and 1,280 s of CPU. The transistor run took 830 and 839 s (40,478 and 37,239 points, with two REF cycles in lock before the step in the first), the settling run 129 and 116 s, and each model comparison about 30 s. The model then followed the transistor run within 3.2 and 3.4% of the step and the settling run within 2.3% over its 40 cycles. The second comparison was dropped for its cost, and a run past the probes is now skipped when the band step names another code (Search past a flat tuning curve).

  The committed form at ff (loop bench through signoff sim, commit be86f38, schematic) is compared below with the whole-transistor run at ff in the CI run of commit b38db13.

  =====================================  ===================  ==================================
  Figure                                 b38db13, one run     be86f38, two runs
  =====================================  ===================  ==================================
  locked                                 1                    1 (settling and transistor runs)
  worst of the last 8 cycles (ps)        -11.3                -12.9 (settling run)
  balance of the detector (ps)           -3.7                 -3.2 (settling), -4.4 (transistor)
  power_mw                               41.9                 41.9 (transistor run)
  step_error_pct                         3.18 (40 cycles)     3.35 (transistor run, 10 cycles)
  CPU of the transistor run (s)          1,835                745 (37,239 points, 20 ms each)
  CPU of the settling run (s)                                 106 (22,964 points)
  CPU of the whole bench (s)             2,161                1,063
  =====================================  ===================  ==================================

  The transistor run counted 32.01 to 32.03 oscillator cycles a REF cycle, its error fell from 99.7 to 29.8 ps over the ten cycles with no correction of the wrong sign, and the settling run reached -13.3 ps at cycle 30 and -11.3 ps at cycle 39. The bench took about 18 minutes of wall time.

  At tt and ss the same commit locked as well (loop bench through signoff sim, schematic). The whole bench took 783 s of CPU at tt (two tuning runs, 588 s in the transistor run, 111 s in the settling run) and 1,093 s at ss (six tuning runs, 695 s and 115 s), with power_mw 37.5 and 33.6 and step_error_pct 3.29 and 3.25. The settling run undershoots further than the whole-transistor runs of the CI run of commit b38db13: its worst of the last 8 cycles was -12.7 ps at tt, -16.4 ps at ss and -12.9 ps at ff, against -8.4, -11.2 and -11.3 ps. The cause was not separated. The behavioural oscillator takes the gain of the line through its two tuning runs and the gates' capacitance at one frequency, and its divider has no delay, so each is a candidate. At ss this leaves 3.6 ps to the 20 ps of the lock rule.

Undershoot at ss before the oscillator settled
  At ss on the oscillator before commit df120cc, with REF aligned 220 ns after the kick, the loop corrected the step with no cycle of the wrong sign but undershot to -23.4 ps and still read -21.7 ps in the last 8 cycles, so it was not locked (loop bench, code 0 at 1.034 V, commit 2cb5c8d). The error before the step still moved by about 0.4 ps a cycle. On the oscillator that settles within about 20 ns, the ss run chose code 1 at 0.852 V, undershot to -14.0 ps and locked with -10.0 ps worst over the last 8 cycles (commit 70e4ccf). Both the oscillator and the operating point changed between the two runs, so the share of each in the fix was not separated.

Model gain at ss read from drifting points
  At ss on the oscillator before commit df120cc, the model's step differed from the transistors' by 45.7 ps in cycle 15, so step_error_pct read 45.7% (loop bench, commit 2cb5c8d). The loop ran on code 0 at 1.034 V, above the loop's own tuning runs at 0.75 and 0.95 V, so the comparison measured its own points at 0.984 and 1.084 V and read -129 MHz/V there, against -363 MHz/V from the loop's runs. The transistor loop crossed zero error 13 cycles after the step, and its VCTRL fell about 11 mV while the error shrank by about 9 ps a cycle, which puts its gain near 250 MHz/V, while the model at -129 MHz/V was still at 38 ps in cycle 15. Both sets of points came from short runs of a core whose frequency was still moving by tenths of a percent. At tt, where the loop's runs bracket the operating point and are handed to the comparison, it read 4.95%.

Tank kick from the supply
  The loop bench and the tuning module held one tank node at VDD plus 10 mV at the start. The re-centred cores rest near 0.78 V at tt, so the hold became a kick of about 1 V, and the tuning module's 24 ns points stopped on a tank swing that was still moving (0.861 to 0.884 V, tt, commit 4fd9c68). The loop bench now starts the cores with a 60 fC current pulse into one tank node and takes its operating point from its own 32 ns runs.

Start-up drift of the re-centred cores
  On the merged design the first tt run did not lock (error down to -147 ps, commit f137f4c). At the 90 ns probe FB's period still shortened by about 0.02% a cycle. A 200 ns run of the cores alone (tt, code 3 at 0.757 V, scratch run) showed VVAR dipping from 0.282 to 0.272 V as the swing builds and recovering over about 200 ns, which took the frequency from 3.194 to 3.223 GHz. In lock, a drift of 0.1 MHz a REF cycle needs about 100 ps of phase error, because C1 has to follow it. The pump-off part of the closed-loop run is now 220 ns, and the tt run then locked with -6.3 ps before the step and -18.1 ps worst over the last 8 cycles (commit e60b51e). The drift itself belongs to the oscillator and its bias.

Held point chosen by its last step
  The held check took the point that moved most in its last window. In scratch runs of the bench's held deck for 80 ns (tt, commit 2a79434), code 0 at 0.40 V moved most, and its three 4 ns windows at 24 ns extrapolated to within 0.02% of the held value. At 125 C code 7 at 1.30 V approached with a time constant near 20 ns, which three 4 ns windows do not extrapolate, and its 24 ns reading stayed 0.10% below the held value, so the check passed a table that was off by the whole limit at another point. The held point is now the one whose last window lies furthest from the value its windows approach, with a slow approach projected at a step ratio of at most 0.95.

Oscillator bench over its budget
  The bench simulated about 2,800 ns a corner of both cores with bias, buffers and divider input: every tuning point for 24 ns at a 5 ps step, two points at each temperature extreme held for 80 ns, and two 200 ns starts from rest. An earlier ff run, on the core before it was re-centred, took 84 minutes and 5,059 s of CPU. Each extreme now holds one point for 40 ns, read in two 4 ns windows. Every point above 0.40 V runs at 50 steps a cycle of the same code's point at the next lower control voltage, about 5.6 to 7 ps in place of 5 ps, and each point's own windows are checked against that rule. The points run for 22 ns, read in three 2 ns windows. On the cores of commit df120cc, scratch runs of the held deck for 80 ns at ss put code 0 at 0.40 V and code 7 at 1.30 V, at both extremes, within 0.052% of their held values at 22 ns and within 0.090% at 20 ns, the slowest being code 7 at 1.30 V and 125 C. The starts from rest keep their 200 ns, because at ss and 125 C the cores took 155 ns to start. The bench then took 43.7 minutes at tt (2,610 s of CPU, commit ab37339) 41.1 minutes at ss (2,472 s, commit 350bb2b) and 41.9 minutes at ff (2,518 s, commit 350bb2b), against a budget of 25. At ss the 88 points took 37 of the 41 minutes (about 25 s a point, 34 s at the 5 ps step and 19 s at 6.5 ps), the two held checks 1.5 minutes and the two starts 2.8 minutes, so the budget cannot be met while every point starts from its own operating point and runs for 22 ns.

  Each code's table is now one run at each temperature extreme. VCTRL is held at 0.40 V for 14 ns from the kick, then ramped in 0.5 ns to each higher voltage in turn and held there for 9 ns, and every voltage is read in three 2 ns windows at the end of its hold. Stepping VCTRL had been given up because the varactor nodes then took about 26 ns to settle after a step (Benches, "Tuning table read before the varactor bias settled"). With the present feeds and the follower-driven VVAR a step settles as one exponential with a time constant near 5 ns. In scratch runs through signoff sim at ss (code 0 at -40 C and code 7 at 125 C, 5 ps step, commit 88ad5b7) the readings taken 9 to 14 ns after each step lay within 0.033% of the same run read 24 to 30 ns after it. That scatter comes from extrapolating the windows rather than from the step, because it changes little between 9 and 14 ns. Code 7 at 0.85 V read 44 ns after a step from 0.40 V agreed within 0.001% with the same point held for 66 ns from its own kick, so a step leaves no lasting offset. At 14 ns the 0.40 V points of the CI run of commit b38db13 read within 0.026% of their 22 ns values at every corner.

  A run's time step must suit its fastest point, so code 0 runs at 5 ps and every other code at 50 steps a cycle of the previous code's fastest window at the same temperature. The held check keeps the time step of the table run it checks, because trap integration alone read code 7 at 0.85 V (ss, 125 C) 0.053% lower at a 6.8 ps step than at 5 ps. The search points at 27 C and the starts from rest are unchanged.

  The vco bench at ss (commit c5ef069, schematic) then computed about 210,000 time points against 360,000 in the CI run of commit b38db13, of which the table took 140,000 against 292,000. It took 1,732 s of CPU and 28.9 minutes, against 2,372 s in that CI run and a budget of 25 minutes. The runs that did not change took as long as in the CI run (the search points 203 s against 202 s, the starts 192 s against 197 s), but the table runs ranged from 6.4 to 10.3 ms of CPU a time point while other simulations shared the machine, against 5.9 to 6.8 ms in the CI run. At the CI run's cost a time point the bench would take about 1,420 s. Every row at ss held, with a held error of 0.030% (code 1 at 1.165 V, -40 C) against 0.038%. Three more points of that table, held for 40 ns from their own kicks at their table runs' time steps in scratch runs of the bench's held deck, agreed within 0.001% (code 7 at 0.85 and 1.165 V at 125 C, code 4 at 0.85 V at -40 C). The table moved by -0.062 to +0.051% from the CI run, a spread of the same size as the time-step effect above. At ff (commit 1fcc706, schematic) the bench computed about 224,000 time points against 382,000 in the CI run and took 1,967 s of CPU and 32.9 minutes against 2,711 s, which is about 1,590 s at the CI run's 7.1 ms a time point at ff. Its held error was 0.015% against 0.026%, and every row other than device_stress (2.022 V, as before) held. The bench has not been run at tt in this form. The budget of 25 minutes is not met at either corner run, and is open.

  In the CI run of commit 8e98559, which also carries the divider and buffer changes of R22, the bench still took 2,490 s of CPU at tt, 2,388 s at ss and 2,610 s at ff, against 2,516, 2,372 and 2,711 s in the CI run of commit b38db13. At ss the code 0 table run computed 10,434 time points where the eight points of one control voltage had computed 35,280, but each point cost more. Rerun alone on the same machine with two simulations running, the stepped deck took 107.6 s of analysis for 10,433 points (37,825 iterations, 3.6 a point, 2.8 ms an iteration), and the first point of the old deck 41.3 s for 4,409 points (15,614 iterations, 3.5 a point, 2.6 ms an iteration), while the whole old deck of eight points averaged 6.6 ms a point. The stepped deck on the circuits of commit b38db13 took 94 s, so R22's devices add about 17%. The iterations a point did not change, so the rest of the difference lies in the cost of an iteration under load and in the points after the first of each old run, and it was not separated further. The budget is open.

  The bank units' feed resistors are now res_high_po, whose kit model is a plain resistor, in place of res_xhigh_po, which the kit models as a behavioural source (design review R23). With the same bench code at tt the old resistors took 2,212 s of CPU for 190,600 time points and the new ones 1,518 s for 191,476 (11.6 against 7.9 ms a point on a loaded machine), and every table and search point moved by -0.009 to +0.024% (signoff sim, commit a25489a). The runs now go side by side: code 0 at both extremes first at 5 ps, then the other codes at a step taken from code 0's fastest window lowered by 1% a code, still guarded by the 50-steps-a-cycle check, then the held checks and the search points. In the CI run of commit 125eb8b the bench took 1,341 s of CPU at tt, 1,179 s at ss and 1,357 s at ff, and 12 to 13 minutes of wall time, within the 25 minutes, so the budget is met.

Swing still growing at the end of a point
  The first ss run with 22 ns points (commit ab37339) stopped on code 7 at 0.85 V and 125 C, whose swing was still growing (0.565 to 0.596 V over its last two 2 ns windows). On the cores of commit df120cc a 10 mV kick starts the tank with about 4 mV of swing, which at ss and 125 C on the low bands doubles only every 2 ns or so, so the swing reached its level after about 20 ns. The oscillator bench now starts its points from a 0.1 V kick, and the ss run then read every point (commit 350bb2b), the held check on that point finding 0.069%. The tuning module keeps 10 mV for the other benches that call it.


Stress monitor shared by worker threads
  With the oscillator bench's runs on worker threads, the stress monitor's shared peaks were updated without a lock, and on equal peaks the worst run's name followed the order in which the workers finished. The peaks are now merged under a lock, and equal peaks keep the run whose name sorts first (commit 5fe548a).

Time points lost at a reset
  The benches count the time points of every ngspice run from its last rusage report, but a reset clears ngspice's count, so every tuning deck that reset between its points was counted as none. Each control block now reports the count and marks it just before a reset, and the tally adds every stretch between resets (commit 6120950).

Nested worker pools on a loaded machine
  signoff runs up to one bench a core side by side, and each bench now spreads its runs over every core, which would put up to the square of the core count in ngspice runs on the machine at once. Each run would then progress at a fraction of a core, past the time limits of its own ngspice runs, and the loop's transistor run, the longest single run, would stretch the whole sign-off. Every ngspice and Icarus run now first takes one of the machine's cores through lock-file slots shared by every bench, and its own time limit starts only then. The benches' time limits in the configuration were raised to cover their waits.

CI over its budget on two cores
  The CI run of commit 0d12b30 took 295 CPU-minutes, about 150 minutes on a 2-core machine against CI's 120. Each cut below was measured at tt through signoff sim against the same bench before it, and at the corner where it was riskiest. The vco bench's starts from rest now stop at 90% of the swing that its code 7 tables read at 1.30 V, its first table value is held 12 ns in place of 14, each later one 7 ns after the 135 mV steps and 9 ns after the others, and its search points run 18 ns in place of 22 (re-reading the tt waveforms at the earlier stops moved the readings by at most 0.035%, and every frequency figure by 0.007% or less). The model bench reads its 27 C points as one stepped run a code, and the core bench runs its points 16 ns in 2 ns windows as the model bench does. The vco bench went from 1,247 to 938 s of CPU at tt, the model bench from 620 to 518 s and the core bench from 311 to 210 s, and no gated figure moved by more than 0.5% of its margin (commits dd387a3 to 5a945f2).

  Four cuts were tried and dropped. The iq bench's operating point read from one stepped run saved 30% a sample but moved VCTRL by 8 mV and the worst sample by 0.020 degrees, a third of its margin. The loop bench's settling run at a largest step of 50 or 100 ps in place of 25 ps moved settling_rest_ps from 0.54 to 0.26 and 0.71 ps. The vco bench's codes 1 to 6 fitted from codes 0, 3 and 7 missed by up to 0.15%, and the model bench's points at 14 ns moved by up to 0.054% and its 30 mV gains by up to 3.7%.

  The jitter budget then added 120 to 215 s of CPU to each model bench run, which the filter fault repeats at every corner, and the flow bench about 5 minutes. The CI run of commit 2ca63e4 took 269 CPU-minutes (15,868 s user and 251 s system) and 45.5 minutes on 8 cores: the vco bench 51 CPU-minutes over three corners, the model bench 44, the loop bench 42, the iq bench 39 (30 of them its 20 samples), the pump bench 21 (15 of them its samples), the flow 5, and the faults' reruns about 55. On 2 cores that is about 135 minutes. The rest lies in runs whose length the specification or their numerics fix, and in the 20 samples and the faults' reruns at every corner, so the budget is open.

Child reaped before its usage was read
  The test of the operating-point fallback failed in the CI run of commit 1265e92 with "No child processes" from wait4. Popen.kill() polls the child first, and a small deck that had already exited was reaped there, so the wait for its usage found no child. The fallback and the time limit now kill the child by its pid, which stays valid until the one wait4 reaps it. The test failed 19 times in 40 on an idle machine before and none in 40 after.

Divider sensitivity from rounded counts
  The divider bench first judged each period by its count rounded to the nearest input cycle. Its sensitivity runs at tt then found the first stage dividing on 25 mV at 2.74, 3.21 and 3.69 GHz alike (signoff sim, commit da7543b), although the stage runs free at 3.07 to 3.25 GHz at its clock. A stage running free within about a quarter of half its clock gives 2.3 input cycles a period, which rounds to 2, and its edges slip against the input without a single miscount. Every count is now judged to a quarter cycle, as the loop bench's lock rule is, and a run at a steady frequency also fails when its periods together slip a quarter cycle. The same runs then needed 76 mV at both ends of the sweep (commit 792cb1d). The sweep's counts were 0 miscounts in both versions.

Control logic and model
-----------------------

These entries come from Icarus runs of the RTL and the real-number model.

FB-domain registers unknown in the first closed loop
  The Gray count stayed unknown and the FB-missing check failed every search, because rst_n was held low from time zero. Icarus saw no falling edge, so the asynchronous resets never acted, and FB had not run. In silicon the reset acts on its level, so the benches now drive rst_n from unknown to low after 1 ns, as the reset test does.

Spurious FB edge at time zero
  The first phase steps of the model started 8.6 ns off. The divider model took the oscillator mark's initial value as an edge, so DN stayed on for 20 ns before the first REF edge and VCTRL rose to 1.39 V. The divider model now acts only on changes of the mark.

Phase lost when the filter changed
  After the oscillator model was restructured, the loop wandered by up to 500 ps at a steady count of 1024. Adopting a new filter waveform subtracted the area under the old one a second time. The filter now publishes the running area under VCTRL and the oscillator works from it.

Cost of the model
  The first closed loop took 0.9 ms of CPU a REF cycle in Icarus, where an operation on a real costs about 0.3 us. The oscillator solved its next mark by Newton steps at every change of the filter, four times a cycle. It now first wakes at the earliest time the band's fastest frequency allows and solves only then, the filter's modes and the temperature-dependent values are cached, and the model takes about 0.2 ms a cycle.

Waits that never woke
  The cold start with an oscillator that never starts ran without end, because a wait on an expression of $realtime is evaluated only when its other terms change. Time limits are now polled once a REF cycle.

Comments not stripped from the parameter file
  A break inside a loop whose body declares a variable is ignored by Icarus 13, so comment text was read as values. The loops that break or continue declare nothing inside.

Model
-----

These entries come from the model bench's runs at tt through signoff sim, on the design before the oscillator core was re-centred unless an entry says otherwise.

One deck for every block
  The pump copies, the hold buffer, the filter and the cores first shared one deck. Each operating point then took about 2.4 s with gmin stepping, against about 0.1 s for each block alone, and the DC and AC part took 80 s of CPU. Each block now has its own deck, and the part takes about 11 s.

Varactor gates fitted as C3
  A fit of the filter with both cores on VCTRL missed the measured impedances by 8.9% at 0.85 V and 18% at 1.30 V, because the gates' capacitance at 1.30 V falls by about a fifth between 2 and 20 MHz. The filter is now fitted alone (within 0.01%), the gates' admittance is measured on its own, and the parameter file takes the gates at 2 MHz.

One varactor curve for every code
  1/f\ :sup:`2` linear in the code with code 3's curve for every code missed a full table of 40 points (tt, 27 C) by 0.44% at code 0 and 0.40 V, because the bank step depends on the band's frequency. The fit now adds a step that grows with the curve's frequency and a curvature in the code, and missed the same table by 0.05%.

Bank step carried to another temperature
  The bank step fitted at 27 C and used unchanged at 125 C missed the full 125 C table by 0.25%. Scaled by the cube of the frequency ratio at 0.85 V it missed by 0.08%.

Gain taken from the table's segments
  The first complete run printed a margin of 43.5 degrees, on code 5 at 1.165 V and -40 C with the gain of the segment from 1.165 to 1.30 V (59 MHz/V). The tuning curve is an S shape, and a run of code 5 at -40 C measured 94 MHz/V across 1.135 to 1.195 V and 464 MHz/V across 0.82 to 0.88 V, where the segments beside them give 299 and 341 MHz/V. The gain is now read from three more points, 30 mV beside the window's points, at both temperature extremes.

Divider count check too tight
  The check that an FB period holds 32 tank cycles failed at 32.29 in the first run, because the chain's delay drifts by tens of ps while its AC-coupled clock bias settles. A miscount moves a whole cycle, so the check allows half a cycle.

Tuning of the re-centred core
  On the design with the re-centred core (merged at commit 47668dd), the tuning module stopped on its own swing check at code 3 and 0.40 V, tt and 27 C. Run for 60 ns from its kick, that point's swing dipped from 0.89 to 0.69 V and then rose to 0.95 V, and its frequency rose from 3.256 to 3.287 GHz, still 0.1% every 4 ns at 60 ns. The kick was taken from the supply, where the re-centred tank no longer sits. With the kick taken from the tank's own operating point (merged at commit d1b0f9b), the model bench at tt stopped on its fit check instead: code 7 at 1.30 V missed by 0.42% at 27 C. The three 4 ns windows of each point still rose by about 0.08% a window at 24 ns, and the tuning module extrapolated some points (code 7 at 0.85 V by 0.46%) and left others at their last window, a difference that alone exceeds the fit's 0.2%. The model bench cannot build its table on that design until the points settle within their run. With the faster varactor and bank feeds and the follower-driven VVAR (merged at commit df120cc), the points settle as one exponential with a time constant of about 4 ns. A first model bench run at tt that read each point for 16 ns in three 2 ns windows (commit 42912b4) still missed code 7 at 1.30 V by 0.22% at 27 C, because that point moved about 0.02% a window too slowly to be extrapolated while code 3 at 0.85 V was extrapolated by 0.13%. Scratch runs of 48 ns through signoff sim put the 16 ns readings up to 0.036% off at tt and 27 C and the 20 ns readings within 0.004% at tt and 27 C and at ss and -40 C (codes 0, 3 and 7). The bench now reads each point for 20 ns, and the tt run then fitted every temperature with a worst check miss of 0.148% (commit db3571e).

Cold start at ff and 97.5 MHz
  In the model bench's ff run (circuits of commit 3ade0fa), the cold start at -40 C with REF at 97.5 MHz never locked. Code 7, the slowest band, counts 1042 at the hold level in that run's parameter table, 18 counts above 1024, so every search ended in CAL_FAIL. The bands at ff and -40 C sit too high for the bottom of the reference range. The re-centred core changes the bands, and the run must be repeated on it. On the merged design (model bench at ff, commit a85c217) code 7 counts 1015 and code 6 counts 1032 at the hold level at -40 C with REF at 97.5 MHz, and the cold start there locked on code 6 in 95.99 us, as did those at 100 and 102.5 MHz.

Divider toggle before its first clock
  A scratch run of the model bench at tt through signoff sim (benches of commit 6180290, on the merged design with the faster varactor bias) stopped in the divider deck at 125 C, because the FB period held 30.07 tank cycles. The divide-by-8 toggled from its operating point at 2.32 ns, before the first clk8 edge at 2.46 ns, so the first of the two FB rises was not clocked. The clocked edges were 5.0 ns apart, as 16 tank cycles should be. The count is now taken over the last half period, between the last rise and the last fall of FB, which both come after the chain is clocked.

Code step at ff
  The model bench at ff (commit db3571e) stopped on its fit check at 27 C, where code 7 at 1.30 V missed by 0.26%, although every point there was settled (the last three 2 ns windows moved by under 0.03%). The step was fitted as b0 + b1 (f3(v) - f3(0.85)) + q d, from codes 0 and 7 at 0.85 V and code 0 at 0.40 V, and the b1 term, which is linear in frequency, does not follow the step at the far end of the curve. Carrying the step measured at 0.85 V along the curve as the cube of code 3's frequency, as a fixed bank capacitance gives, misses code 7 at 1.30 V by 0.028% and code 0 at 0.40 V by 0.035% on the same ff readings, and by 0.008% and 0.100% on the tt readings. The bench now uses that form, with code 0 at 0.40 V as a second check at 27 C.

Slow start of code 7 at ss and 125 C
  The model bench at ss (commit a85c217) stopped at 125 C on the tuning module's swing check, because code 7 at 1.30 V, the band with the least gain at rest, still grew from 0.286 to 0.425 V between its last two windows at 20 ns after its kick. The points at 27 and -40 C, and every point at tt and ff, had settled by then. That point needs a longer run or a larger kick at ss and 125 C, and the bench gives no figure at ss until it has one. The CI run of commit b38db13 read it within its 20 ns. From commit b1f1256 the points start from a 0.1 V kick, and in the ss run of commit 6d1f0bc that point had a swing of 0.69 V at 16 ns.

Model bench over its budget
  In the CI run of commit b38db13 the model bench took 934 s of CPU at tt, 950 s at ss and 915 s at ff, against 600 s. At tt the 27 tuning points (20 ns each from a 10 mV kick at a 5 ps step) took 655 s, the three starts from rest 106 s, the scenarios in Icarus 89 s and the block decks 83 s. Two ways to read fewer points were tried on that run's readings and dropped. The curves at the temperature extremes are not the 27 C curve shifted or scaled: at tt and -40 C code 3 reads 0.25% above its 27 C value at 0.40 V and 0.11% below it at 1.165 V, and a ratio carried from the nearest window point to 0.40 and 1.30 V missed by up to 0.15% over the three corners. A varactor curve of the form 1/f\ :sup:`2` = a + b tanh((v - c)/d) through code 3's five points missed the measured 30 mV secants at the extremes by up to 14%. Every point is therefore still read.

  The points now start from a 0.1 V kick, as the oscillator bench's do, which brings the swing to its level within about 5 ns. The frequency then approaches with a time constant of about 5 ns, and in a scratch run at ss and 125 C through signoff sim the 16 ns readings of four points lay within 0.045% of their 24 ns readings (0.07% at 12 and 14 ns). Each point runs for 16 ns, at 50 steps a cycle with 2% in hand of a faster point already read. Trapezoidal integration reads a tank low by about (2 pi / n)\ :sup:`2` / 12 at n steps a cycle, 0.13% at 51 steps against 0.09% at 60, so the points now read 0.03 to 0.05% (the median at each corner) below the CI run's 5 ps readings, at the rate the oscillator bench runs at.

  The first tt run in this form (commit b1f1256) read the gains at -40 C as 424 and 175 MHz/V at 0.85 and 1.165 V, against 383 and 155 MHz/V in the CI run, although the last windows of the same points gave 399 and 159 MHz/V, and those of the CI run 394 and 161 MHz/V. A 30 mV secant is 0.13 to 0.47% of the frequency, and the extrapolation of each point moves it by a few hundredths of a percent. The secant is now taken between the two points' last windows, where their common approach cancels. In the CI run's waveforms those secants moved by at most 3% at tt and ff and 6% at ss between 16 and 20 ns, and at 1.165 V they rise, so the margin is read low rather than high. A gain point run as a 30 mV step 16 ns into its window point's run was also tried (scratch, ss, 125 C). The step itself settled within 0.01% in 6 to 8 ns, but the secant then carries the window point's remaining approach, 18 MHz/V (12%) at 1.165 V, so it was not adopted.

  The tuning points now take 78,565 time points at tt against 108,243, and the tt run of commit 6d1f0bc took 923 s of CPU, its ss run 816 s and its ff run 702 s. Their worst check misses were 0.131, 0.114 and 0.151%, against 0.139, 0.104 and 0.135% in the CI run, and the margins 61.7, 60.4 and 56.7 degrees against 61.4, 60.9 and 56.7. The CPU time of the same simulation moves with the machine's load: the tt run of commit b1f1256 read the same points in 722 s, and in the CI run the ff tuning took 645 s in the bench and 967 s in the fault's rerun of it. The bench stays over its budget. Its 27 points are the fewest that the fit, its checks and the gains need, the starts are those the scenarios start from, and the two ramps are 1 ms each way. On the quieter run the other parts took 255 s, so the points would have to run for about 12 ns to bring the bench within 600 s at tt, where the readings above lie up to 0.07% off against a fit tolerance of 0.2%. This is open.

  The bench's block decks, tuning points, starts and Icarus scenarios now run in three rounds of independent runs on the worker pool, each in its own run folder, the starts from rest at a 25 ps step in place of 15 ps (start times 0.3 to 1.0 ns later, 39% fewer points) and the divider at 10 ps in place of 6 ps (its delay 0.9 ps longer). Its figures at tt and ss were unchanged, and code 7 at 1.30 V at the extremes now runs at about 59 steps a cycle in place of 51, because it is read before the 27 C point that bounded its step, which reads it 0.03 to 0.04% higher. A single DC sweep for the pump currents gave the same currents but took 35 s of CPU against 7.7 s, and was not taken. In the CI run of commit 125eb8b the bench took 659 s of CPU at tt, 587 s at ss and 630 s at ff, and the filter fault's reruns 566 to 608 s, so the budget is still missed at tt and ff. This is open.
