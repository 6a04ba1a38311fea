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

The control logic, pilqa_ctrl, is synthesisable SystemVerilog in rtl/. It sequences bias start, a hold settle, a binary band search on the divided clock and the hand-over to the pump, and it watches lock and REF. Real-number SystemVerilog models of the oscillator, pump, filter and dividers in model/ are fitted at each corner to block simulations made in the same bench run, and they close the loop around the logic for the cold start, the temperature ramps and the loop margin. The jitter budget, the drawn oscillator cores, the logic's flow run and the datasheet are not built yet. They are listed in signoff/pending.

## Results

Every figure below comes from the CI script's whole `signoff run` on a clean clone of commit 8e98559 (schematic, hand-written SPICE with junction areas and estimated wire loads, no extraction yet) or, where the row says model, from the real-number model fitted in the same bench run. tt is tt, 1.80 V, 27 C; ss is ss, 1.71 V, 125 C with resistors and capacitors high; ff is ff, 1.89 V, -40 C with both low. Benches that bear on temperature run at -40 and 125 C at every corner.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| tuning_low | at most 3.12 GHz | 2.863 | 2.742 | 2.995 | vco, schematic | met |
| tuning_high | at least 3.28 GHz | 3.541 | 3.421 | 3.673 | vco, schematic | met |
| band_overlap | at least 1 MHz | 137.3 | 122.7 | 152.2 | vco, schematic | met |
| varactor_spare | at least 15% | 37.3 | 34.8 | 36.1 | vco, schematic | met |
| device_stress | at most 1.95 V | 1.860 | 1.775 | 1.941 | vco, schematic | met |
| start_cold, start_hot | started | 81, 78 ns | 114, 105 ns | 57, 60 ns | vco, schematic, from BIAS_EN | met |
| quadrature_sequence | Q lags I | 86.9 to 89.4 deg | 86.7 to 89.4 deg | 87.8 to 89.4 deg | vco, schematic | met |
| tuning_settled | at most 0.1% | 0.027 | 0.040 | 0.017 | vco, schematic | met |
| static_error | at most 50 ps, 20 samples | 28.0 (worst sample) | | | pump, schematic, mismatch | met |
| static_error_corners | at most 50 ps | 0.69 | 0.45 | 1.31 | pump, schematic | met |
| spur | at most -42 dBc | -77.5 | -70.5 | -80.3 | pump, schematic | met |
| pump_current_low, pump_current_high | 450 to 550 uA | 483.2 to 511.5 | 469.8 to 502.5 | 512.8 to 525.8 | pump, schematic, 1.71 V, -40 and 125 C | met |
| pump_matching | at most 5% | 2.51 | 3.15 | 2.19 | pump, schematic | met |
| pump_dump_error | at most 5 mV | 2.42 | 2.71 | 2.11 | pump, schematic | met |
| pump_hold_error | at most 2 mV | 0.35 | 0.37 | 0.28 | pump, schematic | met |
| pump_kick | at most 2 mV | 1.13 | 1.08 | 1.24 | pump, schematic | met |
| pump_stress | at most 1.95 V | 1.929 | 1.837 | 2.032 | pump, schematic | missed at ff (pending) |
| loop_margin | at least 45 deg | 61.6 | 60.4 | 56.7 | model | met |
| ramp_lock | 0 losses | 0 | 0 | 0 | model | met |
| ramp_error | at most 30 ps | 1.42 | 5.20 | 3.49 | model | met |
| cold_start | locked | locked | locked | locked | model, at 97.5, 100 and 102.5 MHz | met |
| lock_typical, lock_corners | locked | locked, -12.4 ps | locked, -16.4 ps | locked, -12.8 ps | loop, settling run (behavioural oscillator and divider) worst of the last 8 cycles, and the whole transistor run's count and signs | met |
| power | at most 50 mW | 38.3 | 34.4 | 42.8 | loop, whole transistor run, last 10 REF cycles | met |
| model_agreement | at most 20% | 3.94 | 3.78 | 3.15 | loop, whole transistor run against model, 10 REF cycles | met |
| logic_bench | 0 failures | 0 | | | logic, RTL and model in Icarus | met |
| logic_reset | 0 unknowns | 0 | | | logic, Icarus | met |
| jitter, fom_stretch, iq_error, iq_error_corners, flow_route, flow_setup, flow_hold | | not built | | | | pending |

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| operating point (code, VCTRL) | 3, 0.810 V | 1, 0.854 V | 5, 0.847 V | loop |
| pump current, oscillator gain at the operating point | 501.7 uA, -371 MHz/V | 483.1 uA, -356 MHz/V | 525.5 uA, -370 MHz/V | loop |
| crossover, phase margin at the operating point | 2.10 MHz, 66.1 deg | 2.23 MHz, 62.9 deg | 1.89 MHz, 65.9 deg | loop |
| settling run's final error after the 100 ps step, and the detector's balance | -11.2 ps, -4.9 ps | -14.8 ps, -8.3 ps | -11.3 ps, -3.2 ps | loop, settling run |
| whole transistor run's error ten cycles after the step, and its balance | 25.5 ps, -6.5 ps | 21.9 ps, -10.1 ps | 30.0 ps, -4.5 ps | loop, transistor run |
| gain range over the codes the search keeps | 272 to 362 MHz/V | 280 to 390 MHz/V | 244 to 342 MHz/V | vco |
| worst loop margin case | code 4, 1.165 V, -40 C | code 0, 0.85 V, -40 C | code 6, 1.165 V, -40 C | model |
| cold-start lock time | 96.0 us | 96.0 us | 96.0 us | model, 97.5 MHz |

The three faults of the configuration were caught in the same run: filter_r1_length (R1 drawn a tenth as long) took the model's loop margin to 17.1 (tt), 19.7 (ss) and 14.3 degrees (ff); sink_dump_switch_phase (the sink's dump switch driven from the out switch's phase) took the static phase error to between 1,470 and 1,701 ps; neighbour_direction (the band search measures the neighbour on the wrong side) gave 12 failures in the logic bench.

![tuning](doc/tuning_tt.png)

![lock](doc/lock_tt.png)

Both plots are drawn by doc/plots.py from the tt runs of the vco and loop benches in the same CI run (`python3 doc/plots.py build/signoff/pilqa` after a whole `signoff run`, or `make plots` after `make vco` and `make lock`).

Bench cost in the same run, single-threaded CPU per run: vco 2,490 s (tt), 2,389 s (ss), 2,610 s (ff); loop 760, 769 and 948 s; model 1,015, 980 and 998 s; pump 166, 183 and 185 s and about 48 s a mismatch sample. The filter fault's model reruns took 897 to 973 s and the pump fault's reruns 146 to 177 s. The whole CI script took 75 minutes of wall time on 8 cores and about 319 CPU-minutes (19,013 s user and 124 s system), of which the spec check took 44 minutes of wall time and the faults 31, against the 35 minutes and 150 CPU-minutes asked for. The budgets missed are on the pending list.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V plus or minus 5% |
| REF | in | reference clock, CMOS, driven by a clock buffer at least as strong as the kit's sky130_fd_sc_hd__clkinv_4 placed next to the pin (20 to 80% edges of about 26 ps at tt, 37 ps at ss and 21 ps at ff), the drive under which the static phase error is measured |
| CK0, CK90, CK180, CK270 | out | quadrature clocks, CMOS, 50 fF load each |
| FB | out | divided clock to the control logic |
| BAND[2:0] | in | bank code for both cores, code 0 is the highest band |
| CP_EN | in | pump enable |
| HOLD | in | drives VCTRL to VMID during band search (0.472 VDD, about 0.846 V at tt, 0.803 V at ss and 0.888 V at ff at the filter) |
| BIAS_EN | in | bias and oscillator enable |
| VCTRL | analog | control voltage, brought out for test only |

The oscillator gain is negative (frequency falls as VCTRL rises), so the detector's up output drives the pump's sink.

### Control logic

pilqa_ctrl runs on REF except for a small part on FB (the FB edge counter and the REF watchdog). Its ports:

| Port | Direction | Description |
|---|---|---|
| ref_clk | in | REF, 97.5 to 102.5 MHz |
| fb_clk | in | FB from the divider |
| rst_n | in | asynchronous reset, active low |
| bus_addr[1:0] | in | register address |
| bus_wdata[7:0] | in | write data |
| bus_write | in | write strobe, one REF cycle |
| bus_read | in | read strobe, one REF cycle |
| bus_rdata[7:0] | out | read data, valid after the REF edge that samples bus_read |
| band[2:0] | out | BAND, code 0 is the highest band |
| cp_en | out | CP_EN |
| hold | out | HOLD |
| bias_en | out | BIAS_EN |
| locked | out | LOCKED |
| cal_fail | out | CAL_FAIL, sticky until cleared through the status register |
| ref_missing | out | REF_MISSING, set while REF is missing and kept until the status register is read |

Its registers, all on REF (the bus is ready two REF cycles after rst_n is released; unused bits read as 0):

| Address | Register | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | control | [0] | 1 | enable; clearing it turns the bias off and returns the sequencer to its off state |
| 0 | control | [1] | 0 | manual band mode: the search is skipped and the manual band is handed to the loop |
| 0 | control | [2] | 0 | restart: writing 1 starts a hold settle and a new search; reads as 0 |
| 1 | manual band | [2:0] | 3 | code used in manual band mode |
| 2 | status | [0] | 0 | LOCKED |
| 2 | status | [1] | 0 | CAL_FAIL; a write with this bit set clears it |
| 2 | status | [2] | 0 | REF_MISSING; a read of the status register clears it |
| 2 | status | [5:3] | 0 | BAND |
| 2 | status | [7:6] | 0 | phase: 0 off or bias settle, 1 hold settle or search, 2 loop settle, 3 locked |
| 3 | configuration | [3:0] | 1 | bias settle of (value + 1) times 16 REF cycles |

doc/logic.rst describes the sequence, the band search, the lock detector, the watchdog and the model.

## Blocks

| Block | File | Circuit |
|---|---|---|
| bias | spice/bias.spice | beta multiplier with start-up for the divider, dummy and VVAR currents; a second, temperature-flat reference on n-diffusion resistors (ptat plus ctat) for the pump and core currents; cascoded 50 uA outputs, VTAIL (about 0.65 VDD), VMID (0.85 V), VVAR (about 0.3 V with a positive temperature slope, driven by a source follower so that the varactor and bank feeds settle fast) |
| vco_core | spice/vco_core.spice | cross-coupled nfet pair with grounded lvt split tails below it, about 4 mA fed into the primary's centre tap from a cascoded lvt pfet source (tank near 0.9 V), 3-bit binary MIM bank of repeated unit cells with their off plates fed through res_high_po, inversion-mode nfet varactors AC-coupled and biased from VVAR |
| coil | spice/coil.spice | coupled pi model, Q of 10, 2 nH differential primary, secondary to the other core's split tails (a model, never drawn) |
| buffer | spice/buffer.spice | AC-coupled self-biased lvt inverter chain into 50 fF |
| cml_div2 | spice/cml_div2.spice | CML master-slave divide-by-2, AC-coupled clock |
| div_dummy | spice/div_dummy.spice | the divider's input load on the Q tank |
| cml2cmos | spice/cml2cmos.spice | 0.8 GHz CML to CMOS |
| tspc_div8 | spice/tspc_div8.spice | three TSPC divide-by-2 stages |
| pfd | spice/pfd.spice | nine-NAND detector, reset pulse 238 to 242 ps at ff, 317 to 322 ps at tt and 458 to 470 ps at ss (pump bench runs at commit 0aeab02, schematic) |
| cp | spice/cp.spice | 500 uA cascoded current-steering pump with 1 um mirrors for matching, lvt folded-cascode charge-sharing buffer, HOLD |
| loop_filter | spice/loop_filter.spice | R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 0.5 pF, kit resistors and MIM |
| pilqa | spice/pilqa.spice | the top |

## Benches

| Bench | Script | What it runs |
|---|---|---|
| vco | benches/vco.py | both cores with their coils, bias, buffers and divider loads; the hold level that the pump's HOLD buffer drives into the filter at -40, 27 and 125 C; every code at VCTRL 0.40, 0.535, the hold level, 1.165 and 1.30 V at -40 and 125 C, each code's table one run from a kick stepped up through VCTRL and each value settled from equal windows at its end; the band search by the RTL's rule at the hold level at -40, 27 and 125 C for every target from 3.12 to 3.28 GHz one count apart, with the searches that set CAL_FAIL; a held point at each temperature extreme against the table; start from rest (1 uV imbalance, bias enabled at 1 ns) at both temperatures; device stress over every run |
| pump | benches/pump.py | the detector driving the pump into the filter at the operating VCTRL, REF through two kit clock inverters and FB through a copy of the TSPC divider's last stage, with the oscillator gain measured in the same run: static phase error (each corner and 20 mismatch samples at tt), reference spur, pump current and matching and the dump node at 1.71 V at -40 and 125 C, HOLD settling from either rail, the CP_EN kick, the detector's output skew, device stress |
| model | benches/loop.py model | the blocks at -40, 27 and 125 C, fitted into the real-number model's parameter file, then the model's loop margin, temperature ramps and cold starts in Icarus |
| loop | benches/loop.py loop | the operating point at the corner, then the specification's two runs: a settling run of the transistor detector, pump and filter around a behavioural oscillator and divider fitted in the same bench run, through a 100 ps phase step and 200 REF cycles, and ten REF cycles of the whole transistor top from lock through the same step, with the model on that step and the stress of every device of the top |
| logic | benches/logic.py | the self-checking testbench of pilqa_ctrl around the real-number model over the corner range of its parameters, and the Icarus reset test |

The whole transistor loop through its step and 40 REF cycles would take over 30 CPU-minutes a corner, so the loop bench runs the specification's two runs in its place. The settling run holds the bias, detector, pump and filter as transistors around a behavioural oscillator and divider. The oscillator's gain is a 30 mV secant of the bench's own tuning runs at the operating point, VCTRL carries the varactor gates' capacitance from an AC run of both cores at the operating point, and FB is a ramp with the transistor run's median FB rise time, delayed by the divider's delay measured in the same run. It starts in lock, REF (100 ohm source, 50 ps edges) steps 100 ps ahead, and it counts as locked when each of the last 8 of the 200 REF cycles after the step holds 32 oscillator cycles and a phase error within 20 ps, and every correction has the right sign about the detector's balance (the error at which its net pulse width crosses zero, which must itself lie within 20 ps): the detector's net pulse width whenever the error is more than 5 ps from the balance, and the step of the pump node whenever it is more than 30 ps from it. The transistor run is the whole top, started from the operating point with the cores kicked by a current pulse and the pump off. REF is aligned with FB 100 ns after the kick, the pump is enabled, and after one REF cycle in lock REF steps 100 ps ahead. Each of the ten REF cycles after the step must hold 32 oscillator cycles with every correction of the right sign about that run's own balance. Over the same last 8 cycles the settling run must lie within 2 ps of the charge balance, the error at which the pump's net charge a cycle is zero and the loop rests (settling_rest_charge), and the row settling_rest asks the same about the detector's balance, which the pump's offset puts 4 to 5 ps away (pending). The bench prints the largest difference between the two runs over their ten shared cycles as a share of the step. VCTRL is read in every figure and plot as its mean over the 8 oscillator cycles before each REF edge, because it carries the varactors' harmonics (1.2 mV at 2f0 and 5.1 mV at 4f0 at tt, peak), which a REF edge locked to the oscillator would sample at one phase. Every device of the top is watched from 10 ns on, after the start from the forced operating point. locked needs both runs, power_mw comes from the transistor run's last 10 REF cycles, and the model runs the transistor run's step from the same state: the largest difference in phase error per REF cycle over those ten cycles, as a share of the step, is step_error_pct.

The benches run ngspice under signoff's own start-up file, which selects its HSPICE-compatible mode. The block designers' scratch runs outside signoff did not, and the same deck moved by about 6 MHz between the two, so the block figures in doc/failures.rst are indicative and the bench figures above are the ones that count.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the specification's limits (signoff/pilqa.limits.toml, a locked copy that is never edited). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which names every row not met and every part not built yet.

## Use

| Command | What it does |
|---|---|
| `make lock` | the loop bench at tt, printing its figures |
| `make vco` | the oscillator bench at tt |
| `make test` | the measurement-script tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make plots` | the tuning and lock plots in doc/ from the last `make vco` and `make lock` |
| `make mismatch` | the pump bench's 20 fixed-seed mismatch samples at ss and at ff, outside CI |

Tools: ngspice 45, Icarus Verilog 13 (iverilog and vvp, for the logic and model benches), Yosys (the synthesis test of pilqa_ctrl), the `signoff` command, Python 3.11 with numpy and pytest (matplotlib for `make plots`), GNU make. The SKY130 PDK is taken from PDK_ROOT. `.ci/run` installs the Python packages and make, checks that the other tools are there, and runs `make test`.

## Design records

doc/design_review.rst keeps the design review's findings with their tests, and doc/failures.rst each design failure with its cause and fix.
