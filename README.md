# PILQA

PILQA is a 3.2 GHz quadrature clock PLL, hard IP on SKY130 at 1.8 V, for the half-rate transmitter of a 6.4 Gb/s serial link. It multiplies a 97.5 to 102.5 MHz reference by 32 and delivers four CMOS phases (CK0, CK90, CK180, CK270) at 3.12 to 3.28 GHz, each into 50 fF.

The oscillator is two balanced LC cores locked in quadrature by their switched tails. Each core's tail is split into two transistors in series below its cross-coupled pair, and their gates are driven from the other core's tank through a coupling transformer, so a branch conducts only while both cores allow it (the technique of Ko and Hong, Noise Property of a Quadrature Balanced VCO, Sections II and III). The loop is an integer-N charge-pump PLL: a NAND phase-frequency detector, a current-steering pump with an lvt charge-sharing buffer, a passive third-order filter, and a divider of two CML divide-by-2 stages and a TSPC divide-by-8.

```
 REF ──► PFD ──UP/DN──► CP ──► LF ──VCTRL──┬──► core I ◄──┐ coupling transformers
          ▲                                └──► core Q ◄──┘
          │                                      │ I±, Q± (tank)
         FB ◄── TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄── I tank (equal dummy load on Q)
                                                 │
                                           4 × CML→CMOS buffer ──► CK0 CK90 CK180 CK270 (50 fF each)
 bias (beta multiplier, flat reference) ──► every block   BAND[2:0], CP_EN, HOLD, BIAS_EN from the control logic
```

The control logic, pilqa_ctrl, is synthesisable SystemVerilog in rtl/. It sequences bias start, a hold settle, a binary band search on the divided clock and the hand-over to the pump, and it watches lock and REF. Real-number SystemVerilog models of the oscillator, pump, filter and dividers in model/ are fitted at each corner to block simulations made in the same bench run, and they close the loop around the logic for the cold start, the temperature ramps and the loop margin. The oscillator core is drawn (layout/vco_core.py, one cell placed twice), and every bench that holds the cores simulates its extracted netlist. The logic goes through the kit's stock OpenROAD flow, and the model bench estimates the random jitter from the cores' impulse sensitivity and the devices' noise. doc/datasheet.rst is the reference manual: ports, registers, every row at every corner, power, area, the crossings and the changes from the X-band original.

## Results

Every figure of the table below comes from the CI script's whole `signoff run` on a clean clone of commit 57f5ec2, except the ss and ff cells of iq_error, which come from `make mismatch` on the same commit. The other tables and figures of this section, unless they name another run, come from the CI run of commit b498477 and are not yet redrawn from the later one. Every bench that holds the oscillator cores simulates the drawn core's extraction (capacitance only, with its fingers merged into multi-finger devices, as Sign-off describes), and the other blocks are hand-written SPICE with junction areas and estimated wire loads. Rows that say model come from the real-number model fitted in the same bench run, and jitter and fom_stretch are estimates from simulated sensitivities and device noise. signoff's own table labels these runs schematic, because every block but the core is. tt is tt, 1.80 V, 27 C; ss is ss, 1.71 V, 125 C with resistors and capacitors high; ff is ff, 1.89 V, -40 C with both low. Benches that bear on temperature run at -40 and 125 C at every corner. doc/datasheet.rst gives the same rows with more of each bench's figures.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| tuning_low | at most 3.12 GHz | 2.888 | 2.777 | 3.007 | vco, extracted core | met |
| tuning_high | at least 3.28 GHz | 3.492 | 3.394 | 3.598 | vco, extracted core | met |
| band_overlap | at least 1 MHz | 144.7 | 132.8 | 157.5 | vco, extracted core | met |
| varactor_spare | at least 15% | 38.9 | 31.4 | 31.3 | vco, extracted core, searched at the measured hold level | met |
| band_search_calibrates | 0 searches with CAL_FAIL | 0 | 0 | 0 | vco, extracted core | met |
| device_stress | at most 1.95 V | 1.869 | 1.788 | 1.944 | vco, extracted core | met |
| start_cold, start_hot | started | 80, 78 ns | 113, 105 ns | 56, 60 ns | vco, extracted core, from BIAS_EN | met |
| quadrature_sequence | Q lags I | 87.9 to 91.4 deg | 87.5 to 91.5 deg | 88.9 to 91.0 deg | vco, extracted core | met |
| tuning_settled | at most 0.1% | 0.031 | 0.042 | 0.023 | vco, extracted core | met |
| core_fmax | at least 3.28 GHz | 3.558 | 3.459 | 3.666 | core (pilqa_vco), two extracted cores finger by finger, worst of -40 and 125 C | met |
| iq_error | at most 3 deg, 20 samples | 2.60 (worst sample) | 3.13 (worst sample) | 2.30 (worst sample) | iq, extracted core, mismatch, I-first start; ss and ff from `make mismatch` on commit 57f5ec2 | missed at ss (pending) |
| iq_error_corners | at most 3 deg | 0.18 | 0.19 | 0.11 | iq, extracted core, worst of both start sequences at the operating point and the I-first start at the lock window's ends at -40 and 125 C | met |
| iq_sequence | 0 wrong-way runs | 0 | 0 | 0 | iq, extracted core, both start sequences and the lock window's ends | met |
| static_error | at most 50 ps, 20 samples | 34.56 (worst sample) | | | pump, extracted core, mismatch | met |
| static_error_corners | at most 50 ps | 7.00 | 10.25 | 6.26 | pump, extracted core | met |
| spur | at most -42 dBc | -69.3 | -66.9 | -72.6 | pump, extracted core | met |
| pump_current_low, pump_current_high | 450 to 550 uA | 485.0 to 512.3 | 471.6 to 501.6 | 514.8 to 525.9 | pump, extracted core, 1.71 V, -40 and 125 C | met |
| pump_matching | at most 5% | 2.24 | 2.62 | 2.14 | pump, extracted core | met |
| pump_dump_error | at most 5 mV | 2.41 | 2.68 | 2.12 | pump, extracted core | met |
| pump_hold_error | at most 2 mV | 0.34 | 0.35 | 0.27 | pump, extracted core | met |
| pump_kick | at most 2 mV | 1.22 | 1.64 | 1.30 | pump, extracted core | met |
| pump_balance_gap | at most 1 ps | 0.56 | 0.88 | 0.04 | pump, extracted core, aligned run | met |
| pump_stress | at most 1.95 V | 1.861 | 1.778 | 1.947 | pump, extracted core, detector and pump drivers on local supplies | met |
| loop_margin | at least 45 deg | 61.2 | 60.6 | 56.5 | model | met |
| jitter | at most 1.5 ps | 1.007 | 1.156 | 1.186 | model, estimate from impulse sensitivity and .noise on the extracted core | met |
| fom_stretch | at most -172 dB (stretch) | -157.3 | -157.5 | -154.2 | model, estimate, extracted core | missed (stretch, gates nothing) |
| ramp_lock | 0 losses | 0 | 0 | 0 | model | met |
| ramp_error | at most 30 ps | 1.56 | 5.39 | 3.51 | model | met |
| cold_start | locked | locked | locked | locked | model, at 97.5, 100 and 102.5 MHz | met |
| lock_typical, lock_corners | locked | locked | locked | locked | loop, extracted core, settling run (behavioural oscillator and divider) and the whole transistor run's count and signs | met |
| settling_rest | at most 2 ps | 0.58 | 0.73 | 0.16 | loop, extracted core, settling run, last 8 of 200 cycles from the detector's balance | met |
| settling_rest_charge | at most 2 ps | 0.35 | 0.62 | 0.28 | loop, extracted core, settling run, last 8 of 200 cycles from the charge balance | met |
| top_stress | at most 1.95 V | 1.863 | 1.776 | 1.947 | loop, extracted core, whole transistor run from 10 ns, every device of the top | met |
| divider_count | 0 miscounts | 0 | 0 | 0 | divider, schematic chain without cores on an ideal sine at the tank's smallest swing, swept over the bands at -40 and 125 C | met |
| power | at most 50 mW | 42.4 | | | loop, extracted core, whole transistor run, last 10 REF cycles | met |
| model_agreement | at most 20% | 4.06 | 8.08 | 1.93 | loop, extracted core, whole transistor run against model, 10 REF cycles | met |
| logic_bench | 0 failures | 0 | | | logic, RTL and model in Icarus | met |
| logic_reset | 0 unknowns | 0 | | | logic, Icarus | met |
| flow_route | 0 violations | 0 | | | flow, pilqa_ctrl through the stock OpenROAD flow on sky130hd | met |
| flow_setup, flow_hold | at least 0 ns, worst of slow and fast | 1.346, 0.094 ns | | | flow, 5% derate | met |

The worst device of top_stress at ff is the pump's CP_EN inverter and that of pump_stress its CP_EN NOR, 3 mV inside the rating, since the converter, TSPC divider, detector and the pump drivers' first stage moved to local supplies (design review R42). The corner I/Q error is 0.11 to 0.19 degrees at every corner, the lock window's ends at -40 and 125 C included, since the Q tank carries a copy of both divider stages (design review R35). Over the 20 samples at tt each deviation from 90 degrees has a sigma of 0.99 to 1.25 degrees and a mean of -0.14 to +0.28 degrees (benches/iq_spread.py on the same run), and a union bound of normal distributions with those means and sigmas puts at most 2.7% of parts over 3 degrees. In `make mismatch` the sigmas were 0.87 to 1.09 degrees at ff (bound 0.89%) and 1.16 to 1.45 degrees at ss (bound 8.8%), and the ss worst sample is sample 7; the pending list holds the miss (iq_spread). The pump's 20 samples gave a worst static error of 34.6 ps at tt in CI, and 46.9 ps at ss and 27.3 ps at ff in `make mismatch`, against 50 ps; the longer detector pulses of the local supplies raised the static error from 0.7 to 2.9 ps to 6 to 10 ps at the corners. The cores' own I-to-Q phase is the larger share of the spread at ff (Design failures, Tank mismatch behind the cores' own I-to-Q spread).

The core is drawn in 98.7 by 198.6 um (19,608 um2), with its two halves mirrored about the cell's vertical axis. pilqa_vco signs it off with SIGNOFF PASS in the same CI run: DRC clean in the kit's KLayout deck and Magic's rules, LVS matched, and core_fmax met at every corner.

![layout](doc/layout_vco_core.png)

The layout plot is drawn by doc/plot_layout.py from build/gds/vco_core.gds.

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| hold level at -40, 27 and 125 C | 0.8458, 0.8459, 0.8463 V | 0.8029, 0.8031, 0.8037 V | 0.8882, 0.8883, 0.8887 V | vco |
| widest band step | 1.91% | 2.15% | 1.74% | vco |
| gain range over the codes the search keeps | 267 to 361 MHz/V | 271 to 369 MHz/V | 255 to 349 MHz/V | vco |
| operating point (code, VCTRL) | 3, 0.786 V | 1, 0.825 V | 5, 0.824 V | loop |
| pump current and oscillator gain (30 mV secant) at the operating point | 502.1 uA, -360.5 MHz/V | 482.8 uA, -346.0 MHz/V | 527.2 uA, -359.0 MHz/V | loop |
| crossover at the operating point | 2.04 MHz | 2.17 MHz | 1.84 MHz | loop |
| divider delay (tank edge to FB) | 1,029 ps | 1,325 ps | 807 ps | loop |
| settling run's final error, detector balance and charge balance | -1.79, -2.18 and -1.75 ps | -6.99, -6.49 and -6.49 ps | 0.33, 0.01 and 0.50 ps | loop, settling run |
| settling against transistor run over their ten shared cycles | 2.5% of the step | 4.6% | 1.5% | loop |
| whole transistor run's error ten cycles after the step, and its balance | 26.2 ps, -3.8 ps | 23.6 ps, -8.7 ps | 30.4 ps, -1.2 ps | loop, transistor run |
| VCTRL ripple at 2f0 and 4f0, peak | 0.19, 5.33 mV | 0.22, 3.53 mV | 0.64, 8.33 mV | loop, transistor run before the step |
| cold-start lock time | 96.0 us | 96.0 us | 96.0 us | model, 97.5 MHz |
| phase noise at 1 MHz, oscillator alone and closed loop | -99.1, -102.0 dBc/Hz | -98.9, -102.2 dBc/Hz | -96.2, -99.1 dBc/Hz | model, estimate |

The ripple on VCTRL repeats every oscillator cycle, so it puts sidebands at the oscillator's own harmonics, not at the reference offset, and adds no jitter. A local RC on each core's varactor gates would remove it, and is not needed.

The four faults were caught in the same run: filter_r1_length (R1 drawn a tenth as long) took the model's loop margin to 14.2 to 19.6 degrees (and the jitter estimate to 2.0 to 2.6 ps), sink_dump_switch_phase (the sink's dump switch driven from the out switch's phase) took the static phase error to between 1,506 and 1,902 ps, neighbour_direction (the band search measures the neighbour on the wrong side) gave 12 failures in the logic bench, and tail_strap_left_off (the strap between a split tail device and its pair's source left off in the layout) failed LVS. The mismatch samples at the other corners (`make mismatch`, outside CI) gave a worst static error of 23.5 ps at ss (sample 10) and 16.2 ps at ff (sample 15), against 50 ps (pump bench through signoff sim, commit ad33d1a, extracted core). That run also missed pump_stress at ff, as CI does.

![tuning](doc/tuning_tt.png)

![lock](doc/lock_tt.png)

![phase noise](doc/phase_noise_tt.png)

The tuning and lock plots are drawn by doc/plots.py from the tt runs of the vco and loop benches in the same CI run (`python3 doc/plots.py build/signoff/pilqa` after a whole `signoff run`, or `make plots` after `make vco` and `make lock`), and the phase-noise plot by doc/plot_noise.py from the same run's model bench at tt.

### Simulation cost

Each bench spreads its independent ngspice and Icarus runs over worker threads, one run folder each, as many as the cores that the process may use. Every run first takes one of the machine's cores through lock-file slots shared by every bench, so the benches that signoff starts side by side never put more runs on the machine than it has cores, and each run's own time limit starts when it has a core. Transient and AC decks use KLU, which cost 10 to 12% less a time point, except decks with .noise and the pump bench's decks with idle cores (design failures, Pump). Every bench prints bench_cpu_s, bench_wall_s, bench_time_points and bench_workers. The figures below are from the same CI run, on 8 cores, with every bench sharing the machine.

| Bench | CPU a corner (tt, ss, ff) | Time points a corner | CPU a time point | Wall a corner |
|---|---|---|---|---|
| vco | 1,099, 1,118, 1,117 s | 178,995, 177,894, 180,093 | 6.1 to 6.3 ms | 11 to 15 min |
| loop | 1,165, 1,056, 1,217 s | 159,944, 163,992, 169,659 | 6.4 to 7.3 ms | 11.7 to 12.4 min |
| model | 1,119, 914, 1,163 s, of which the jitter runs 204, 120 and 302 s | 107,705, 105,076, 104,945 (ngspice) | 8.7 to 11.1 ms with the Icarus runs | 12 to 20 min |
| pump | 125, 114, 134 s, and 56 to 67 s a mismatch sample (61 s on average) | 14,300, 15,853, 14,379 | 7.2 to 9.3 ms | 3 to 8 min |
| iq | 235, 285, 334 s, and 123 to 151 s a mismatch sample (138 s on average) | 34,210, 42,118, 42,118 | 6.9 to 7.9 ms | 3.1 to 4.7 min |
| logic | 106 s | none (Icarus) | | 2.1 min |
| flow | 423 s | none (OpenROAD) | | 7.6 min |
| core (pilqa_vco) | 235, 238, 236 s | 6,418 | 37 ms (Magic's netlist, finger by finger) | 2.0 min |
| divider | 204, 185, 221 s (signoff sim on 2 cores, commit e45b8b5) | 169,804, 166,570, 173,256 | 1.11 to 1.28 ms | 1.8 to 2.8 min |

The whole CI script took 52.1 minutes of wall time on 8 cores and 322 CPU-minutes (19,028 s user and 288 s system). The benches' own figures add up to 262 CPU-minutes in the spec check of the loop's configuration, of which the iq bench is 60 (46 of them its 20 samples), and the faults' reruns of the model, pump and logic benches took 45 more. The CI run of commit 2ca63e4, one commit earlier with the same benches and only the VVAR bypass missing, took 269 CPU-minutes and 45.5 minutes: the same work cost 20% more CPU a time point in the later run, with nothing else on the machine, so these figures carry that spread. In runs at tt through signoff sim the cuts of this round took the vco, model and core benches' CPU down by about 25%, 16% and 32% for the same figures (Design failures, CI over its budget), while the jitter runs added about 20 CPU-minutes (their own 10, and as much again in the filter fault's reruns) and the flow 7. The aims of 35 minutes and 150 CPU-minutes are missed, and on a 2-core machine this CI would take 135 to 160 minutes, over CI's 120. The budgets still missed are on the pending list.

## Ports and registers

The macro's ports, the control logic's ports and its registers are listed in the datasheet (doc/datasheet.rst, Ports and Registers). The oscillator gain is negative (frequency falls as VCTRL rises), so the detector's up output drives the pump's sink.

## Blocks

| Block | File | Circuit |
|---|---|---|
| bias | spice/bias.spice | beta multiplier with start-up for the divider, dummy and VVAR currents; a second, temperature-flat reference on n-diffusion resistors (ptat plus ctat) for the pump and core currents and the dummy's second stage; cascoded 50 uA outputs, VTAIL (about 0.65 VDD), VMID (0.472 VDD from a res_high_po divider), VVAR (about 0.3 V with a positive temperature slope, driven by a source follower so that the varactor and bank feeds settle fast, whose gate is filtered at about 800 kHz against the bias core's noise and bypassed for about 280 ns after BIAS_EN) |
| vco_core | spice/vco_core.spice, layout/vco_core.py | cross-coupled nfet pair with grounded lvt split tails below it, about 4 mA fed into the primary's centre tap from a cascoded lvt pfet source (tank near 0.9 V), 3-bit binary MIM bank of repeated 7.6 um unit cells with their off plates fed through res_high_po, inversion-mode nfet varactors AC-coupled and biased from VVAR; drawn in 98.7 by 198.6 um with its two halves mirrored about the cell's axis |
| coil | spice/coil.spice | coupled pi model, Q of 10, 2 nH differential primary, secondary to the other core's split tails (a model, never drawn) |
| buffer | spice/buffer.spice | AC-coupled self-biased lvt inverter chain into 50 fF, with a duty-cycle loop; first stage and loop devices long for delay matching |
| cml_div2 | spice/cml_div2.spice | CML master-slave divide-by-2, AC-coupled clock |
| cml_div2_slow | spice/cml_div2_slow.spice | the second divide-by-2: cml_div2 with 40 fF of MIM on each latch node, so that its latches cannot run faster than their 1.6 GHz clock at ff, 1.71 V and 125 C |
| div_dummy | spice/div_dummy.spice | a device-by-device copy of the I tank's two CML divide-by-2 stages (cml_div2 into cml_div2_slow) on the Q tank, each stage on its own 50 uA bias output (ib_dummy from the beta multiplier as for the divider, ib_dummy2 from the flat reference), so that both tanks carry the same load at every corner |
| cml2cmos | spice/cml2cmos.spice | 0.8 GHz CML to CMOS, on a local supply below VDD (1 kOhm drop, 0.5 pF of MIM) |
| tspc_div8 | spice/tspc_div8.spice | three TSPC divide-by-2 stages on a local supply about 0.21 V below VDD (2.4 kOhm drop with a 24 kOhm bleed, 1 pF of MIM), so that the overshoot of a node whose device turns off stays within the rating |
| pfd | spice/pfd.spice | nine-NAND detector on a local supply about 0.2 V below VDD (2 kOhm drop with a 24 kOhm bleed, 2 pF of MIM), REF divided to FB's level in its input filter; reset pulse 281 to 287 ps at ff and 580 to 589 ps at ss (pump bench through signoff sim, commit 67647f1, schematic) |
| cp | spice/cp.spice | 500 uA cascoded current-steering pump with 1 um mirrors for matching, lvt folded-cascode charge-sharing buffer, HOLD; the first stage of its switch drivers on a local supply (1 kOhm drop, 4 pF of MIM) and the last stage on VDD, which shifts the level so that the switches keep full swing |
| loop_filter | spice/loop_filter.spice | R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 0.5 pF, kit resistors and MIM |
| pilqa | spice/pilqa.spice | the top |

## Benches

| Bench | Script | What it runs |
|---|---|---|
| vco | benches/vco.py | both cores with their coils, bias, buffers and divider loads; the hold level that the pump's HOLD buffer drives into the filter at -40, 27 and 125 C; every code at VCTRL 0.40, 0.535, the hold level, 1.165 and 1.30 V at -40 and 125 C, each code's table one run from a kick stepped up through VCTRL and each value settled from equal windows at its end; the band search by the RTL's rule at the hold level at -40, 27 and 125 C for every target from 3.12 to 3.28 GHz one count apart, with the searches that set CAL_FAIL; a held point at each temperature extreme against the table; start from rest (1 uV imbalance, bias enabled at 1 ns) at both temperatures; device stress over every run |
| pump | benches/pump.py | the detector driving the pump into the filter at the operating VCTRL, REF through two kit clock inverters and FB through a copy of the TSPC divider's last stage, with the oscillator gain measured in the same run: static phase error (each corner and 20 mismatch samples at tt), reference spur, pump current and matching and the dump node at 1.71 V at -40 and 125 C, HOLD settling from either rail, the CP_EN kick, the detector's output skew, device stress |
| model | benches/loop.py model | the blocks at -40, 27 and 125 C, fitted into the real-number model's parameter file, then the model's loop margin, temperature ramps and cold starts in Icarus, and the random-jitter estimate (benches/noise.py and model/jitter.py): the cores' impulse sensitivity from 24 charge kicks in one transient at the operating point against an unkicked run, each device's noise from .noise at 12 bias points of the cycle, and every source through its closed-loop transfer from the measured pump current, oscillator gain and filter, integrated from 10 kHz to 40 MHz |
| loop | benches/loop.py loop | the operating point at the corner, then the specification's two runs: a settling run of the transistor detector, pump and filter around a behavioural oscillator and divider fitted in the same bench run, through a 100 ps phase step and 200 REF cycles, and ten REF cycles of the whole transistor top from lock through the same step, with the model on that step and the stress of every device of the top |
| iq | benches/iq.py | both cores with their coils, bias, the four buffers (50 fF each), the divider chain's two CML stages on I and their copy on Q, at the loop's operating point: the phase between successive buffered outputs from both start sequences (I kicked a quarter period before Q, and Q before I), the worst deviation from 90 degrees and the runs that settled with CK90 leading CK0; in its corner runs also the I-first start at the codes that the band search keeps for 3.12 and 3.28 GHz at -40 and 125 C, and the power of each block from ammeters on the blocks' supply pins; 20 fixed-seed mismatch samples at tt, each from the I-first start. A run whose last two windows still differ by more than 0.1 degree runs on to twice its length and is read at the first window that settles. benches/iq_spread.py gives the mean and sigma of the signed deviations over mismatch runs, and a union bound on the share of parts with a deviation over 3 degrees from normal distributions with those means and sigmas |
| core | benches/core.py | two extracted cores coupled through their coil models, with the bias block, code 0 at VCTRL 0.40 V at -40 and 125 C (configuration pilqa_vco) |
| logic | benches/logic.py | the self-checking testbench of pilqa_ctrl around the real-number model over the corner range of its parameters, and the Icarus reset test |
| flow | benches/flow.py | flow/run.sh, pilqa_ctrl through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, flow/constraint.sdc) at its slow and fast corners with a 5% derate, then the route violations and the worst setup and hold slack of the two corners from the flow's reports |
| divider | benches/divider.py | the feedback chain as in the top with no cores: both CML stages on the bias block's currents at its operating point, the converter, the TSPC divider and the detector as FB's load, clocked by an ideal differential sine at the corner's smallest tank swing and its common mode. A sweep from 5% below the lowest band to 5% above the highest at -40 and 125 C, with every FB period after the chain's start counted against the input; the first stage's free-running frequency with its clock inputs held at the common mode, at both temperatures; its sensitivity (the smallest swing at which it still divides, by bisection) at three frequencies over the sweep at the corner's temperature |
| pull | benches/pull.py | outside CI (`make pull`): one core alone against the coupled pair at couplings of 0.6, 0.45 and 0.3, with the tanks' small-signal resonance, Q and impedance |

The whole transistor loop through its step and 40 REF cycles would take over 30 CPU-minutes a corner, so the loop bench runs the specification's two runs in its place. The settling run holds the bias, detector, pump and filter as transistors around a behavioural oscillator and divider. The oscillator's gain is a 30 mV secant of the bench's own tuning runs at the operating point, VCTRL carries the varactor gates' capacitance from an AC run of both cores at the operating point, and FB is a ramp with the transistor run's median FB rise time, delayed by the divider's delay measured in the same run. It starts in lock, REF (100 ohm source, 50 ps edges) steps 100 ps ahead, and it counts as locked when each of the last 8 of the 200 REF cycles after the step holds 32 oscillator cycles and a phase error within 20 ps, and every correction has the right sign about the detector's balance (the error at which its net pulse width crosses zero, which must itself lie within 20 ps): the detector's net pulse width whenever the error is more than 5 ps from the balance, and the step of the pump node whenever it is more than 30 ps from it. The transistor run is the whole top, started from the operating point with the cores kicked by a current pulse and the pump off. REF is aligned with FB 100 ns after the kick, the pump is enabled, and after one REF cycle in lock REF steps 100 ps ahead. Each of the ten REF cycles after the step must hold 32 oscillator cycles with every correction of the right sign about that run's own balance. Over the same last 8 cycles the settling run must lie within 2 ps of the charge balance, the error at which the pump's net charge a cycle is zero and the loop rests (settling_rest_charge), and the row settling_rest asks the same about the detector's balance. The two lie within 1 ps of each other since the pump's sink drivers were matched to its source drivers (row pump_balance_gap in the pump bench). The bench prints the largest difference between the two runs over their ten shared cycles as a share of the step. VCTRL is read in every figure and plot as its mean over the 8 oscillator cycles before each REF edge, because it carries the varactors' harmonics (0.19 mV at 2f0 and 5.3 mV at 4f0 at tt, peak), which a REF edge locked to the oscillator would sample at one phase. Every device of the top is watched from 10 ns on, after the start from the forced operating point. locked needs both runs, power_mw comes from the transistor run's last 10 REF cycles, and the model runs the transistor run's step from the same state: the largest difference in phase error per REF cycle over those ten cycles, as a share of the step, is step_error_pct.

The benches run ngspice under signoff's own start-up file, which selects its HSPICE-compatible mode. The block designers' scratch runs outside signoff did not, and the same deck moved by about 6 MHz between the two, so the block figures in doc/failures.rst are indicative and the bench figures above are the ones that count.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the specification's limits (signoff/pilqa.limits.toml, a locked copy that is never edited). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which names every row not met and every part not built yet.

There are two configurations. signoff/pilqa.toml judges the whole PLL, its benches and the logic. signoff/pilqa_vco.toml (kind analog) judges the drawn core alone: DRC in the kit's KLayout deck and Magic's rules, LVS against spice/vco_core.spice by Magic and Netgen, capacitance-only extraction, and row core_fmax on two extracted cores. Magic extracts every finger as a device of its own, which costs about 14 times as much a time point, so the loop's configuration simulates the same extraction with its parallel fingers merged back into multi-finger devices by layout/merge_fingers.py, with every wiring capacitor kept. Merged, code 0 read 0.28% higher at tt than finger by finger (core bench, scratch run of commit d4028e7).

## Use

| Command | What it does |
|---|---|
| `make lock` | the loop bench at tt, printing its figures |
| `make vco` | the oscillator bench at tt |
| `make divider` | the divider bench at tt |
| `make test` | the layout and its extraction, the measurement-script tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make layout` | the core's GDS, build/gds/vco_core.gds, from layout/vco_core.py |
| `make extract` | the core's extraction through signoff and its merged netlist in build/pex/ |
| `make plots` | the tuning and lock plots in doc/ from the last `make vco` and `make lock` |
| `make mismatch` | the pump and iq benches' 20 fixed-seed mismatch samples at ss and at ff, then benches/iq_spread.py on the iq runs, outside CI |
| `make flow` | the logic's stock-flow run and its figures, as the flow bench runs it |
| `make crossings` | the pump, iq, divider and loop benches once at each crossing that CI does not run (signoff/crossings/pilqa_crossings.toml), with a table of their rows, outside CI |
| `make coil` | the vco and iq benches at ss on a copy of the tree whose coil loss follows the kit's top-metal temperature coefficients, outside CI |
| `make pull` | the pull bench at tt, outside CI |

Tools: ngspice 45, Icarus Verilog 13 (iverilog and vvp, for the logic and model benches), Yosys (the synthesis test of pilqa_ctrl), OpenROAD with OpenROAD-flow-scripts in FLOW_HOME (the flow bench), Magic and Netgen (DRC, LVS and extraction through signoff), the `signoff` command, the klayout Python module (PYTHON_EXE names the Python that has it), Python 3.11 with numpy and pytest (matplotlib for `make plots`), GNU make. The SKY130 PDK is taken from PDK_ROOT. `.ci/run` installs the Python packages and make, checks that the other tools are there, and runs `make test`.

## Design records

doc/design_review.rst keeps the design review's findings with their tests, and doc/failures.rst each design failure with its cause and fix.
