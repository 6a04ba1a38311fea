Model bench
===========

The model bench (benches/model.py) measures the analog blocks at its corner's process and supply at -40, 27 and 125 C, writes the parameter file of the real-number model in its own run folder, and runs the model's scenarios on it. Nothing is carried over from another bench or another run. The same module serves the loop bench, which runs the model's phase step from the state of its transistor run and compares the two.

Characterisation
----------------

Each block is simulated in its own deck through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and each deck steps the temperature with ``option temp`` between its analyses. Every deck copies the top's wiring and loads, and takes its bias currents and levels from its own bias block.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Parameter
     - Measurement
   * - isink, isource
     - DC operating point of the pump with its sink (detector up) or source (detector dn) switched on and its output pinned at each control point
   * - hold
     - the smaller of the currents that the hold buffer drives into an output pinned at 0.40 and at 1.30 V
   * - vmid
     - the hold buffer's level into a filter with no other load
   * - r1, r3, c1, c2, c3
     - AC impedance and transfer of the filter alone from the pump node, fitted
   * - varactor load
     - AC admittance of both cores, with their coils and bias, on a VCTRL source at each control point
   * - reset
     - width of up and dn at VDD/2 when REF and FB rise together through 100 ohm with 50 ps edges, with the pump as load
   * - divider_delay
     - the chain of both divide-by-2 stages, the converter and the divide-by-8 driven by a 3.2 GHz sine of 0.5 V on each tank node through 200 ohm, with a detector input as load, at a 10 ps step; the delay is traced back stage by stage from the last FB rise to the tank crossing that clocked it, and the last half period of FB must hold 16 tank cycles within half a cycle
   * - fvco
     - frequency of each point from its own 0.1 V kick with code and VCTRL held, as the oscillator bench starts its points, run for 16 ns and settled from three 2 ns windows at its end; the points at 0.40 V and 27 C run at a 5 ps step, and every other point at 50 steps a cycle, with 2% in hand, of the slowest point already read at 27 C on a code and VCTRL no higher
   * - start
     - the oscillator bench's start from rest (code 7, VCTRL 1.30 V, 1 uV imbalance, BIAS_EN at 1 ns) at a 25 ps step, to 90% of the settled swing that the tuning run read on the same code and VCTRL at that temperature, or ``never`` when the swing has not reached it 300 ns after BIAS_EN, or ``unmeasured``

The pump table has a point at every control point of the tuning table (0.40, 0.535, 0.85, 1.165 and 1.30 V).

The start from rest is run only at the temperatures that a scenario starts from: the corner's own for the cold start, and -40 and 125 C for the ramps. The parameter file marks the others ``unmeasured``, and the model stops with an error if a start ever reads one. The start run ends as soon as the swing crosses its threshold, because the settled swing is already known from the tuning run of the same code and VCTRL (code 7 at 1.30 V is the fit's check point at every temperature). The scenarios need the start time only to well within the logic's bias settle (320 ns at its reset value), so the start runs at about 14 steps a cycle. At tt the 25 ps step moved the three start times by 0.3 to 1.0 ns against the 15 ps step of the oscillator bench, and cut their time points by 39%. The divider is driven by a source, so its timing error does not build up from cycle to cycle as an oscillator's does, and at tt its delays moved by 0.5 to 0.9 ps between the 6 ps and 10 ps steps.

Fits
----

The tank's frequency moves with the bank code and with the varactor in ways that one code's curve and a few other points describe. Code 3 is read at every control point, and at 27 C codes 0 and 7 are read at 0.85 V. Each bank bit adds a fixed capacitance, which moves the frequency as its cube, so the step measured at 0.85 V is carried along the curve and to the other temperatures as the cube of code 3's frequency:

    f(c, v) = f3(v) + (b0 d + q d\ :sup:`2`) (f3(v) / f3,27(0.85))\ :sup:`3`, with d = c - 3,

where f3,27(0.85) is code 3's frequency at 0.85 V and 27 C, and b0 and q come from codes 0 and 7 at 0.85 V and 27 C. Code 7 at 1.30 V is read as a check at every temperature, and code 0 at 0.40 V at 27 C as well. The bench fails if the table misses a check by more than 0.2% (two counts of a search window). Two other forms were tried on the 27 C readings of the tt and ff runs. A step that adds a term proportional to f3(v) - f3(0.85), fitted from three points, missed code 7 at 1.30 V by 0.26% at ff and 27 C (Design failures, Model). A step that is fixed in 1/f\ :sup:`2`, as an ideal LC tank would give, missed code 0 at 0.40 V by 0.16% at tt and 27 C.

The filter alone is an exact RC network, so R1, C1, C2, R3 and its own C3 are fitted to its input impedance and transfer over 10 kHz to 200 MHz and must match within 1%. The varactor gates are not a plain capacitor, because their capacitance falls with frequency through the loop's band (Design failures, Model). The parameter file takes c3 as the filter's own C3 plus the gates' capacitance at 2 MHz (the loop's crossover) at VMID, averaged over the three temperatures. C1 and C2 are averaged over temperature, and R1 and R3 are written at each temperature. The loop margin uses the measured admittance of the gates at each control point, not the fitted c3.

Loop margin
-----------

The codes that the band search can keep are found by the oscillator bench's band search (benches/bands.py) on the parameter table, at the hold level, at every 5 C from -40 to 125 C and every 10 kHz from 97.5 to 102.5 MHz. Searches that would set CAL_FAIL are left out.

The oscillator gain is read at both temperature extremes from code 3's frequency at three more points, 30 mV beside each point of the lock window: at 0.505 V for 0.535 V, at 0.88 V for 0.85 V and at 1.195 V for 1.165 V. At the ends of the window the secant lies outside it, where the curve is flatter, so the gain taken there is the lower one. The secant is taken between the last windows of its two points, not between their settled values. Both points approach from their kicks alike, so the approach cancels in the difference, while the extrapolation of each point can move it by a few hundredths of a percent, a tenth of a 30 mV secant (Design failures, Model, "Model bench over its budget"). The gain of another code is code 3's times 1 + 3 (b0 d + q d\ :sup:`2`) f3(v)\ :sup:`2` / f3,27(0.85)\ :sup:`3`, the derivative of the fit. The secants of the table's own segments are not used, because the tuning curve is an S shape and they differ from the local gain by up to a factor of 1.6 (Design failures, Model).

At each window point, code and temperature extreme, the open-loop gain is Icp/(2 pi) times the filter's transimpedance with the measured gate admittance, times Kvco/(s N), with Icp the mean of the sink and source currents at that point (benches/loopgain.py). The bench prints the worst margin and, on a comment line, its code, VCTRL, temperature, crossover, gain and pump current.

Scenarios
---------

The scenario top of model/scenario.f is compiled once into the run folder and run with the parameter file.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Scenario
     - Runs
   * - cold
     - at the corner's temperature with REF at 97.5, 100 and 102.5 MHz; cold_start_locked is the smallest result and lock_time_us the longest lock time, printed only when all three lock
   * - ramp
     - from -40 C and from 125 C, 1 ms each way, each at the reference frequency whose search at the starting temperature leaves VCTRL nearest an end of the control range somewhere over -40 to 125 C on the parameter table; ramp_losses and ramp_error_ps are the larger of the two, and neither is printed if either ramp did not lock before it started

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Figure
     - Row
     - Meaning
   * - margin_deg
     - loop_margin
     - worst phase margin over the kept codes, the lock window and both temperature extremes
   * - ramp_losses
     - ramp_lock
     - falls of LOCKED during the ramps
   * - ramp_error_ps
     - ramp_error
     - peak phase error at FB edges during the ramps
   * - cold_start_locked
     - cold_start
     - 1 when every cold start locked
   * - lock_time_us
     -
     - time from BIAS_EN to LOCKED, the longest of the cold starts

A comment line says what was measured and what was fitted, and one line per temperature gives the main parameters. The bench's cost follows its figures as bench_cpu_s, bench_wall_s, bench_time_points, bench_ngspice_runs and bench_workers. The last comment line shares bench_cpu_s out over the parts in proportion to the time that each part's runs held a worker, because the simulators of all the workers are reaped by one process, which cannot tell whose CPU time it collects.

Runs
----

The decks and scenarios run on the worker pool (one ngspice or vvp each, as many as the cores the bench may use), each in a run folder of its own below the bench's. The tuning points at 27 C bound the time step of every other point, and a start needs the swing that the tuning run read at its temperature, so the bench goes in four rounds, each of which waits for the one before.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - Round
     - Runs
   * - 1
     - the divider, detector, pump, hold buffer and filter decks, the two points at 0.40 V and 27 C, and the compilation of the scenarios
   * - 2
     - the other seven points at 27 C, and code 7 at 1.30 V at -40 and 125 C
   * - 3
     - the other points at -40 and 125 C, and the starts from rest
   * - 4
     - the cold starts, the ramps, and the band search and margin

The points of one temperature in one round are shared into decks of about equal time points, one deck for each worker but at least three points a deck, because each deck loads the netlist and finds the tank's level in a run of its own. Code 7 at 1.30 V at -40 and 125 C runs before 27 C has been read at 1.30 V, so its step comes from the 27 C points at 0.40 V. It runs at about 59 steps a cycle where the other points at those temperatures run at 51, and at tt it read 0.033% (125 C) and 0.039% (-40 C) higher than at 51 steps, as trapezoidal integration reads a tank low by about (2 pi / n)\ :sup:`2` / 12 at n steps a cycle.

Step comparison
---------------

``step_comparison(corner, code, vctrl, temp, step_s, transistor_errors, tuning_readings)`` is called by the loop bench after its transistor run. It measures the pump, hold buffer, filter, varactor load, reset width and divider delay at the run's temperature only, takes the operating code's tuning from readings the loop bench passes in (or reads two points 50 mV either side of VCTRL), and writes a one-temperature parameter file (step_params.txt). Its decks run side by side on the worker pool, below a run folder named step. Every code carries the operating code's curve there, because the step scenario reads no other, and the start is ``never`` because the step scenario starts the oscillator in lock. The reference is the code's own frequency at VCTRL divided by 32, so the model starts settled. The step scenario runs for as many REF cycles as the transistor run has errors, and step_error_pct is the largest difference between the two per cycle, as a share of the step. Sequences of unequal length fail.

Fault
-----

tests/faults/filter_r1_length.patch draws R1 a tenth as long as it should be (l=0.921 for l=9.21). The contact heads keep their length, so about a fifth of R1 remains (490 ohm at 27 C in the fault run below) and the zero moves from 0.33 to about 1.6 MHz, above the crossover. The loop margin must fall below 45 degrees with it.

Results
-------

Every figure here comes from the model, with parameters measured on the schematic (hand-written SPICE with junction areas and estimated wire loads) of the design of commit b38db13. The CI columns come from the CI script's whole ``signoff run`` of that commit, whose bench read its points for 20 ns from a 10 mV kick at a 5 ps step and took the gains between settled values. The other columns are runs of ``signoff sim signoff/pilqa.toml model`` with the bench of commit 6d1f0bc on the same circuits.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 12 12 12 12 8

   * - Figure
     - tt, CI
     - ss, CI
     - ff, CI
     - tt
     - ss
     - ff
     - Row
   * - margin_deg
     - 61.4
     - 60.9
     - 56.7
     - 61.7
     - 60.4
     - 56.7
     - loop_margin, at least 45
   * - worst case
     - code 4, 1.165 V, -40 C, 146 MHz/V
     - code 0, 0.85 V, 125 C, 419 MHz/V
     - code 6, 1.165 V, -40 C, 153 MHz/V
     - code 4, 1.165 V, -40 C, 150 MHz/V
     - code 0, 0.85 V, -40 C, 483 MHz/V
     - code 6, 1.165 V, -40 C, 153 MHz/V
     -
   * - kept codes
     - 2 to 4
     - 0 to 2
     - 3 to 6
     - 2 to 4
     - 0 to 2
     - 3 to 6
     -
   * - code 3 gain at -40 C, at 0.535, 0.85 and 1.165 V (MHz/V)
     - 243, 383, 155
     - 222, 382, 144
     - 258, 413, 179
     - 245, 399, 159
     - 230, 397, 136
     - 261, 414, 179
     -
   * - code 3 gain at 125 C (MHz/V)
     - 218, 340, 177
     - 207, 344, 189
     - 211, 352, 226
     - 219, 340, 179
     - 214, 328, 154
     - 214, 352, 224
     -
   * - ramp_losses
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - ramp_lock, at most 0
   * - ramp_error_ps
     - 1.38
     - 5.18
     - 3.50
     - 1.40
     - 5.18
     - 3.49
     - ramp_error, at most 30 ps
   * - cold_start_locked
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - cold_start, at least 1
   * - lock_time_us
     - 95.99
     - 95.99
     - 95.99
     - 95.99
     - 95.99
     - 95.99
     -
   * - worst tuning check miss
     - 0.139%, 125 C
     - 0.104%, 27 C
     - 0.135%, 125 C
     - 0.131%, 125 C
     - 0.114%, 125 C
     - 0.151%, 125 C
     -

Every worst check miss is on code 7 at 1.30 V. The new bench reads every point within 0.11% of the CI run, with medians 0.03 to 0.05% lower at the three corners because of its coarser time step (Design failures, Model, "Model bench over its budget"). In the CI run the fault filter_r1_length took the margin to 16.9 (tt), 20.4 (ss) and 14.3 degrees (ff), with R1 at 482 to 507 ohm from -40 to 125 C at tt. With the bench of commit 6d1f0bc and the fault applied to a copy of the tree, the tt run read R1 at the same 482 to 507 ohm and a margin of 17.1 degrees (code 4, 1.165 V, -40 C) in 763 s of CPU, so the row is missed as it must be. The fault was not run at ss and ff with this bench.

The bench's CPU time by part, on one thread of a machine shared with other simulations, was as follows (seconds). The two tt runs of commits b1f1256 and 6d1f0bc simulated the same points, and differ only in how the gains are taken from them and in the machine's load, which slowed the unchanged decks by 1.1 to 1.6 times in the later run.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 10 10 10

   * - Part
     - tt, CI
     - ss, CI
     - ff, CI
     - tt, b1f1256
     - tt
     - ss
     - ff
   * - pump and hold buffer (2 decks)
     - 23.8
     - 23.1
     - 23.8
     - 14.4
     - 15.4
     - 18.8
     - 18.8
   * - filter and varactor load
     - 4.8
     - 4.7
     - 8.3
     - 3.8
     - 6.2
     - 6.3
     - 4.2
   * - detector
     - 12.1
     - 11.8
     - 15.2
     - 8.0
     - 10.6
     - 11.6
     - 8.2
   * - divider
     - 42.7
     - 48.6
     - 66.0
     - 33.0
     - 51.9
     - 41.4
     - 46.6
   * - oscillator tuning (27 points)
     - 655.0
     - 671.3
     - 645.3
     - 466.8
     - 571.0
     - 540.0
     - 475.3
   * - oscillator start (3 runs at tt, 2 at ss and ff)
     - 106.1
     - 91.6
     - 65.4
     - 103.7
     - 130.8
     - 104.2
     - 50.5
   * - band search and margin
     - 1.0
     - 1.1
     - 1.0
     - 1.0
     - 2.2
     - 2.3
     - 1.8
   * - model (compile, 3 cold starts, 2 ramps)
     - 88.7
     - 97.3
     - 90.3
     - 91.4
     - 135.5
     - 91.8
     - 97.0
   * - whole bench
     - 934
     - 950
     - 915
     - 722
     - 923
     - 816
     - 702
   * - wall time
     - not recorded
     - not recorded
     - not recorded
     - 725
     - 927
     - 819
     - 705

At tt the tuning points took 78,565 time points against 108,243 in the CI run. The bench is over its budget of 10 CPU-minutes a corner at every corner. Its 27 points are the fewest that the fit, its checks and the gains need: code 3 at the five control points at each temperature, the three gain points at each temperature extreme, codes 0 and 7 at 0.85 V and the check at code 0 and 0.40 V at 27 C, and the check at code 7 and 1.30 V at each temperature, which also gives the start its settled swing.

With the bank's feed resistors on res_high_po, KLU, and the runs on the worker pool, the bench was run through ``signoff sim`` on two cores of a machine that other simulations kept loaded (a load average of 8.4 to 9.5 on its 8 cores where it was read). The first column is the same bench run one deck after another (commit 815dcd0), before the worker pool. The time points are counted from the rows that the transient decks wrote, because bench_time_points leaves out every tuning deck (each ends with ``destroy all`` and ``reset``, which clear ngspice's count before its last report).

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Figure
     - tt, 815dcd0
     - tt, 8c89bb5
     - tt, 411785c
     - ss, 411785c
   * - margin_deg
     - 61.6
     - 61.6
     - 61.6
     - 60.4
   * - ramp_error_ps, ramp_losses
     - 1.41, 0
     - 1.41, 0
     - 1.41, 0
     - 5.20, 0
   * - cold_start_locked, lock_time_us
     - 1, 95.99
     - 1, 95.99
     - 1, 95.99
     - 1, 95.99
   * - worst tuning check miss
     - 0.132%, 125 C
     - 0.115%, 27 C
     - 0.115%, 27 C
     - 0.106%, 27 C
   * - start times at -40, 27 and 125 C (ns)
     - 80.7, 76.1, 78.3
     - 80.7, 76.1, 78.3
     - not kept, 76.8, 79.3
     - 114.7, not run, 105.1
   * - time points: tuning, starts, divider, detector
     - 72,130, 15,946, 10,530, 2,046
     - 72,874, 15,946, 10,530, 2,046
     - 72,874, 9,684, 6,330, 2,046
     - 70,339, 8,914, 6,330, 2,046
   * - bench_cpu_s
     - 747
     - 633
     - 721
     - 602
   * - bench_wall_s
     - 748
     - 328
     - 377
     - 310
   * - workers
     - one run at a time
     - 2
     - 2
     - 2

The CPU time of the same points moves by about 30% with the machine's load: the tuning decks of the second and third columns are the same runs and took 336 and 445 s of the bench's CPU time by its own share-out. The tuning points are about 60% of the bench, and the scenarios in Icarus about 20%, most of it the two ramps of 1 ms each way that the specification sets. The pump's five operating points at each temperature were also tried as one DC sweep of the pinned output in 45 mV steps, which passes through every control point. It gave the same currents to 1 nA but took 35.2 s of CPU against 7.7 s for the fifteen operating points, so it was not adopted.
