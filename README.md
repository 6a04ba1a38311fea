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

The control logic, pilqa_ctrl, is synthesisable SystemVerilog in rtl/. It sequences bias start, a hold settle, a binary band search on the divided clock and the hand-over to the pump, and it watches lock and REF. Real-number SystemVerilog models of the oscillator, pump, filter and dividers in model/ are fitted at each corner to block simulations made in the same bench run, and they close the loop around the logic for the cold start, the temperature ramps and the loop margin. The oscillator core is drawn (layout/vco_core.py, one cell placed twice), and every bench that holds the cores simulates its extracted netlist. The jitter budget, the logic's flow run and the datasheet are not built yet. They are listed in signoff/pending.

## Results

Every figure below comes from the CI script's whole `signoff run` on a clean clone of commit 125eb8b (schematic, hand-written SPICE with junction areas and estimated wire loads, no extraction yet) or, where the row says model, from the real-number model fitted in the same bench run. tt is tt, 1.80 V, 27 C; ss is ss, 1.71 V, 125 C with resistors and capacitors high; ff is ff, 1.89 V, -40 C with both low. Benches that bear on temperature run at -40 and 125 C at every corner.

| Row | Limit | tt | ss | ff | Bench | Status |
|---|---|---|---|---|---|---|
| tuning_low | at most 3.12 GHz | 2.863 | 2.742 | 2.996 | vco, schematic | met |
| tuning_high | at least 3.28 GHz | 3.540 | 3.420 | 3.672 | vco, schematic | met |
| band_overlap | at least 1 MHz | 137.8 | 122.9 | 152.4 | vco, schematic | met |
| varactor_spare | at least 15% | 37.4 | 27.5 | 30.5 | vco, schematic, searched at the measured hold level | met |
| band_search_calibrates | 0 searches with CAL_FAIL | 0 | 1 of 159 | 0 | vco, schematic | missed at ss (pending) |
| device_stress | at most 1.95 V | 1.859 | 1.775 | 1.942 | vco, schematic | met |
| start_cold, start_hot | started | 81, 78 ns | 114, 105 ns | 57, 60 ns | vco, schematic, from BIAS_EN | met |
| quadrature_sequence | Q lags I | 86.9 to 89.4 deg | 86.7 to 89.5 deg | 87.8 to 89.4 deg | vco, schematic | met |
| tuning_settled | at most 0.1% | 0.027 | 0.043 | 0.015 | vco, schematic | met |
| static_error | at most 50 ps, 20 samples | 19.4 (worst sample) | | | pump, schematic, mismatch | met |
| static_error_corners | at most 50 ps | 1.09 | 1.21 | 0.08 | pump, schematic | met |
| spur | at most -42 dBc | -76.9 | -70.4 | -81.2 | pump, schematic | met |
| pump_current_low, pump_current_high | 450 to 550 uA | 485.0 to 512.3 | 471.6 to 501.6 | 514.8 to 525.9 | pump, schematic, 1.71 V, -40 and 125 C | met |
| pump_matching | at most 5% | 2.24 | 2.62 | 2.13 | pump, schematic | met |
| pump_dump_error | at most 5 mV | 2.41 | 2.68 | 2.12 | pump, schematic | met |
| pump_hold_error | at most 2 mV | 0.34 | 0.35 | 0.27 | pump, schematic | met |
| pump_kick | at most 2 mV | 1.13 | 0.99 | 1.26 | pump, schematic | met |
| pump_stress | at most 1.95 V | 1.937 | 1.859 | 2.031 | pump, schematic | missed at ff (pending) |
| loop_margin | at least 45 deg | 61.6 | 60.4 | 56.8 | model | met |
| ramp_lock | 0 losses | 0 | 0 | 0 | model | met |
| ramp_error | at most 30 ps | 1.21 | 3.73 | 3.05 | model | met |
| cold_start | locked | locked | locked | locked | model, at 97.5, 100 and 102.5 MHz | met |
| lock_typical, lock_corners | locked | locked | locked | locked | loop, settling run (behavioural oscillator and divider) and the whole transistor run's count and signs | met |
| settling_rest_charge | at most 2 ps | 0.38 | 0.35 | 0.31 | loop, settling run, last 8 of 200 cycles from the charge balance | met |
| settling_rest | at most 2 ps | 4.35 | 3.02 | 4.68 | loop, settling run, last 8 of 200 cycles from the detector's balance | missed (pending) |
| top_stress | at most 1.95 V | 2.020 | 1.912 | 2.129 | loop, whole transistor run from 10 ns, every device of the top | missed at tt and ff (pending) |
| power | at most 50 mW | 38.3 | 34.3 | 42.7 | loop, whole transistor run, last 10 REF cycles | met |
| model_agreement | at most 20% | 4.86 | 3.90 | 4.20 | loop, whole transistor run against model, 10 REF cycles | met |
| logic_bench | 0 failures | 0 | | | logic, RTL and model in Icarus | met |
| logic_reset | 0 unknowns | 0 | | | logic, Icarus | met |
| jitter, fom_stretch, iq_error, iq_error_corners, flow_route, flow_setup, flow_hold | | not built | | | | pending |

The worst device of top_stress is the TSPC divider's xn2b at tt (2.020 V) and ff (2.129 V, drain to source). At ff the detector's xnf1 follows at 2.032 V, the pump's xmdx1 at 1.986 V and the converter's xmn3n at 1.958 V.

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| hold level at -40, 27 and 125 C | 0.8458, 0.8459, 0.8463 V | 0.8029, 0.8031, 0.8037 V | 0.8882, 0.8883, 0.8887 V | vco |
| operating point (code, VCTRL) | 3, 0.809 V | 1, 0.853 V | 5, 0.847 V | loop |
| pump current, oscillator gain (wide and 30 mV secant) at the operating point | 502.1 uA, -371.4 and -374.2 MHz/V | 482.8 uA, -355.9 and -360.3 MHz/V | 527.2 uA, -369.7 and -374.0 MHz/V | loop |
| crossover, phase margin at the operating point | 2.10 MHz, 66.1 deg | 2.23 MHz, 63.0 deg | 1.89 MHz, 65.9 deg | loop |
| divider delay (tank edge to FB) | 973 ps | 1,239 ps | 772 ps | loop |
| settling run's final error, detector balance and charge balance | -0.74, -4.88 and -0.37 ps | -4.98, -8.00 and -4.84 ps | 1.29, -3.34 and 1.57 ps | loop, settling run |
| settling against transistor run over their ten shared cycles | 3.4% of the step | 3.9% | 1.8% | loop |
| whole transistor run's error ten cycles after the step, and its balance | 25.9 ps, -6.5 ps | 23.4 ps, -10.2 ps | 30.0 ps, -4.4 ps | loop, transistor run |
| VCTRL ripple at 2f0 and 4f0, peak | 1.16, 5.12 mV | 0.83, 3.21 mV | 0.76, 7.57 mV | loop, transistor run before the step |
| gain range over the codes the search keeps | 273 to 361 MHz/V | 270 to 382 MHz/V | 260 to 366 MHz/V | vco |
| cold-start lock time | 96.0 us | 96.0 us | 96.0 us | model, 97.5 MHz |

The ripple on VCTRL repeats every oscillator cycle, so it puts sidebands at the oscillator's own harmonics (about -82.5 dBc at 3f0 and 5f0 at tt, -79 dBc at ff) and adds no jitter. A local RC on each core's varactor gates would remove it, and is not needed.

The three faults of the configuration were caught in the same run: filter_r1_length (R1 drawn a tenth as long) took the model's loop margin to 14.3 to 19.7 degrees, sink_dump_switch_phase (the sink's dump switch driven from the out switch's phase) took the static phase error to between 1,613 and 1,848 ps, and neighbour_direction (the band search measures the neighbour on the wrong side) gave 12 failures in the logic bench. The mismatch samples at the other corners (`make mismatch`, outside CI) gave a worst static error of 23.4 ps at ss and 12.6 ps at ff (pump bench through signoff sim, commit 2e33915, before VMID's divider moved to res_high_po).

![tuning](doc/tuning_tt.png)

![lock](doc/lock_tt.png)

Both plots are drawn by doc/plots.py from the tt runs of the vco and loop benches in the same CI run (`python3 doc/plots.py build/signoff/pilqa` after a whole `signoff run`, or `make plots` after `make vco` and `make lock`).

### Simulation cost

Each bench spreads its independent ngspice and Icarus runs over worker threads, one run folder each, as many as the cores that the process may use. Every run first takes one of the machine's cores through lock-file slots shared by every bench, so the benches that signoff starts side by side never put more runs on the machine than it has cores, and each run's own time limit starts when it has a core. Transient and AC decks use KLU, which cost 10 to 12% less a time point, except decks with .noise and the pump bench's decks with idle cores (design failures, Pump). Every bench prints bench_cpu_s, bench_wall_s, bench_time_points and bench_workers. The figures below are from the same CI run, on 8 cores, with every bench sharing the machine.

| Bench | CPU a corner (tt, ss, ff) | Time points a corner | CPU a time point | Wall a corner | Before (CI run of commit 8e98559) |
|---|---|---|---|---|---|
| vco | 1,341, 1,179, 1,357 s | 220,960, 213,713, 228,734 | 5.5 to 6.1 ms | 12 to 13 min | 2,389 to 2,610 s |
| loop | 867, 897, 963 s | 159,913, 171,979, 170,579 | 5.2 to 5.6 ms (the transistor run 9.2 to 10.5 ms) | 8.4 to 9.3 min | 760 to 948 s |
| model | 659, 587, 630 s | 90,954, 87,636, 88,956 (ngspice) | 6.7 to 7.2 ms with the Icarus runs | 11 to 14 min | 980 to 1,015 s |
| pump | 114, 125, 116 s, and 39 to 52 s a mismatch sample | 14,293, 15,904, 14,424 | 7.8 to 8.0 ms | 4 to 9 min | 166 to 185 s, 48 s a sample |
| logic | 111 s | none (Icarus) | | 1.0 min | |

The whole CI script took 32.3 minutes of wall time on 8 cores (24.0 minutes for the spec check and 7.6 for the faults) and 203 CPU-minutes (11,998 s user and 199 s system), against 75 minutes and 319 CPU-minutes in the CI run of commit 8e98559. The aim of 40 minutes is met and the aim of 170 CPU-minutes is not: the benches' own figures add up to 165 CPU-minutes in the spec check, and the filter fault's model reruns and the other faults take the rest. On a 2-core machine the same work would take about 100 minutes, inside CI's 120 but with little room for the drawn cores, the iq bench and the jitter budget. The budgets still missed are on the pending list.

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
| bias | spice/bias.spice | beta multiplier with start-up for the divider, dummy and VVAR currents; a second, temperature-flat reference on n-diffusion resistors (ptat plus ctat) for the pump and core currents; cascoded 50 uA outputs, VTAIL (about 0.65 VDD), VMID (0.472 VDD from a res_high_po divider), VVAR (about 0.3 V with a positive temperature slope, driven by a source follower so that the varactor and bank feeds settle fast) |
| vco_core | spice/vco_core.spice, layout/vco_core.py | cross-coupled nfet pair with grounded lvt split tails below it, about 4 mA fed into the primary's centre tap from a cascoded lvt pfet source (tank near 0.9 V), 3-bit binary MIM bank of repeated 7.6 um unit cells with their off plates fed through res_high_po, inversion-mode nfet varactors AC-coupled and biased from VVAR; drawn in 98.7 by 198.6 um with its two halves mirrored about the cell's axis |
| coil | spice/coil.spice | coupled pi model, Q of 10, 2 nH differential primary, secondary to the other core's split tails (a model, never drawn) |
| buffer | spice/buffer.spice | AC-coupled self-biased lvt inverter chain into 50 fF, with a duty-cycle loop; first stage and loop devices long for delay matching |
| cml_div2 | spice/cml_div2.spice | CML master-slave divide-by-2, AC-coupled clock |
| div_dummy | spice/div_dummy.spice | the divider's input load on the Q tank, trimmed by a small MIM on each clock gate to the divider's own load |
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
| iq | benches/iq.py | both cores with their coils, bias, the four buffers (50 fF each), the first CML divider on I and its dummy on Q, at the loop's operating point: the phase between successive buffered outputs from both start sequences (I kicked a quarter period before Q, and Q before I), the worst deviation from 90 degrees and the runs that settled with CK90 leading CK0; 20 fixed-seed mismatch samples at tt, each from the I-first start. benches/iq_spread.py gives the mean and sigma of the signed deviations over a mismatch run |
| core | benches/core.py | two extracted cores coupled through their coil models, with the bias block, code 0 at VCTRL 0.40 V at -40 and 125 C (configuration pilqa_vco) |
| logic | benches/logic.py | the self-checking testbench of pilqa_ctrl around the real-number model over the corner range of its parameters, and the Icarus reset test |

The whole transistor loop through its step and 40 REF cycles would take over 30 CPU-minutes a corner, so the loop bench runs the specification's two runs in its place. The settling run holds the bias, detector, pump and filter as transistors around a behavioural oscillator and divider. The oscillator's gain is a 30 mV secant of the bench's own tuning runs at the operating point, VCTRL carries the varactor gates' capacitance from an AC run of both cores at the operating point, and FB is a ramp with the transistor run's median FB rise time, delayed by the divider's delay measured in the same run. It starts in lock, REF (100 ohm source, 50 ps edges) steps 100 ps ahead, and it counts as locked when each of the last 8 of the 200 REF cycles after the step holds 32 oscillator cycles and a phase error within 20 ps, and every correction has the right sign about the detector's balance (the error at which its net pulse width crosses zero, which must itself lie within 20 ps): the detector's net pulse width whenever the error is more than 5 ps from the balance, and the step of the pump node whenever it is more than 30 ps from it. The transistor run is the whole top, started from the operating point with the cores kicked by a current pulse and the pump off. REF is aligned with FB 100 ns after the kick, the pump is enabled, and after one REF cycle in lock REF steps 100 ps ahead. Each of the ten REF cycles after the step must hold 32 oscillator cycles with every correction of the right sign about that run's own balance. Over the same last 8 cycles the settling run must lie within 2 ps of the charge balance, the error at which the pump's net charge a cycle is zero and the loop rests (settling_rest_charge), and the row settling_rest asks the same about the detector's balance, which the pump's offset puts 4 to 5 ps away (pending). The bench prints the largest difference between the two runs over their ten shared cycles as a share of the step. VCTRL is read in every figure and plot as its mean over the 8 oscillator cycles before each REF edge, because it carries the varactors' harmonics (1.2 mV at 2f0 and 5.1 mV at 4f0 at tt, peak), which a REF edge locked to the oscillator would sample at one phase. Every device of the top is watched from 10 ns on, after the start from the forced operating point. locked needs both runs, power_mw comes from the transistor run's last 10 REF cycles, and the model runs the transistor run's step from the same state: the largest difference in phase error per REF cycle over those ten cycles, as a share of the step, is step_error_pct.

The benches run ngspice under signoff's own start-up file, which selects its HSPICE-compatible mode. The block designers' scratch runs outside signoff did not, and the same deck moved by about 6 MHz between the two, so the block figures in doc/failures.rst are indicative and the bench figures above are the ones that count.

## Sign-off

The project needs the `signoff` command, which judges what the project has built against the specification's limits (signoff/pilqa.limits.toml, a locked copy that is never edited). Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, signoff/pending, which names every row not met and every part not built yet.

There are two configurations. signoff/pilqa.toml judges the whole PLL, its benches and the logic. signoff/pilqa_vco.toml (kind analog) judges the drawn core alone: DRC in the kit's KLayout deck and Magic's rules, LVS against spice/vco_core.spice by Magic and Netgen, capacitance-only extraction, and row core_fmax on two extracted cores. Magic extracts every finger as a device of its own, which costs about 14 times as much a time point, so the loop's configuration simulates the same extraction with its parallel fingers merged back into multi-finger devices by layout/merge_fingers.py, with every wiring capacitor kept. Merged, code 0 read 0.28% higher at tt than finger by finger (core bench, scratch run of commit d4028e7).

## Use

| Command | What it does |
|---|---|
| `make lock` | the loop bench at tt, printing its figures |
| `make vco` | the oscillator bench at tt |
| `make test` | the layout and its extraction, the measurement-script tests, then `signoff run` on each configuration in signoff/, then the pending list |
| `make layout` | the core's GDS, build/gds/vco_core.gds, from layout/vco_core.py |
| `make extract` | the core's extraction through signoff and its merged netlist in build/pex/ |
| `make plots` | the tuning and lock plots in doc/ from the last `make vco` and `make lock` |
| `make mismatch` | the pump bench's 20 fixed-seed mismatch samples at ss and at ff, outside CI |

Tools: ngspice 45, Icarus Verilog 13 (iverilog and vvp, for the logic and model benches), Yosys (the synthesis test of pilqa_ctrl), Magic and Netgen (DRC, LVS and extraction through signoff), the `signoff` command, the klayout Python module (PYTHON_EXE names the Python that has it), Python 3.11 with numpy and pytest (matplotlib for `make plots`), GNU make. The SKY130 PDK is taken from PDK_ROOT. `.ci/run` installs the Python packages and make, checks that the other tools are there, and runs `make test`.

## Design records

doc/design_review.rst keeps the design review's findings with their tests, and doc/failures.rst each design failure with its cause and fix.
