Design review
=============

The plan was reviewed before any circuit existed by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by hand, and nothing was simulated at that stage. A second reading of the plan and the specification added cases C1 and C2. The table keeps each finding with its failing case, its severity, the fix or the reason for none, and the test or run that covers it. Where the covering test belongs to a part that is not built yet, the table says so, and that part is on the pending list.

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
     - The loop bench prints crossover and margin from the pump current, the oscillator gain and the filter's transimpedance with both cores on VCTRL, all measured at the corner. The known answers (0.44 MHz and 37.7 degrees for the old values, 1.97 MHz and 65.0 degrees for the new) are tests of the loop-gain script. At tt the loop bench measured 500.6 uA and -350 MHz/V and printed 1.96 MHz and 65.3 degrees. The model bench's margin over both temperature extremes is not built yet.
   * - R2
     - The pump current follows the beta multiplier (0.80 of its 27 C value at -40 C and 1.26 at 125 C at tt in the bias bench), but the model took the pump at one temperature per corner.
     - major
     - Pump and reset width are to be characterised at -40, 27 and 125 C and interpolated during a ramp.
     - Not built yet: the model and its ramp runs are pending.
   * - R3
     - A 2 MHz loop still holds 7 to 15% of a phase step after 40 REF cycles, and the plan's CI sum left out corners and mismatch runs.
     - blocking
     - Lock on the 40-cycle run is 32 oscillator cycles and a phase error within 20 ps in each of the last 8 REF cycles, with a correction of the right sign throughout. The loop bench records its CPU time per point and wall time.
     - Loop bench at tt (figures locked, cpu_s, time_points, cpu_us_per_point, wall_s). The lock rule is a tested function of the measurement script. At tt the loop run took 82,563 time points and 938 to 1,041 s of CPU (11.4 to 12.6 ms a point), and the whole bench 24 to 26 minutes on one thread, over its 20-minute budget and under the 30 minutes that would call for the two-run form.
   * - R4
     - The 15% spare left under 1% of frequency for drift after band search, and the coil's metal temperature coefficient moved frequency 0.8 to 2.9%.
     - major
     - One band spans about 10%, the bank steps about 2%, search windows are 1024 REF cycles, and VVAR's temperature slope cancels the measured drift.
     - The band search by the RTL rule and the spare figure of the oscillator bench are not built yet (varactor_spare is pending).
   * - R5
     - The kit's lvt MOS varactor carries about 1.6% capacitance mismatch per unit, which gives 1.1 to 1.8 degrees sigma of I/Q error.
     - blocking
     - The varactor is an inversion-mode nfet_01v8 with VCTRL on the gates and the RF side AC-coupled and biased from VVAR.
     - Built into vco_core. The mismatch runs of the oscillator and iq benches are not built yet.
   * - R6
     - A MIM between the pair's sources shunts the tail coupling, which keeps at most 0.45 of its strength, rotated by 63 degrees.
     - major
     - Series coupling at the bottom of the pair with no source capacitor, each pair source on its own split tail device, coupling ratio near 1.
     - Built into vco_core. The oscillator bench starts the cores from rest at both temperature extremes and checks that Q lags I on every code. The effective-coupling measurement at ff is not built yet.
   * - R7
     - A standard-threshold complementary buffer input has a dead band at 1.71 V and -40 C, so the dump node sat up to 0.25 V off VCTRL.
     - major
     - The charge-sharing buffer has an lvt complementary input, and the dump node follows VCTRL within 5 mV over 0.40 to 1.30 V at both temperature extremes.
     - Pump block runs at 1.71 V at -40 and 125 C at every corner (listed in the pump's design notes). The pump bench is not built yet.
   * - R8
     - After loss of lock the search began with VCTRL at a rail, and a search always returned a code.
     - blocking
     - Hold settle of 96 REF cycles with VMID driven into the filter, and CAL_FAIL.
     - HOLD is built into the pump. The logic and its bench are not built yet.
   * - R9
     - With REF stopped, LOCKED stayed high forever.
     - major
     - A watchdog in the FB domain.
     - Not built yet (logic).
   * - R10
     - A standing frequency error of 0.4 to 1.2% stayed LOCKED.
     - major
     - A cycle-slip accumulator and a window error of 2 are loss of lock.
     - Not built yet (logic).
   * - R11
     - FB-domain registers stayed unknown in Icarus during reset.
     - major
     - Asynchronous reset released through two FB flip-flops.
     - Not built yet (logic).
   * - R12
     - The jitter table assumed a brick-wall loop.
     - minor
     - Each noise source through the closed-loop transfer function at each corner.
     - Not built yet (jitter budget).
   * - C1
     - The cores can lock with Q leading or lagging I. Both sequences are self-consistent, a bench from fixed initial conditions always lands in the same one, and the serializer would use its phases in the wrong order.
     - major
     - The case held for the first wiring: with the Q coil's secondary crossed into the I core, starts a quarter period apart both settled with Q leading I (tt, 27 C). The I coil's secondary is now the crossed one, and both starts then settle with Q lagging I by 90.0 degrees. No extra phase-shift network was needed.
     - The oscillator bench figure q_lags_i checks, on every code at both temperature extremes at each corner, that each Q rising crossing follows I by 45 to 135 degrees. Its runs start from one initial condition only. The iq bench, which is to start every corner from both sequences and require CK0 to lead CK90, is not built yet (listed).
   * - C2
     - No figure showed that the transistor oscillator starts from rest. A saturated split tail device shows kilohms to the pair's source and stops start-up, while a bench with a large kick still oscillates.
     - major
     - The case held: with pair and split devices of equal size and VTAIL at 1.4 V, each split device sat at the edge of saturation (about 1.1 kOhm) and the cores never started from rest. The split devices are lvt at 3.6 times the pair's W/L and VTAIL tracks the supply at about VDD - 0.22 V, so they sit in triode at rest.
     - The oscillator bench starts both cores from BIAS_EN with a 1 uV imbalance on the lowest band at VCTRL 1.30 V (the least gain at rest) at -40 and 125 C at each corner, and prints started_cold, started_hot and the start times. Passing the start time to the model, so that cold_start can fail, is not built yet (listed).
