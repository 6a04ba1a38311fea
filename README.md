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
 bias (beta multiplier) ──► every block        BAND[2:0], CP_EN, HOLD, BIAS_EN from the control logic
```

The control logic, the real-number model, the jitter budget and the drawn oscillator cores are not built yet. They are listed in signoff/pending.

## Results

Every figure below comes from the schematic (hand-written SPICE with junction areas and estimated wire loads, no extraction yet). The oscillator bench figures are from its runs at commit 98f5bd1 and the loop bench figures from its runs at commit 40597f8 through `signoff sim`, and were reproduced exactly by a whole `signoff run` of the CI script on a clean clone; no circuit changed between the two commits.

| Row | Limit | Figure | Run | Status |
|---|---|---|---|---|
| tuning_low | at most 3.12 GHz | 2.931 (tt), 2.787 (ss), 3.094 (ff) GHz | vco bench, each corner, worst of -40 and 125 C | met |
| tuning_high | at least 3.28 GHz | 3.539 (tt), 3.408 (ss), 3.688 (ff) GHz | vco bench | met |
| band_overlap | at least 1 MHz | 97.1 (tt), 92.7 (ss), 100.0 (ff) MHz | vco bench | met |
| lock_typical | locked | locked: error -2.4 ps worst over the last 8 cycles, -1.5 ps at the end, from an 88.5 ps start | loop bench at tt | met |
| power | at most 50 mW | 30.2 mW | loop bench at tt, last 10 REF cycles | met |
| lock_corners | locked at every corner | locked at tt and ss (-1.9 ps at the end of the ss run, code 2, VCTRL 0.664 V, 27.8 mW); at ff the bench did not finish within its 45 minutes | loop bench | pending |
| varactor_spare, device_stress | | not reported by the bench yet | vco bench | pending |
| spur, static_error, iq_error | | benches not built | | pending |
| ramp_lock, ramp_error, jitter, loop_margin, cold_start, model_agreement | | model not built | | pending |
| logic_bench, logic_reset, flow_route, flow_setup, flow_hold | | logic not built | | pending |

Other figures of the same runs:

| Figure | Value | Run |
|---|---|---|
| operating point at tt | code 3, VCTRL 0.958 V | loop bench at tt |
| pump current | 500.6 uA | loop bench at tt, pinned at VCTRL |
| oscillator gain | -350 MHz/V | loop bench at tt, code 3 at VCTRL |
| crossover, phase margin | 1.96 MHz, 65.3 degrees | loop bench at tt, from the measured pump current, gain and filter transimpedance |
| start from rest (1 uV, lowest band, VCTRL 1.30 V) | 87 ns (tt), 105 to 118 ns (ss), 71 to 75 ns (ff), from BIAS_EN | vco bench, -40 and 125 C |
| quadrature sequence | Q lags I on every code at both temperatures, every corner | vco bench |
| loop run cost at tt | 82,563 time points, 938 to 1,041 s of CPU (11.4 to 12.6 ms a point) for the closed-loop run, 24 to 26 min for the whole bench on one thread | loop bench at tt, in the CI run and alone |
| oscillator bench cost | 8.3 (ss) to 9.5 (ff) min a corner on one thread | vco bench |

The whole `make test` took 47 minutes on 8 cores, most of it waiting for the ff loop bench to reach its time limit. The whole loop bench at tt takes 24 to 26 minutes, over its 20-minute budget but under the 30 minutes past which the two-run form would replace it. The oscillator bench takes 8 to 10 minutes a corner against a 5-minute budget. The loop bench's effective step is 88.5 ps, not 100 ps, because the pump's first pulses after CP_EN rises move VCTRL by about 10 mV in the three REF cycles before the step with no phase error to correct, so the oscillator gains 11.5 ps before the step (listed as open).

![tuning](doc/tuning_tt.png)

![lock](doc/lock_tt.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.8 V plus or minus 5% |
| REF | in | reference clock, CMOS |
| CK0, CK90, CK180, CK270 | out | quadrature clocks, CMOS, 50 fF load each |
| FB | out | divided clock to the control logic |
| BAND[2:0] | in | bank code for both cores, code 0 is the highest band |
| CP_EN | in | pump enable |
| HOLD | in | drives VCTRL to VMID (0.85 V) during band search |
| BIAS_EN | in | bias and oscillator enable |
| VCTRL | analog | control voltage, brought out for test only |

The oscillator gain is negative (frequency falls as VCTRL rises), so the detector's up output drives the pump's sink.

## Blocks

| Block | File | Circuit |
|---|---|---|
| bias | spice/bias.spice | beta multiplier with start-up, six cascoded 50 uA outputs, VTAIL (about VDD - 0.22 V), VMID (0.85 V), VVAR (0.30 V with a positive temperature slope) |
| vco_core | spice/vco_core.spice | cross-coupled nfet pair, lvt split tails in series below it on one 4 mA source, 3-bit binary MIM bank of repeated unit cells, inversion-mode nfet varactors AC-coupled and biased from VVAR |
| coil | spice/coil.spice | coupled pi model, Q of 10, 2 nH differential primary, secondary to the other core's split tails (a model, never drawn) |
| buffer | spice/buffer.spice | AC-coupled self-biased lvt inverter chain into 50 fF |
| cml_div2 | spice/cml_div2.spice | CML master-slave divide-by-2, AC-coupled clock |
| div_dummy | spice/div_dummy.spice | the divider's input load on the Q tank |
| cml2cmos | spice/cml2cmos.spice | 0.8 GHz CML to CMOS |
| tspc_div8 | spice/tspc_div8.spice | three TSPC divide-by-2 stages |
| pfd | spice/pfd.spice | nine-NAND detector, minimum pulse 208 ps at ff and 392 ps at ss |
| cp | spice/cp.spice | 500 uA cascoded current-steering pump, lvt folded-cascode charge-sharing buffer, HOLD |
| loop_filter | spice/loop_filter.spice | R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 0.5 pF, kit resistors and MIM |
| pilqa | spice/pilqa.spice | the top |

Behavioural views of the oscillator and the divider chain are kept in model/spice/ for the two-run form of the loop bench. The top never includes them.

## Benches

| Bench | Script | What it runs |
|---|---|---|
| vco | benches/vco.py | both cores with their coils, bias, buffers and divider loads; every code at VCTRL 0.40, 0.85 and 1.30 V at -40 and 125 C, stepped in one run per temperature; start from rest (1 uV imbalance, bias enabled at 1 ns) at both temperatures |
| loop | benches/loop.py | the operating point at the corner (VCTRL for 3.2 GHz on code 3, oscillator gain, pump current, filter transimpedance with both cores on VCTRL), then the whole transistor top for 40 REF cycles with a 100 ps phase step |

The loop run starts from the operating point with the pump off until the FB edges have settled, then REF (100 ohm source, 50 ps edges) leads FB by 100 ps. It counts as locked when each of the last 8 REF cycles holds 32 oscillator cycles and a phase error within 20 ps, and the correction has the right sign throughout: the detector's net pulse width whenever the error exceeds 5 ps, and the step of the pump node whenever it exceeds 30 ps.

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

Tools: ngspice 45, the `signoff` command, Python 3.11 with numpy and pytest (matplotlib for `make plots`), GNU make. The SKY130 PDK is taken from PDK_ROOT. `.ci/run` installs the Python packages and make, and runs `make test`.

## Design records

doc/design_review.rst keeps the design review's findings with their tests, and doc/failures.rst each design failure with its cause and fix.
