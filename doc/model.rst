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
     - the chain of both divide-by-2 stages, the converter and the divide-by-8 driven by a 3.2 GHz sine of 0.5 V on each tank node through 200 ohm, with a detector input as load; the delay is traced back stage by stage from the last FB rise to the tank crossing that clocked it, and the last half period of FB must hold 16 tank cycles within half a cycle
   * - fvco
     - frequency of each point from its own kick with code and VCTRL held, as the oscillator bench's tuning module starts it, run for 20 ns and settled from three 2 ns windows at its end
   * - start
     - the oscillator bench's start from rest (code 7, VCTRL 1.30 V, 1 uV imbalance, BIAS_EN at 1 ns) to 90% of the settled swing that the tuning run read on the same code and VCTRL at that temperature, or ``never`` when the swing has not reached it 300 ns after BIAS_EN, or ``unmeasured``

The pump table has a point at every control point of the tuning table (0.40, 0.535, 0.85, 1.165 and 1.30 V).

The start from rest is run only at the temperatures that a scenario starts from: the corner's own for the cold start, and -40 and 125 C for the ramps. The parameter file marks the others ``unmeasured``, and the model stops with an error if a start ever reads one. The start run ends as soon as the swing crosses its threshold, because the settled swing is already known from the tuning run of the same code and VCTRL (code 7 at 1.30 V is the fit's check point at every temperature).

Fits
----

The tank's frequency moves with the bank code and with the varactor in ways that one code's curve and a few other points describe. Code 3 is read at every control point, and at 27 C codes 0 and 7 are read at 0.85 V. Each bank bit adds a fixed capacitance, which moves the frequency as its cube, so the step measured at 0.85 V is carried along the curve and to the other temperatures as the cube of code 3's frequency:

    f(c, v) = f3(v) + (b0 d + q d\ :sup:`2`) (f3(v) / f3,27(0.85))\ :sup:`3`, with d = c - 3,

where f3,27(0.85) is code 3's frequency at 0.85 V and 27 C, and b0 and q come from codes 0 and 7 at 0.85 V and 27 C. Code 7 at 1.30 V is read as a check at every temperature, and code 0 at 0.40 V at 27 C as well. The bench fails if the table misses a check by more than 0.2% (two counts of a search window). Two other forms were tried on the 27 C readings of the tt and ff runs. A step that adds a term proportional to f3(v) - f3(0.85), fitted from three points, missed code 7 at 1.30 V by 0.26% at ff and 27 C (Design failures, Model). A step that is fixed in 1/f\ :sup:`2`, as an ideal LC tank would give, missed code 0 at 0.40 V by 0.16% at tt and 27 C.

The filter alone is an exact RC network, so R1, C1, C2, R3 and its own C3 are fitted to its input impedance and transfer over 10 kHz to 200 MHz and must match within 1%. The varactor gates are not a plain capacitor, because their capacitance falls with frequency through the loop's band (Design failures, Model). The parameter file takes c3 as the filter's own C3 plus the gates' capacitance at 2 MHz (the loop's crossover) at VMID, averaged over the three temperatures. C1 and C2 are averaged over temperature, and R1 and R3 are written at each temperature. The loop margin uses the measured admittance of the gates at each control point, not the fitted c3.

Loop margin
-----------

The codes that the band search can keep are found by the oscillator bench's band search (benches/bands.py) on the parameter table, at the hold level, at every 5 C from -40 to 125 C and every 10 kHz from 97.5 to 102.5 MHz. Searches that would set CAL_FAIL are left out.

The oscillator gain is read at both temperature extremes from code 3's frequency at three more points, 30 mV beside each point of the lock window: at 0.505 V for 0.535 V, at 0.88 V for 0.85 V and at 1.195 V for 1.165 V. At the ends of the window the secant lies outside it, where the curve is flatter, so the gain taken there is the lower one. The gain of another code is code 3's times 1 + 3 (b0 d + q d\ :sup:`2`) f3(v)\ :sup:`2` / f3,27(0.85)\ :sup:`3`, the derivative of the fit. The secants of the table's own segments are not used, because the tuning curve is an S shape and they differ from the local gain by up to a factor of 1.6 (Design failures, Model).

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
   * - cpu_s
     -
     - CPU time of the bench and its simulators

A comment line says what was measured and what was fitted, one line per temperature gives the main parameters, and the last comment line gives the CPU time by part.

Step comparison
---------------

``step_comparison(corner, code, vctrl, temp, step_s, transistor_errors, tuning_readings)`` is called by the loop bench after its transistor run. It measures the pump, hold buffer, filter, varactor load, reset width and divider delay at the run's temperature only, takes the operating code's tuning from readings the loop bench passes in (or reads two points 50 mV either side of VCTRL), and writes a one-temperature parameter file (step_params.txt). Every code carries the operating code's curve there, because the step scenario reads no other, and the start is ``never`` because the step scenario starts the oscillator in lock. The reference is the code's own frequency at VCTRL divided by 32, so the model starts settled. The step scenario runs for as many REF cycles as the transistor run has errors, and step_error_pct is the largest difference between the two per cycle, as a share of the step. Sequences of unequal length fail.

Fault
-----

tests/faults/filter_r1_length.patch draws R1 a tenth as long as it should be (l=0.921 for l=9.21). The contact heads keep their length, so about a fifth of R1 remains (490 ohm at 27 C in the fault run below) and the zero moves from 0.33 to about 1.6 MHz, above the crossover. The loop margin must fall below 45 degrees with it.

Results
-------

Every figure here comes from the model, with parameters measured on the schematic (hand-written SPICE with junction areas and estimated wire loads), on the merged design with the faster varactor bias of commit df120cc. Each run went through ``signoff sim signoff/pilqa.toml model`` with the benches of the commit named in the table. The tt runs used the earlier form of the code step (Design failures, Model, "Code step at ff"), and the tt run was not repeated with the present form.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 16 14

   * - Figure
     - tt
     - ff
     - ss
     - tt with the fault
     - Row
   * - margin_deg
     - 61.3
     - 56.0
     - not reached
     - 16.8
     - loop_margin, at least 45
   * - worst case
     - code 4, 1.165 V, -40 C, 144 MHz/V, 512 uA, 0.87 MHz
     - code 7, 1.165 V, -40 C, 146 MHz/V, 526 uA, 0.83 MHz
     -
     - code 4, 1.165 V, -40 C, 0.54 MHz
     -
   * - kept codes
     - 2 to 4
     - 4 to 7
     -
     - 2 to 4
     -
   * - ramp_losses
     - 0
     - 0
     - not reached
     - 0
     - ramp_lock, at most 0
   * - ramp_error_ps
     - 1.07
     - 3.13
     - not reached
     - 1.08
     - ramp_error, at most 30 ps
   * - cold_start_locked
     - 1
     - 1
     - not reached
     - 1
     - cold_start, at least 1
   * - lock_time_us
     - 95.99
     - 95.99
     - not reached
     - 95.99
     -
   * - worst tuning check miss
     - 0.148%
     - 0.035%
     - within 0.2% at 27 and -40 C
     - 0.148%
     -
   * - commit of the benches
     - db3571e
     - a85c217
     - a85c217
     - db3571e
     -

The ss run stopped at 125 C, where code 7 at 1.30 V still had a growing swing (0.286 to 0.425 V) in its last two windows at 20 ns (Design failures, Model, "Slow start of code 7 at ss and 125 C"), so no figure of ss is given. In the fault run R1 read 482 to 507 ohm from -40 to 125 C against 2337 to 2533 ohm in the clean run. At ff the cold start at -40 C with REF at 97.5 MHz locked on code 6, where code 7 counts 1015 and code 6 counts 1032 at the hold level.

The bench's CPU time by part, on one thread of a machine shared with other simulations, was as follows (seconds). The tt column is the run with the fault, whose parts are the clean run's apart from the filter's values.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part
     - tt with the fault
     - ff
     - ss
   * - pump and hold buffer (2 decks)
     - 18.0
     - 19.5
     - not printed
   * - filter and varactor load
     - 6.6
     - 6.9
     - not printed
   * - detector
     - 12.3
     - 7.8
     - not printed
   * - divider
     - 37.8
     - 38.6
     - not printed
   * - oscillator tuning (27 points of 20 ns)
     - 665.5
     - 692.1
     - not printed
   * - oscillator start (3 runs at tt, 2 at ff and ss)
     - 108.3
     - 74.7
     - not printed
   * - band search and margin
     - 1.8
     - 2.1
     - not reached
   * - model (compile, 3 cold starts, 2 ramps)
     - 113.6
     - 106.5
     - not reached
   * - whole bench
     - 964
     - 948
     - 677 (stopped)
   * - wall time
     - 966
     - 951
     - 679

The clean tt run took 929 s of CPU and 933 s of wall time. The bench is over its budget of 10 CPU-minutes a corner. The tuning points take about 24 s each (20 ns at 5 ps steps from a kick, after an operating point), and 27 of them are about two thirds of the bench. The count is the fewest that this fit and its checks need: code 3 at the five control points at each temperature, the three gain points at each temperature extreme, codes 0 and 7 at 0.85 V and the check at code 0 and 0.40 V at 27 C, and the check at code 7 and 1.30 V at each temperature, which also gives the start its settled swing.
