Design review
=============

The plan was reviewed before any circuit existed by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by hand, and nothing was simulated at that stage (R1 to R12). A second reading of the plan and the specification added cases C1 and C2. The first loop on transistors was then read as a designer reads it, with short schematic runs of the landed design, which gave R13 to R18. The oscillator core re-centred for R13 changed the architecture, so one more reviewer with no part in it was given only the specification, the plan and the new core's netlist, and worked headroom, start-up and stress at the extreme corners by hand and in short scratch runs (R19 to R21, on the core of commit 6167c68). R22 came from the stress runs of the divider and buffers at ff. The logic, model and corners work (commit 17b5be1) was then read as a whole, with the waveforms of a clean-clone CI run, a fresh reading of the design and a profile of one oscillator deck, which gave R23 to R29. Each case was checked with the shortest run before it was fixed, and the table says where a case did not hold. R30 came from the band search at the measured hold level. The drawn-core work then fixed R29 and R30 on the extracted core, met the row for rest that R24 asked for, and measured R5 and C1 on the new iq bench. The crossing runs gave R31, the jitter budget R32, the work on CI's cost R33, and the I/Q spread of the last CI run R34. The drawn cores of commit 6d7e7d8 were then read as a whole (netlists, benches, datasheet, plots, the tt loop run's logs and the iq bench's 20 seeds at ss and ff), which gave R35 to R43.

The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the table says so, and that part is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The loop filter was sized with Icp in place of Icp/2pi. At 100 uA, 280 MHz/V, 2.3 kOhm, 140 pF and 12 pF the loop crossed at 0.44 MHz with 38 degrees, and the varactor load on VCTRL was as large as C3.
     - blocking
     - Pump 500 uA, R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 0.5 pF plus the varactor gates: 2.0 MHz and 65 degrees at 350 MHz/V.
     - The loop bench prints crossover and margin from the pump current, the oscillator gain and the filter's transimpedance with both cores on VCTRL, all measured at the corner. The known answers (0.44 MHz and 37.7 degrees for the old values, 1.97 MHz and 65.0 degrees for the new) are tests of the loop-gain script. On the first loop at tt the loop bench measured 500.6 uA and -350 MHz/V and printed 1.96 MHz and 65.3 degrees. The model bench gives the margin worst over the lock window and both temperature extremes (row loop_margin).
   * - R2
     - The pump current follows the beta multiplier (0.80 of its 27 C value at -40 C and 1.26 at 125 C at tt in the bias bench), but the model took the pump at one temperature per corner.
     - major
     - Pump and reset width are to be characterised at -40, 27 and 125 C and interpolated during a ramp.
     - The model bench characterises the pump current and reset width at -40, 27 and 125 C at each corner and interpolates them through the ramps (rows ramp_lock and ramp_error). The pump and core currents now come from a temperature-flat reference (R16).
   * - R3
     - A 2 MHz loop still holds 7 to 15% of a phase step after 40 REF cycles, and the plan's CI sum left out corners and mismatch runs.
     - blocking
     - Lock on the 40-cycle run is 32 oscillator cycles and a phase error within 20 ps in each of the last 8 REF cycles, with a correction of the right sign throughout. The loop bench records its CPU time per point and wall time.
     - Loop bench at tt (figures locked, cpu_s, time_points, cpu_us_per_point, wall_s). The lock rule is a tested function of the measurement script. At tt the loop run took 82,563 time points and 938 to 1,041 s of CPU (11.4 to 12.6 ms a point), and the whole bench 24 to 26 minutes on one thread, over its 20-minute budget and under the 30 minutes that would call for the two-run form. The later whole-transistor runs took 1,577 to 1,835 s a corner (CI run of commit b38db13), so the bench now runs the two-run form, in which the 40-cycle settling run carries the lock rule and ten REF cycles of the whole top check the count and the sign (loop bench through signoff sim, commit be86f38: 783 to 1,093 s of CPU a corner).
   * - R4
     - The 15% spare left under 1% of frequency for drift after band search, and the coil's metal temperature coefficient moved frequency 0.8 to 2.9%.
     - major
     - One band spans about 10%, the bank steps about 2%, search windows are 1024 REF cycles, and VVAR's temperature slope cancels the measured drift.
     - The oscillator bench searches bands by the RTL's rule at -40, 27 and 125 C for every target from 3.12 to 3.28 GHz one count apart and prints the worst spare (row varactor_spare). `make coil` runs the vco and iq benches at ss on a copy of the tree whose coil loss follows the kit's top-metal coefficients (sky130_fd_pr__res_generic_m5, tc1 3.5e-3/K and tc2 -7.5e-7/K\ :sup:`2` about 30 C), which gives the coil a Q of 13.3 at -40 C and 7.5 at 125 C. The spare went from 31.5 to 32.7%, the hot start from 104 to 115.5 ns, and every vco and iq row held (commit b9c39e7).
   * - R5
     - The kit's lvt MOS varactor carries about 1.6% capacitance mismatch per unit, which gives 1.1 to 1.8 degrees sigma of I/Q error.
     - blocking
     - The varactor is an inversion-mode nfet_01v8 with VCTRL on the gates and the RF side AC-coupled and biased from VVAR.
     - Built into vco_core. The iq bench's 20 fixed-seed samples at tt (commit 0e71bc7, schematic core) put the cores' own I-to-Q phase at 0.54 degrees sigma, under the estimate. The buffers' delay mismatch (0.96 ps sigma) was the larger share and took the worst sample to 6.178 degrees, and after the buffers' first stage and duty-cycle loop were enlarged (0.69 ps) it was 2.835 degrees. On the extracted core it was 3.237 degrees, and with the first two stages twice as wide (0.49 ps) 2.944 degrees (Design failures, Buffer delay mismatch over the I/Q limit). The margin to 3 degrees is small, and the buffers, not the varactors, set it. Rows iq_error and iq_error_corners.
   * - R6
     - A MIM between the pair's sources shunts the tail coupling, which keeps at most 0.45 of its strength, rotated by 63 degrees.
     - major
     - Series coupling at the bottom of the pair with no source capacitor, each pair source on its own split tail device, coupling ratio near 1.
     - Built into vco_core. The oscillator bench starts the cores from rest at both temperature extremes and checks that Q lags I on every code. The effective-coupling measurement at ff is not built yet.
   * - R7
     - A standard-threshold complementary buffer input has a dead band at 1.71 V and -40 C, so the dump node sat up to 0.25 V off VCTRL.
     - major
     - The charge-sharing buffer has an lvt complementary input, and the dump node follows VCTRL within 5 mV over 0.40 to 1.30 V at both temperature extremes.
     - Row pump_dump_error (pump bench, 0.40 to 1.30 V at 1.71 V at -40 and 125 C at every corner, at most 5 mV).
   * - R8
     - After loss of lock the search began with VCTRL at a rail, and a search always returned a code.
     - blocking
     - Hold settle of 96 REF cycles with VMID driven into the filter, and CAL_FAIL.
     - Row pump_hold_error (pump bench, HOLD from either rail). The logic bench's restart cases with VCTRL at 0 V and 1.8 V, and its 75 MHz case where CAL_FAIL must be set and the search retried (row logic_bench).
   * - R9
     - With REF stopped, LOCKED stayed high forever.
     - major
     - A watchdog in the FB domain.
     - The logic bench's cases with REF stuck low and stuck high for 20 us (row logic_bench).
   * - R10
     - A standing frequency error of 0.4 to 1.2% stayed LOCKED.
     - major
     - A cycle-slip accumulator and a window error of 2 are loss of lock.
     - The logic bench's cases with the loop pinned at the end of its range at 0.2 to 1.5% frequency error, and its offset sweep with no false loss of lock (row logic_bench).
   * - R11
     - FB-domain registers stayed unknown in Icarus during reset.
     - major
     - Asynchronous reset released through two FB flip-flops.
     - The Icarus reset test, which counts any unknown on any output once reset is released (row logic_reset).
   * - R12
     - The jitter table assumed a brick-wall loop.
     - minor
     - Each noise source through the closed-loop transfer function at each corner.
     - Not built yet (jitter budget).
   * - C1
     - The cores can lock with Q leading or lagging I. Both sequences are self-consistent, a bench from fixed initial conditions always lands in the same one, and the serializer would use its phases in the wrong order.
     - major
     - The case held for the first wiring: with the Q coil's secondary crossed into the I core, starts a quarter period apart both settled with Q leading I (tt, 27 C). The I coil's secondary is now the crossed one, and both starts then settle with Q lagging I by 90.0 degrees. No extra phase-shift network was needed.
     - The oscillator bench figure q_lags_i checks, on every code at both temperature extremes at each corner, that each Q rising crossing follows I by 45 to 135 degrees. Its runs start from one initial condition only. The iq bench starts every corner from both sequences, I kicked a quarter period before Q and Q before I, and the Q-first start turned round to CK0 leading CK90 within about 20 ns at tt, ss and ff (commits 8afabe4 and 0e71bc7). Row iq_sequence counts the runs that settle the wrong way (at most 0), and a wrong-way run also puts error_deg near 180 degrees.
   * - C2
     - No figure showed that the transistor oscillator starts from rest. A saturated split tail device shows kilohms to the pair's source and stops start-up, while a bench with a large kick still oscillates.
     - major
     - The case held: with pair and split devices of equal size and VTAIL at 1.4 V, each split device sat at the edge of saturation (about 1.1 kOhm) and the cores never started from rest. The split devices are lvt at 3.6 times the pair's W/L and VTAIL tracks the supply at about VDD - 0.22 V, so they sit in triode at rest.
     - The oscillator bench starts both cores from BIAS_EN with a 1 uV imbalance on the lowest band at VCTRL 1.30 V (the least gain at rest) at -40 and 125 C at each corner, and prints started_cold, started_hot and the start times, which rows start_cold and start_hot judge (R17). The model bench measures the start time from rest in its own run, and its cold start fails when a core never starts (row cold_start).
   * - R13
     - Oscillator stress. With the primary's centre tap at VDD each tank node swung about VDD and drove the other pair device's gate. At ff, 1.89 V, code 0, VCTRL 0.85 V a tank node peaked at 2.21 V at -40 C and 2.40 V at 125 C, and the split-tail gates at 1.96 and 2.15 V, against 1.95 V between any two terminals of a 1.8 V device. The swing grew hot because the core current followed the beta multiplier.
     - blocking
     - The case held (scratch runs of the landed core). The core current is now fed into the primary's centre tap from a cascoded lvt pfet source, the split tails' sources are grounded and VTAIL is about 0.55 VDD, so the tank sits near 0.9 V, and the core current comes from a temperature-flat reference (R16). No thick-oxide device was needed.
     - Row device_stress (vco.stress_v over every 1.8 V device of the oscillator, buffers and divider input, in every tuning, held and start-up run at -40 and 125 C, worst device and terminal pair on a comment line). In the CI run of commit b38db13 the worst was 1.918 V at tt, 1.837 V at ss and 2.022 V at ff (drain to bulk of the first divider's clock device at 125 C), so the row was met at tt and ss and missed at ff. The oscillator's own devices stay within the supply since the tank is held near ground while its source is off (Design failures, Oscillator), and the divider and buffer overshoot is R22. With R22's fix the worst was 1.859 V at tt, 1.776 V at ss and 1.941 V at ff (vco bench through signoff sim, commit 8626639, schematic).
   * - R14
     - The tuning table was read 5 ns after each VCTRL step, before the varactor feed and VVAR had settled: at ff and -40 C code 0 at 0.85 V read 3.6644 GHz against 3.6336 GHz held, and the flat top of code 4 above 1.165 V was missed.
     - major
     - The case held (scratch run, 195 ns held point). Every point of the table is read from equal windows and settled by an exponential fit, at VCTRL 0.40, 0.535, 0.85, 1.165 and 1.30 V on every code. Each code's table at each temperature extreme is one run from a kick, held 14 ns at 0.40 V and then stepped up through the other values with 9 ns at each, since the varactor feeds of the re-centred core settle a step with a time constant near 5 ns.
     - Row tuning_settled (vco.held_error_pct): the table against the same point held from its start, at -40 and 125 C, within 0.1%. In the CI run of commit b38db13 the table agreed with the held point within 0.016% (tt), 0.038% (ss) and 0.026% (ff).
   * - R15
     - The loop bench never finished at ff. The top's operating point failed (Newton and gmin stepping failed and source stepping failed near VCTRL 1.08 V on code 5), so ngspice fell back to its transient operating point and simulated the top for 10 us. The singular nodes were fed only through xhigh_po resistors.
     - blocking
     - The case held. The buffers' vref and gn, the CML-to-CMOS converter's gn and the first divider's ckgp are fed through linear high_po resistors, and the loop bench leaves the detector free at its start. Every bench script stops ngspice at once with an error on "source stepping failed" or "Transient op started", and every ngspice run has a time limit.
     - The measurement-script tests run a deck that cannot find its operating point and one that steps without end, and both must fail. The loop bench at ff. In the CI run of commit b38db13 the loop bench found the top's operating point at every corner and locked at tt, ss and ff.
   * - R16
     - The pump and core currents followed the beta multiplier: the pump gave 328 to 334 uA at ss, 1.71 V, -40 C and 498 to 517 uA at ss, 125 C, and the cores took 1.26 times their current at 125 C.
     - major
     - The case held. The pump and core currents come from a second reference on n-diffusion resistors that sums a ptat and a ctat current. Over tt, ss and ff, 1.71 to 1.89 V and -40 to 125 C the core current stays within -4.1 to +7.9% of 4 mA and ib_cp within 48.1 to 52.7 uA (scratch runs). The divider, dummy and VVAR currents stay on the beta multiplier.
     - Rows pump_current_low and pump_current_high (pump bench, 1.71 V at -40 and 125 C at every corner, within 10% of 500 uA) and loop_margin (model bench, worst over the lock window and both temperature extremes). In the CI run of commit b38db13 the pump gave 483.2 to 511.5 uA (tt), 469.8 to 502.5 uA (ss) and 512.8 to 525.8 uA (ff) at 1.71 V at -40 and 125 C, and the model's margin was 61.4, 60.9 and 56.7 degrees.
   * - R17
     - The second review's cases gated nothing: the oscillator bench printed started_cold, started_hot and q_lags_i, but no row judged them.
     - major
     - Rows start_cold, start_hot and quadrature_sequence of the project's configuration, at least 1 at every corner.
     - The vco bench at tt, ss and ff. All three rows met at tt, ss and ff in the CI run of commit b38db13.
   * - R18
     - The pump's enable kick moved VCTRL from 0.9584 to 0.9417 V within 20 ns of CP_EN rising, so the loop bench's step started from a moving oscillator (88.5 ps instead of 100) and the correction came partly from the kick's charge returning.
     - major
     - The case held (16.3 mV in a pump block run). The pump's current sources now run while it is disabled, CP_EN gates the first driver stage, and both switch pairs are parked on the dump node, so nothing recharges when CP_EN rises. The loop bench starts its step from a settled lock, and the model is compared with the transistors from the same state (the whole transistor run of the two-run form, one REF cycle in lock before the step).
     - Row pump_kick (pump bench, at most 2 mV over the 10 REF cycles after HOLD falls and CP_EN rises) and model_agreement (loop bench). In the CI run of commit b38db13 the kick was 1.13 mV (tt), 1.08 mV (ss) and 1.24 mV (ff). The loop's error before the step was 0.9, 0.6 and 0.8 ps, the effective step 100.1, 99.7 and 100.3 ps, and the model followed the transistors within 3.4, 2.0 and 3.2% of the step.
   * - R19
     - The core and pump currents are flat only where the process and resistor corners cancel. At the crossings, ff devices with high resistors at 27 C and 1.8 V gave 3.314 mA in the core (-16.3%) and a pump 17% low, and ss devices with low resistors at -40 C and 1.89 V gave 4.874 mA (+23%) and a pump 24% high. The pump current times R1 then moves the loop's zero and margin.
     - major
     - Not fixed. Within the specification's corners the currents hold (R16). The crossing runs confirmed the case in the pump bench: 415.0 to 423.9 uA with ff devices and high passives at 1.71 V and 125 C, and 572.3 to 622.4 uA with ss devices and low passives at 1.89 V and -40 C (commit b57961b). The loop bench kept 63.0 and 64.7 degrees of margin there, so the loop's zero does not move far enough to matter, and the pump's reference on the same kit resistor as R1 was not taken.
     - `make crossings` (outside CI); the misses are listed under crossings on the pending list.
   * - R20
     - Start-up margin at ss, 125 C, 1.71 V on code 7 at VCTRL 1.30 V: the loaded tank is about 245 Ohm differential with a Q near 7, the loop gain at rest is about 1.27 (one core alone 1.06), and with the coil's Q at 7.2 (a warm coil) the cores do not start.
     - major
     - The case held (scratch runs). The pair grows from 60 to 96 um, the split tails from 168 to 252 um and VTAIL from 0.55 to 0.65 VDD, and the fixed capacitor shrinks from 16 to 14.2 um to keep the bands. In that case the envelope's growth rate from rest rose from 0.31 to 0.89 per ns, which scales to a gain at rest of about 1.8, and with the coil's Q at 7.2 the cores now start, reaching 90% of their swing 128 ns after BIAS_EN (scratch run with only the coil model changed). The tank's common mode falls to about 0.75 V at ss and 0.65 V at ff, which leaves the top source about 0.9 V at ss.
     - Rows start_cold and start_hot (vco bench, 1 uV imbalance, code 7 at VCTRL 1.30 V, -40 and 125 C at every corner). Met at tt, ss and ff in the CI run of commit b38db13, with starts of 81 and 79 ns (tt), 114 and 106 ns (ss) and 57 and 61 ns (ff) at -40 and 125 C.
   * - R21
     - The plan and the core's size comments still described the core before it was re-centred, and the bias comment claimed the currents within 6% where the corners give -4.1 to +7.9%.
     - minor
     - The size comments of the core and bias now describe the re-centred design and give the flat reference's spread as -4.1 to +7.9%. The README's block table describes the core as it is.
     - Read against the netlists.
   * - R22
     - At ff (1.89 V) the first divider's master latch nodes rose to 2.022 V at 125 C and 1.995 V at -40 C, and the buffers' cn, out and cp to 1.989, 1.958 and 1.955 V at -40 C, against the 1.95 V stress row (vco bench, commit b38db13). The master loads held the high node at the supply, where the source of a pair turning off lifts it through the conducting device's gate. In the buffers each rising gate kicked its held-high output 65 to 70 mV up before a standard nfet conducted.
     - major
     - Each latch's loads hang from a shared resistor of about a fifth of the load, copied in the dummy. cn carries a copy of the driver's gate load, and the pull-downs of the buffer's third stage and driver are lvt.
     - Row device_stress (vco bench at every corner). On commit 8626639 the worst was 1.941 V at ff (drain to bulk of xdiv1.xmtmp, -40 C, code 0 at 0.535 V) 1.859 V at tt (drain to source of xbuf0.xmn4, -40 C, code 7 at 0.40 V) and 1.776 V at ss.
   * - R23
     - The sign-off cost too much for the parts still to join it: CI took 75 to 101 minutes of wall time and about 319 CPU-minutes, against 120 minutes on a 2-core machine. In a profile of one oscillator deck the kit's res_xhigh_po, whose body the kit models as a voltage-dependent resistor that ngspice evaluates as a behavioural source, cost as many instructions a time point as all 241 MOSFETs, and 28 of the 31 were the bank units' feed resistors.
     - blocking
     - The case held. The bank's feeds are res_high_po (w=0.35, l=12.1, 13.0 kOhm as before), a plain resistor in the kit's model. res_xhigh_po stays only in the bias, where VMID's divider and VVAR's flat share need it (their reasons are beside the devices). Transient and AC decks run with KLU, except the pump bench's decks with idle cores, where KLU lost the operating point of some ff mismatch samples. Each bench spreads its independent ngspice and Icarus runs over worker threads, one run folder each, as many as the cores that the process may use, and every run first takes one of the machine's cores through lock-file slots shared by every bench, so that benches started side by side never put more runs on the machine than it has cores. Every bench prints bench_cpu_s, bench_wall_s, bench_time_points and bench_workers.
     - The vco bench at tt with the same bench code and the old feed resistors took 2,212 s of CPU for 190,600 time points (11.6 ms a point) against 1,518 s for 191,476 (7.9 ms), on a loaded machine, and its table and search points moved by -0.009 to +0.024% (signoff sim, commit a25489a), under the 0.1% of tuning_settled. CI's wall and CPU time and each bench's cost are in the README. The case still holds: the CI runs of commits 2ca63e4 and b498477 took 269 and 322 CPU-minutes (the same work at costs a time point 20% apart), 135 to 160 minutes on 2 cores, after the vco, model and core benches were cut by 25, 16 and 32% at tt and the jitter runs and the flow were added (Design failures, CI over its budget). The budgets still missed are on the pending list.
   * - R24
     - The settling run stopped 40 REF cycles after the step while it was still moving, and its oscillator was a wide secant with a divider of no delay. The case held: at tt its final error was -10.8 ps against a detector balance of -4.8 ps (loop bench through signoff sim, commit 815dcd0).
     - major
     - The settling run covers 200 REF cycles, its oscillator gain is a 30 mV secant at the operating point (two more short oscillator runs), and its behavioural divider carries the delay measured on the divider in the same bench run. The bench prints the largest difference between the settling and transistor runs over their ten shared cycles as a share of the step (settling_vs_transistor_pct). The row for rest as asked, within 2 ps of the detector's balance over the last 8 cycles, does not hold as a rule of rest: the loop comes to rest where the pump's net charge a REF cycle is zero, which lies 4 to 5 ps from the point where the detector's net pulse width is zero, because of the pump's own offset. The row is kept, and a second row judges the distance from the charge balance. The pump's offset was then taken apart in the pump bench's aligned run (4.44, 3.95 and 4.86 ps at tt, ss and ff, commit 50e9ba2): the source against the sink current at the operating VCTRL gave 0 to -1.7 ps of it and the switch drives the rest. The sink's input stage now matches the source side's, and its out switch's off edge is trimmed, which left 0.33, 0.68 and 0.41 ps (row pump_balance_gap, at most 1 ps).
     - Rows settling_rest (detector balance, pending) and settling_rest_charge (charge balance), with lock_typical and lock_corners, in the loop bench at every corner. In the CI run of commit 125eb8b the run rested 0.38, 0.35 and 0.31 ps from the charge balance and 4.35, 3.02 and 4.68 ps from the detector's balance at tt, ss and ff, its final error was -0.74, -4.98 and 1.29 ps, and the settling and transistor runs differed by 3.4, 3.9 and 1.8% of the step.
   * - R25
     - No bench watched the stress of the second CML divider, the CML-to-CMOS converter, the TSPC divide-by-8 or the bias. The case held: with every device of the top watched, the TSPC divider reached 2.021 V at tt (loop bench through signoff sim, commit 28218de), and about 2.13 V at ff in scratch decks.
     - major
     - Every device below the top is watched in the loop bench's transistor run (row top_stress, at most 1.95 V). The first 10 ns, in which the bench starts from a forced operating point with the detector free, are printed apart and not judged. Static toggle stages in place of the TSPC stages brought the divider to 1.943 V at ff, but the specification names a TSPC divider, so that attempt was taken back. Kit MIM on the TSPC's dynamic nodes, and lvt pull-downs in the converter's drivers, lowered the divider's peak in scratch decks but broke its count at tt or its operating point at ff in the loop bench, and were taken back too. The detector's own 2.032 V at ff is the overshoot that pump_stress holds open.
     - Row top_stress in the loop bench at every corner, In the CI run of commit 125eb8b it was met at ss (1.912 V) and missed at tt (2.020 V) and ff (2.129 V), both on the TSPC divider's xn2b, with the detector's xnf1 at 2.032 V at ff, and it is listed as pending with its three attempts.
   * - R26
     - The pump bench drove REF and FB alike, while the loop's FB comes from the TSPC's output stage, and the mismatch run stayed at tt, where the reset pulse is narrowest. The case held in part: with the real drives the tt error moved from +0.67 to -1.41 ps, not to the loop's -4 ps, and at ss the worst of the 20 samples was 32.6 ps (sigma 8.8 ps), 1.17 times the tt worst of 28.0 ps rather than 1.45 times (pump bench through signoff sim, commit abb8d1c).
     - major
     - REF is driven through two kit clock inverters (clkinv_2, then clkinv_4) and FB through a copy of the TSPC's last stage with its load in the top, both aligned at the detector's pins by their measured lags. Every mirror of the pump is 1 um long at twice its width, four times the area at the same overdrive, for half the threshold mismatch. The reset width is unchanged, because a faster reset path would undo the slow reset edge and latch loading that hold down the detector's overshoot. `make mismatch` runs the 20 seeds at ss and ff outside CI.
     - Rows static_error (20 samples at tt) and static_error_corners. With the longer mirrors the worst sample was 23.4 ps at ss and 12.6 ps at ff (`make mismatch` through signoff sim, commit 2e33915), and in the CI run of commit 125eb8b 19.4 ps at tt, with corner errors of 1.09, 1.21 and 0.08 ps. The remaining difference from the loop's balance was separated later (R24): it was the pump's switch drives, about 5 ps at every corner, and the pump bench prints its current and switching shares.
   * - R27
     - VMID is 0.472 VDD, but the vco bench's band search held VCTRL at 0.85 V while the model searched at the measured hold level. The case held at ss, where the hold level is 0.803 V.
     - major
     - The vco bench measures the level that the HOLD buffer drives into the filter at -40, 27 and 125 C with the model bench's own function, and its tables read that level in place of the 0.85 V column, so the search, the spare and the model search at the same level.
     - Row varactor_spare at every corner. At the measured levels (0.846 V at tt, 0.803 V at ss, 0.888 V at ff) the spare was 37.4, 27.5 and 30.5% (CI run of commit 125eb8b) against 37.3, 34.8 and 36.1% searched at 0.85 V in the CI run of commit 8e98559.
   * - R28
     - VCTRL carries the varactors' harmonics, and the loop bench sampled it at REF edges, which are locked to the oscillator. The case held: the sampled VCTRL jumped from 808.1 to 814.7 mV at the first edge after the step (tt, commit 815dcd0).
     - major
     - Every figure and the lock plot read VCTRL as its mean over the 8 oscillator cycles before each REF edge, and the bench prints the ripple at 2f0 and 4f0. At tt the ripple was 1.17 and 5.12 mV peak, at ff 0.75 and 7.57 mV, which puts sidebands of about -89 dBc and -82.5 dBc (-79 dBc at ff) at the oscillator's own harmonics, not at the reference offset, and adds no jitter because it repeats every cycle. No RC is placed on the varactor gates.
     - Loop bench figures vctrl_ripple_2f0_mv, vctrl_ripple_4f0_mv and pre_step_vctrl_mv; the averaged edge read 811.16 and 811.13 mV across the step at tt.
   * - R29
     - The band margins (the top of code 0 at ss 4.3% above 3.28 GHz, the bottom of code 7 at ff 4.0% below 3.12 GHz) rest on wire estimates of 15 fF a tank node and 20 fF on each secondary, which extraction may take.
     - risk
     - The case held. Extraction put 215 and 219 fF on the tank nodes and 32 fF on each secondary gate, and code 0 at VCTRL 0.40 V fell by 5.76% at tt and 5.26% at ss (core bench, commit d4028e7). The fixed capacitor shrank from 14.55 to 12.8 um, which put the extracted code 0 at 3.5653 GHz at 125 C and tt against 3.5645 GHz on the schematic with its estimates (commit 150c482). Every bench of the loop's configuration simulates the extracted core, with its fingers merged into multi-finger devices and every wiring capacitor kept.
     - Row core_fmax on Magic's own extraction of two cores, and the tuning rows on the extracted core, at every corner. The README gives the CI run's figures.
   * - R30
     - The bank steps 2.0 to 2.5% a code, against the plan's 2%, and the search's tolerance is 12 counts (1.2%). At ss the step from code 0 to code 1 is 2.50% at the measured hold level, so the target midway between them (3.2697 GHz searched at -40 C) keeps a count 13 off 1024 with either code and sets CAL_FAIL in 1 of 159 searches (vco bench through signoff sim, commit f327cde).
     - major
     - The case held again on commit 50e9ba2. The bank's plates shrank from 8.0 to 7.6 um, which took the widest step to 2.18% at ss, 2.00% at tt and 1.83% at ff with no search setting CAL_FAIL (schematic, commit 6c6c955). The span shrank by about 1.8%, and the fixed capacitor keeps the two ends about 3.3% beyond 3.12 and 3.28 GHz. The bench prints the widest step as band_step_max_pct.
     - Row band_search_calibrates (vco bench, searches that set CAL_FAIL, at most 0, every corner), on the extracted core in the CI run that the README names.
   * - R31
     - The second divide-by-2 stopped dividing at ff, 1.71 V and 125 C with low passives, a crossing that CI does not run: its latches oscillate near 1.9 GHz there, above their 1.6 GHz clock, and FB ran at twice its rate.
     - blocking
     - The case held in the iq deck at that crossing (div2 at 1.601 GHz). The second stage is the cell cml_div2_slow, with 40 fF of kit MIM on each latch node, which divides there and at ss (Design failures, Second divide-by-2 undivided at ff, 1.71 V and 125 C).
     - The loop bench at that crossing and at ss met every row (signoff sim, commit 5bdecb4). `make crossings` runs the case. No CI corner does.
   * - R32
     - The plan's jitter estimate of about 0.25 ps left out the bias. The budget put VVAR's noise, which tunes the varactors at the full oscillator gain, at 76% of the jitter, and the jitter at 1.561 ps at ss against 1.5 ps.
     - blocking
     - The case held (model bench at ss, commit 18069b4). The gate of VVAR's follower is filtered by about 40 kOhm and 5 pF (200 ns, inside the 1.3 us of bias and hold settle before the search), and the jitter estimate fell to 0.93, 1.01 and 1.14 ps at tt, ss and ff (signoff sim, commits de004a8 to cedad15). VVAR and the pump still lead it.
     - Row jitter (model bench, every corner), an estimate from impulse sensitivity and .noise.
   * - R33
     - The loop bench's settling figures move by about 0.3 ps between time steps of 25, 50 and 100 ps, and the iq bench's error moves about 2.5 millidegrees for each mV of VCTRL, where the worst mismatch sample leaves 0.06 degrees to the limit and its phases still moved 0.024 degrees in the last 5 ns window of one sample.
     - risk
     - The loop bench keeps its 25 ps step, and the iq bench keeps the loop's own operating point. The margins stated in the README are read with these spreads in mind, and no figure is claimed to better than them.
     - Rows settling_rest, settling_rest_charge and iq_error, with the spreads measured by scratch runs of the same decks (Design failures, CI over its budget).
   * - R34
     - The iq row is met over its 20 fixed-seed samples (worst 2.55 degrees in the CI run of commit b498477, 2.94 degrees in that of commit 0d12b30 with other draws), but the samples' deviations have sigmas of 1.16 to 1.28 degrees, and normal distributions with those means and sigmas put up to about 6% of parts over 3 degrees on one of the four pairs.
     - risk
     - Not fixed. The buffers' delay mismatch is the larger share, and wider buffers took the worst sample from 3.24 to 2.94 degrees at the cost of power and of stress at ff (Design failures, Buffer delay mismatch over the I/Q limit). The digitally trimmed quadrature correction that the specification leaves to later work would remove it.
     - Row iq_error (20 samples at tt), and benches/iq_spread.py on the same run for the means and sigmas.
   * - R35
     - signoff runs the iq bench's 20 fixed-seed samples at tt only, where the corner error is 0.24 degrees and the worst sample 2.55. The same seeds at ff on commit 6d7e7d8 give a worst sample of 3.68 degrees, means of +0.70, -0.74, +0.99 and -0.96 degrees and sigmas of 1.35 to 1.42 degrees for the four successive pairs; at ss three samples read 3.16 to 3.25 degrees and sample 11 stops with its phases still moving. Without mismatch ff reads +1.02, -0.94, +0.98 and -1.05 degrees, the Q pair about 1 degree off quadrature from the I pair. The case held: the ff corner run read 1.0985 degrees and the 20 ff seeds a worst of 3.685 degrees with the same sigmas (iq bench through signoff sim on commit 6d7e7d8). The ss sample 11 was not rerun.
     - blocking
     - The corner error is fixed at its cause. The dummy on the Q tank copied only the first divider's clock input, trimmed at tt, so its load did not follow the switching divider over process and temperature. It is now a device-by-device copy of both divider stages on bias outputs of their own, and the corner error at the operating point reads 0.11 degrees at ff and 0.18 to 0.23 degrees at tt and at ss at both temperature extremes (iq bench through signoff sim, commit 5934ece, Design failures, Dummy load that followed the divider at tt only). With the lock window's ends the ff corner run reads 0.112 degrees (commit 09ab09f). The iq bench also reads the codes that the search keeps for 3.12 and 3.28 GHz at -40 and 125 C, runs an unsettled run on to twice its length, and benches/iq_spread.py gives a union bound on the share of parts over 3 degrees; `make mismatch` runs the 20 seeds at ss and ff. The spread is not cut. Two resizings of the buffers made the ff spread worse (1.48 to 1.89 degrees sigma), and the waveforms of the 20 ff seeds put the cores' own I-to-Q phase at 0.976 degrees sigma, above the aim of 0.8 with perfect buffers (Design failures, I/Q outputs). The spread stays open on the pending list (iq_spread).
     - Rows iq_error_corners and iq_sequence at tt, ss and ff with the lock window's ends, and iq_error (20 samples at tt), in the CI run of commit 57f5ec2; `make mismatch` on the same commit for ss and ff.
   * - R36
     - The cores' impulse sensitivity comes from 24 kicks 1.13 ns apart in one transient, told apart only by a fit of two transients near 1 and 5 ns, and Design failures (Kicks that traded their steps) records a spread of up to a factor of 2 in its rms, 6 dB, larger than the jitter margin at ff, where the oscillator devices carry 45% of 1.166 ps. No case checks the whole estimate against a known answer: the cores alone read about 15 dB worse than a Leeson figure of their own tank, and the coupled pair 4 dB worse than one core, where the original measured its pair 1.84 dB better (Noise Property of a Quadrature Balanced VCO, Section IV). The jitter runs only at each corner's own temperature.
     - major
     - Not fixed yet, and the case has not been rerun. An oscillator whose phase noise has a closed form (one tank of the coil model's values with a noiseless negative conductance, its loss the only source) is to be taken through the same kicks, fit and .noise and agree within 1 dB at 100 kHz, 1 MHz and 10 MHz; the kicks are to be spaced so that each one's transients end before the next is read, with two charges for linearity; the estimate is to run at both temperature extremes at every corner.
     - The known-answer case in CI and row jitter (model bench), once built. Listed on the pending list (jitter_estimate).
   * - R37
     - The budget's loop transfer takes the oscillator gain from the fitted table's wide secant, where the local gain is up to 1.36 times it (R24), and it leaves out the coils' secondary losses and VTAIL's noise, the varactor and bank feeds' noise, which tunes the capacitors as VVAR does, the noise of the tank's loads (buffers, divider and dummy), and the divider chain's real edges.
     - major
     - Not fixed yet. The gain is to come from the 30 mV secant at the operating point, as the loop bench's, and the missing sources are to be added.
     - Jitter by source in the datasheet, once built. Listed on the pending list (jitter_estimate).
   * - R38
     - The vco bench loads the second divider with nothing after it, the loop bench runs the operating code only, and the model times the divider at 3.2 GHz, while code 0 at 0.40 V puts about 917 MHz into the TSPC divider at ff and code 7 at 1.30 V puts the slowest clock into the second divider with its 40 fF loads. A miscount in a search window keeps the wrong band or sets CAL_FAIL at every retry.
     - major (coverage)
     - Fixed by a divider bench. The whole feedback chain, with the detector as FB's load, is driven by an ideal differential sine at the corner's smallest tank swing, swept from 5% below the lowest band to 5% above the highest at -40 and 125 C, and every FB period after the chain's start must hold 32 input cycles. The case did not hold: no miscount at tt, ss, ff or the four crossings (divider bench through signoff sim, commit e45b8b5), and none at tt, ss and ff on the local supplies of R42. The count does catch a real fault: with the second stage's 40 fF loads removed, ff_hot gave 27 miscounts at 125 C. The bench also prints the first stage's sensitivity curve and its free-running frequency.
     - Row divider_count at tt, ss and ff in the CI run of commit 57f5ec2, and the divider bench in `make crossings`.
   * - R39
     - BIAS_EN low for a short time (the control register's enable cleared and set, or a short reset): the VVAR follower's bypass delay discharges through 200 kOhm and 2 pF. In a scratch run of the bias block alone at ff (commit 6d7e7d8) the bypass held 193 ns after a first BIAS_EN rise, but after BIAS_EN was low for 300 ns it held only 49 ns, and VVAR was 0.025 V 90 ns after re-enable and 0.10 V after 190 ns, while the cores restart within about 56 ns at ff. That is the state that put 1.965 V on the bank switches at ff and -40 C (Design failures); the stress was not simulated with the cores.
     - major
     - Not fixed yet, and the case has not been run with the cores. The delay node is to be discharged at once when BIAS_EN falls, or the sequencer is to hold a minimum off time, with the case kept as a start case of the vco bench.
     - A restart case with BIAS_EN low for 300 ns at ff and -40 C, stress watched, once built. Listed on the pending list (bias_restart).
   * - R40
     - The oscillator alone reads -99.1, -98.9 and -96.2 dBc/Hz at 1 MHz (tt, ss, ff), 25 to 30 dB above a Leeson figure of its tank (about -125 dBc/Hz for a Q of 10 and 4 mA a core), and its figure of merit -157.3, -157.6 and -154.0 dB against the stretch row's -172 dB. VVAR tunes the varactors at the full gain behind a filter whose 800 kHz corner lies inside the 2 MHz loop bandwidth, and leads the jitter at tt (51%) and ss; the pump leads in band (-94 dBc/Hz at 10 kHz, on a flicker slope); the pair's flicker leads at ff and -40 C. The bias spends 7.7 mW, most of it in VVAR's 2.8 mA follower and its ptat copy.
     - major
     - Not fixed yet. VVAR's filter corner is to lie far below the loop bandwidth, the bias power is to come down toward 2 mW, and the pump's and the pair's flicker are to be designed down, aiming at -115 dBc/Hz or lower at 1 MHz for the oscillator alone and 0.5 ps of jitter at every corner.
     - Row fom_stretch (stretch, gates nothing) and the jitter shares by source, model bench at every corner.
   * - R41
     - The whole transistor run stops 10 REF cycles after the step, 26 ps from lock, while the specification's transistor loop runs for 40 REF cycles from near lock. At tt it took 181 CPU-seconds for 37,528 time points in the clean-clone CI of commit 6d7e7d8, so 40 cycles cost about 8 CPU-minutes a corner on that machine and about 20 on the landing machine, not the 30 minutes that the README gives as the reason for the two-run form.
     - major
     - Not fixed yet. The whole transistor top is to run 40 REF cycles after the step, be judged by the lock rule on its own last 8 cycles, and be compared with the model and the settling run over all 40.
     - Rows lock_typical, lock_corners and model_agreement, once the run is lengthened. Listed on the pending list (transistor_loop_cycles).
   * - R42
     - top_stress and pump_stress stay open after three attempts: the TSPC divider reaches 2.018 V at tt and 2.129 V at ff, the detector 2.031 V at ff, and at the crossing ss_rlow pump_stress reads 2.056 V and top_stress 2.127 V. Each fast node rises 110 to 140 mV above its supply through the gate-drain charge of a device turning off.
     - major
     - Fixed. The converter, the TSPC divider, the detector and the first stage of the pump's switch drivers run from local supplies 0.11 to 0.22 V below VDD, each a drop resistor with a bleed and kit MIM decoupling inside its own block. The pump's last driver stage stays on VDD and shifts the level, so the switches keep full swing, and REF is divided to FB's level in the detector's input filter. pump_stress reads 1.947 V at ff and top_stress 1.947 V, with the worst devices now in the pump's enable logic, and every pump, loop and model row stays met (pump and loop benches through signoff sim, commit 67647f1, Design failures, Detector and TSPC divider). The margin at ff is 3 mV, and the crossings have not been run on the new supplies.
     - Rows pump_stress and top_stress at tt, ss and ff in the CI run of commit 57f5ec2, and divider_count for the count on the lower supplies.
   * - R43
     - benches/model.py and benches/noise.py import each other, and model.py holds about 1,200 lines of characterisation, fitting and scenarios. The budgets of the model and pump benches and of CI are given in seconds, which moved by a factor of 2.4 between two machines for the same time points.
     - minor
     - Not fixed yet. The imports are to go one way, model.py is to be split along its three jobs, and the budgets are to be counted in time points with the CPU a point beside them.
     - Read, and the README's cost table.
