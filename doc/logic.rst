Control logic and real-number model
===================================

pilqa_ctrl is the control logic of PILQA. It powers the bias up, parks the control voltage at VMID, picks the bank code by a search on the divided clock, hands the loop over to the pump and watches the lock. Almost all of it runs on REF. A small part runs on FB, which is REF times 32 divided by 32 and does not run during reset or while the oscillator is off. The RTL is synthesisable SystemVerilog, one module a file in rtl/.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Function
   * - pilqa_ctrl
     - top, with the watchdog gating of the outputs
   * - pilqa_sequencer
     - states, output levels, hold settle and the FB-missing check
   * - pilqa_band_search
     - successive approximation on three bits and the neighbour step
   * - pilqa_lock_detect
     - LOCKED, loss of lock and the settle time-out
   * - pilqa_window
     - 1024-cycle windows of FB edges
   * - pilqa_fb_counter
     - 4-bit Gray count of FB edges (FB domain)
   * - pilqa_fb_edges
     - the Gray count synchronised into REF and turned into FB edges per REF cycle
   * - pilqa_ref_watchdog
     - 2-bit REF counter and its check in the FB domain
   * - pilqa_regs
     - register bus
   * - pilqa_sync, pilqa_reset_sync
     - two-flip-flop synchroniser and reset release

Ports and registers
-------------------

The ports and registers of pilqa_ctrl are listed in the PILQA datasheet (Ports, Registers).

Sequence
--------

.. list-table::
   :header-rows: 1
   :widths: 16 9 8 8 59

   * - State
     - BIAS_EN
     - HOLD
     - CP_EN
     - Leaves
   * - off
     - 0
     - 1
     - 0
     - when enable is set (it is set at reset)
   * - bias settle
     - 1
     - 1
     - 0
     - after the configured bias settle, 32 REF cycles at reset
   * - hold settle
     - 1
     - 1
     - 0
     - after 96 REF cycles, to the search (or to loop settle in manual band mode)
   * - search
     - 1
     - 1
     - 0
     - to loop settle with the kept code, or to hold settle with CAL_FAIL set when the kept count is more than 12 off 1024
   * - loop settle
     - 1
     - 0
     - 1
     - to locked after four windows in a row within 1 count of 1024, or to hold settle with CAL_FAIL set after 16 windows without that
   * - locked
     - 1
     - 0
     - 1
     - to hold settle on loss of lock

HOLD stays high through the search, so every window counts the oscillator with VCTRL at VMID. Every search is preceded by a hold settle, whatever the cause of the restart.

The search counts FB edges over a window of 1024 REF cycles. Starting from code 0, bits 2, 1 and 0 are tried in turn; a trial code that counts 1024 or more keeps its bit. The result is then measured again in its own window, and its neighbour on the side of the target is measured in the next: the slower code when the result counted 1024 or more, otherwise the faster one. The code nearer 1024 is kept and a tie keeps the result. No neighbour is measured when the result is code 7 counting 1024 or more, or code 0 counting less.

In the locked state a window more than 1 count off 1024 is loss of lock, and so is a slip accumulator of FB minus REF edges, cleared when LOCKED is set, that reaches 3 in magnitude. A standing frequency error of 0.2% reads 2 counts a window, and a smaller one is caught by the accumulator after 3 slipped cycles.

Special cases
-------------

The watchdog samples the top bit of a 2-bit REF counter through two FB flip-flops. When that bit has not changed for 8 FB cycles, LOCKED and CP_EN are forced low and HOLD high straight from the FB-domain flag, because the REF-domain logic is frozen while REF is missing. When REF returns, the flag reaches the sequencer through two REF flip-flops, REF_MISSING is latched in the status register and a hold settle and a new search follow.

From the search onward, 32 REF cycles without an FB edge set CAL_FAIL and restart the hold settle. An oscillator that never starts therefore ends in CAL_FAIL with the search retried, and no check fires during the bias and hold settles while the oscillator is still starting.

Clock domains and reset
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Signal
     - From, to
     - Crossing
   * - FB edge count
     - FB to REF
     - 4-bit Gray code through two flip-flops; the count is ignored until it first advances
   * - REF counter bit
     - REF to FB
     - two flip-flops
   * - REF missing flag
     - FB to REF
     - two flip-flops; it also gates LOCKED, CP_EN, HOLD and REF_MISSING directly
   * - rst_n
     - both
     - asserted asynchronously, released through two flip-flops in each domain

The FB registers must reset without a clock edge, because FB is still during reset. The flow must treat REF and FB as asynchronous and the paths from the FB-domain watchdog flag to the four gated outputs as asynchronous to REF.

Timing
------

At 100 MHz a window is 10.24 us. The search takes five windows (four when no neighbour is measured) and the lock at least four more, so a cold start reaches LOCKED about 9,360 REF cycles (93.6 us) after reset is released, of which 32 are bias settle and 96 hold settle. A failed calibration is retried after its own hold settle. Loss of lock from a window error is seen at the end of the window in which it occurs. With REF stopped, the outputs are forced about 11 FB cycles after the last REF edge.

Synthesis with Yosys (read_slang, synth -top pilqa_ctrl) gives 807 cells, 162 of them flip-flops, and no latches (tests/test_rtl.py checks that it synthesises without warnings or latches).

Layout flow
-----------

pilqa_ctrl is placed and routed by the kit's stock OpenROAD flow (OpenROAD-flow-scripts, platform sky130hd) from flow/config.mk and flow/constraint.sdc, with Yosys's read_slang as the SystemVerilog front end and the RTL files in the order of tb/tb.f. flow/run.sh runs the flow in build/flow, or in the bench's own folder under signoff, and stops after the final report, so no GDS is streamed. The flow bench (benches/flow.py) runs the script and prints route_violations, setup_slack_ns and hold_slack_ns, each the worst of the two corners, and `make flow` runs the same bench outside signoff.

The flow times and repairs both corners in one run, with the standard cells' own Liberty:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Corner
     - Liberty
   * - slow
     - sky130_fd_sc_hd__ss_100C_1v60
   * - fast
     - sky130_fd_sc_hd__ff_n40C_1v95

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Clock, port or path
     - Constraint
   * - ref_clk
     - 9.756 ns (102.5 MHz, the top of the reference range)
   * - fb_clk
     - 8.0 ns, which is 4.0 GHz divided by 32 and 11% above the fastest oscillator point measured (3.598 GHz, code 0 at VCTRL 0.40 V at ff)
   * - both clocks
     - uncertainty 0.2 ns for setup and 0.05 ns for hold, derate of 5% early and late on cells and nets, driven by a sky130_fd_sc_hd__clkinv_4
   * - bus inputs
     - 40% of the REF period at most, 0 at least, driven by a sky130_fd_sc_hd__buf_2
   * - every output
     - 40% of the REF period at most, 0 at least, 20 fF
   * - rst_n
     - at most one REF period to any register, no hold or removal check
   * - FB to REF
     - at most one FB period, clock latency ignored, no hold check
   * - REF to FB
     - at most one REF period, clock latency ignored, no hold check

The FB to REF bound covers the Gray count, the REF missing flag into its synchroniser and the flag's direct gating of LOCKED, CP_EN, HOLD and REF_MISSING. The Gray count is read correctly only while its bits arrive within one FB period of each other, so the two domains are bounded by maximum delays and not cut by clock groups.

The flow closes with no change to the RTL:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Value
   * - route violations (rule checks and antenna nets)
     - 0
   * - worst setup slack, slow
     - 1.346 ns, sequencer.state[0] to the output band[0]
   * - worst setup slack, fast
     - 3.378 ns, watchdog.ref_lost to the output hold
   * - worst hold slack, slow
     - 0.192 ns, removal at fb_counter.count[2] from the FB reset synchroniser
   * - worst hold slack, fast
     - 0.094 ns, the same path
   * - instances
     - 1,136, of which 162 flip-flops, 270 tap cells, 49 timing repair buffers and 36 clock tree cells
   * - die
     - 145.8 by 145.8 um (21,271 um2), 47% of the core used

The detailed router reuses the access points that global routing has found (detailed_route -no_pin_access), because finding them again cost about three CPU-minutes. The flow runs no fill and no IR drop analysis, since nothing judges them. The bench took 381 s of CPU and 382 s of wall time on the one core that signoff gives it (signoff sim at tt, commit 1bf0a1e, on a machine loaded on every core). Pin access in global routing took 139 s of it and the detailed router's five iterations 147 s.

Real-number model
-----------------

The models in model/ are event-driven at REF and FB edges and at the detector's own edges, and they read their parameters from a plain text file. pilqa_analog_model connects them as the analog top: REF, BAND, CP_EN, HOLD, BIAS_EN and the temperature in, FB out.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Module
     - Behaviour
   * - pilqa_pfd_model
     - UP set by REF, DN set by FB, both cleared the reset width after both are high; edges during the reset pulse are lost
   * - pilqa_pump_model
     - sink current while UP is high and source current while DN is high, from the tables at the pump node's voltage; below the first vctrl point the sink current falls linearly to zero at 0 V, and above the last the source current falls to zero at 1.8 V
   * - pilqa_filter_model
     - R1 in series with C1 and C2 across the pump node, R3 to VCTRL with C3 across it, solved exactly between events as a common ramp and two decaying modes; with HOLD high the pump node is held at VMID while the buffer's current stays within the hold current, and is slewed at that current otherwise
   * - pilqa_osc_model
     - frequency from the table of the code, linear between vctrl points and flat past the ends, integrated exactly in phase on the segment that holds VCTRL; it starts the start time after BIAS_EN rises, or never
   * - pilqa_div_model
     - FB rises the divider delay after every n oscillator cycles and stays high for half a period
   * - pilqa_model_pkg
     - the parameter reader and the interpolation in temperature

Every parameter is interpolated linearly in temperature. A start time of never at either neighbouring temperature means no start. A temperature outside the file's range stops the run. The pump model takes 1.8 V as its supply.

The filter and oscillator are exact for a linear tuning curve and a constant pump current. tests/test_model.py compares a 100 ps and a 40 ps phase step with the same loop solved by matrix exponentials between detector edges, and requires agreement within 1% of the step over 60 cycles. The sampled loop differs by about 5% of the step from a loop that treats the detector as a continuous gain, so the comparison is made with the sampled loop.

Parameter file
~~~~~~~~~~~~~~

Plain text in SI units, '#' starts a comment, and every line is required. An unknown key, a missing or repeated line, or a value that is not a number stops the run with $fatal and names the file and line. The temps and vctrl lines may stand anywhere and must rise strictly.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Content
   * - n RATIO
     - division ratio, even
   * - temps T1 T2 ...
     - temperatures in C, at most 8
   * - vctrl V1 V2 ...
     - control voltages of the tables, at most 16
   * - fvco CODE TEMP F1 ...
     - oscillator frequency in Hz at each vctrl point, for every code 0 to 7 and every temperature
   * - isink TEMP I1 ...
     - current in A drawn out of the filter while UP is high
   * - isource TEMP I1 ...
     - current in A pushed into the filter while DN is high
   * - reset TEMP SECONDS
     - width of the pulse both outputs give at zero phase error
   * - hold TEMP AMPS
     - current the hold buffer can drive into the filter
   * - vmid TEMP VOLTS
     - hold level
   * - r1 TEMP OHMS, r3 TEMP OHMS
     - filter resistors
   * - c1 FARADS, c2 FARADS, c3 FARADS
     - filter capacitors, c3 with the varactor gates
   * - start TEMP SECONDS or never
     - oscillator start from BIAS_EN
   * - divider_delay TEMP SECONDS
     - oscillator edge to FB edge

Scenarios
~~~~~~~~~

The scenario top is compiled from the project root with ``iverilog -g2012 -o OUT -f model/scenario.f`` and run with ``vvp OUT +params=FILE +scenario=NAME +fref=HZ`` and the plusargs of its scenario. A missing or bad plusarg stops the run with $fatal.

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - Scenario
     - Plusargs
     - Prints
   * - step
     - +code=C +vctrl=V +temp=T +step_ps=P +cycles=K
     - ``error K PS`` for each of K REF cycles from the step, FB edge minus REF edge
   * - cold
     - +temp=T
     - cold_start_locked, lock_time_us (from BIAS_EN, only when locked), band, cal_fail
   * - ramp
     - +start_temp=T +ramp_ms=M
     - ramp_locked, ramp_losses, ramp_error_ps, band
   
The step scenario runs without pilqa_ctrl (CP_EN high, HOLD low). It sets every filter node to V and starts the oscillator so that FB meets REF, runs three REF cycles at zero phase error and then moves REF P ps earlier. A free-running offset between the code at V and 32 times fref is printed as a comment. The cold and ramp scenarios run pilqa_ctrl on the model from reset and allow 600 us for the lock. The ramp starts 20 us after LOCKED, at an end of the file's temperature range, moves the temperature in 0.5 us steps to the other end over M ms and back over M ms, and counts falls of LOCKED and the peak phase error at FB edges during the ramps. If the loop is not locked before the ramp, only ramp_locked = 0 and band are printed.

The model costs about 0.2 ms of CPU time a REF cycle in Icarus with pilqa_ctrl in the loop. The table gives the scenarios' CPU time on the testbench's nominal table (below) at 100 MHz, run at commit b66465f, one thread on this machine. These are model figures of that table, not of a corner's block runs.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Scenario
     - Printed
     - CPU time
   * - step, code 3, 0.9067 V, 27 C, 100 ps, 40 cycles
     - error 100.064 ps in cycle 0
     - 0.07 s
   * - cold at -40, 27 and 125 C
     - locked, 93.59 us, band 3
     - 1.3 to 2.0 s
   * - cold with start never, 27 C
     - not locked, cal_fail 1
     - 1.5 s
   * - ramp from -40 C, 1 ms each way
     - no loss, 0.925 ps, band 3
     - 44.8 s
   * - ramp from 125 C, 1 ms each way
     - no loss, 0.926 ps, band 3
     - 38.2 s

Testbench
---------

tb/pilqa_tb.sv closes pilqa_ctrl around the model and checks it with immediate assertions. Each case is one run, chosen with +case, and writes its own parameter file from a nominal table with the variant chosen by +variant. The nominal table has bands 1.8% apart with code 0 at 3.40 GHz at VMID and 27 C, about 2.87 to 3.54 GHz over all codes, -350 MHz/V at VMID, -30 ppm/C, a 500 uA pump that scales by 0.80 at -40 C and 1.26 at 125 C, R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 3.0 pF, a 300 ps reset pulse, 600 uA of hold current and a 100 ns start.

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 20

   * - Variant
     - Gain at VMID
     - Pump
     - Bands
   * - nominal
     - -350 MHz/V
     - 500 uA
     - as tabled
   * - low
     - -175 MHz/V
     - 300 uA
     - 5% lower
   * - high
     - -700 MHz/V
     - 600 uA
     - 5% higher
   * - low_gain_high_pump
     - -175 MHz/V
     - 600 uA
     - 5% higher
   * - high_gain_low_pump
     - -700 MHz/V
     - 300 uA
     - 5% lower

Every case also checks that no output of pilqa_ctrl is unknown at any REF edge after reset.

.. list-table::
   :header-rows: 1
   :widths: 22 60 18

   * - Case
     - Checks
     - Finding
   * - cold
     - lock from reset within 400 us, one search, at least 96 hold cycles before it with VCTRL within 10 mV of VMID, the nearest code by the band search rule, phase error under 50 ps and VCTRL within 0.535 to 1.165 V for 20 us; run at 97.5, 100 and 102.5 MHz on the nominal table and once on each other variant
     - R8
   * - restart
     - power-up with the filter at 0 V, then a restart from the register with the filter at 1.8 V, on tables where the right code is 1, 4 and 5; each search follows a full hold settle with VCTRL at VMID and keeps the right code
     - R8
   * - no_calibration
     - REF at 75 MHz: the search keeps code 7 and fails, CAL_FAIL is set and reads back, clears on a write, returns on a later attempt, the search is retried and LOCKED never rises
     - R8
   * - ref_stop
     - REF held low, and held high, for 20 us after lock: LOCKED falls, REF_MISSING is set and CP_EN forced low within 300 ns, VCTRL stays within 0.40 to 1.30 V, lock returns with REF, REF_MISSING stays set until the status register is read
     - R9
   * - offset_sweep
     - FB driven by the testbench at the REF frequency with an offset swept from -100 to 100 ps over 100,000 cycles after lock: LOCKED stays high, no REF_MISSING, no new search
     - R9
   * - pinned
     - after lock on code 4 REF moves to 0.2, 0.5, 1.0 and 1.5% beyond the band's fastest end: lock is lost, a new search runs and the loop locks again on a faster code
     - R10
   * - never_starts
     - an oscillator that never starts: CAL_FAIL is set by the FB-missing check and the search is retried without LOCKED
     - R11
   * - registers
     - reset values, write and read back, disable, the configured bias settle (64 cycles for value 3), status fields when locked, the restart bit reading 0, a wrong manual code failing after 16 windows with CAL_FAIL, its clear, and lock on the right manual code
     -
   * - ramp
     - lock at -40 C, then 250 us to 125 C and 250 us back, four times the specification's rate: no loss of lock, phase error under 30 ps, band kept
     -

tb/pilqa_reset_tb.sv is the reset test. It holds rst_n low for 20 REF cycles with FB still, keeps FB still for 200 REF cycles after the release and then runs FB for 2,000 more, reads every register twice, and counts each output of pilqa_ctrl that is ever unknown at a REF edge after the release.

The logic bench (benches/logic.py) compiles both, runs the 21 cases listed in it and the reset test side by side on the worker pool, and prints failures (failed checks over all cases, a case that cannot run counting as one) and reset_unknowns. Each case runs in a folder of its own, because the testbench writes its parameter file under a name that other cases of the same variant share. The bench's cost follows as bench_cpu_s, bench_wall_s and bench_workers. Icarus has no time points, so no bench_time_points is printed.

Results
-------

The logic bench was run through ``signoff sim signoff/pilqa.toml logic --corner tt`` at commit b66465f on the RTL and the model. It printed failures = 0 and reset_unknowns = 0, with 211 checks over 21 cases, in 76 s of CPU time and 77 s of wall time on one thread. With the cases on two workers (commit 411785c) it printed the same figures in 81 s of CPU time and 45 s of wall time. The longest case, ramp_cold_start, took 13.6 s and the next, registers, 7.2 s.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Case
     - Checks
     - Failed
     - Note
   * - cold at 97.5, 100 and 102.5 MHz, nominal
     - 3 x 11
     - 0
     -
   * - cold on low, high, low_gain_high_pump and high_gain_low_pump
     - 4 x 11
     - 0
     -
   * - restart, right code 1, 4 and 5
     - 3 x 17
     - 0
     -
   * - no_calibration at 75 MHz
     - 9
     - 0
     -
   * - ref_stop, REF held low and held high
     - 2 x 11
     - 0
     - outputs forced 113 ns after the last REF edge, seen in a separate run of the REF-held-high case with a timing probe
   * - offset_sweep
     - 4
     - 0
     -
   * - pinned at 0.2, 0.5, 1.0 and 1.5%
     - 4 x 6
     - 0
     - lock lost 10.3, 5.4, 2.7 and 1.9 us after REF moved
   * - never_starts
     - 4
     - 0
     -
   * - registers
     - 15
     - 0
     -
   * - ramp from -40 C, 250 us each way
     - 5
     - 0
     -

With the band search patch of tests/faults/neighbour_direction.patch applied to a copy of commit d8da61b (the same RTL and testbench), the bench printed failures = 12 (cold at 97.5 and 102.5 MHz and on low and high, and pinned at 1.5%).
