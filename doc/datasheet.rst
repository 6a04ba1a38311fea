PILQA datasheet
===============

PILQA is a 3.2 GHz quadrature clock PLL, hard IP on SKY130 at 1.8 V, for the half-rate transmitter of a 6.4 Gb/s serial link. It multiplies a 97.5 to 102.5 MHz reference by 32 and delivers four CMOS phases (CK0, CK90, CK180, CK270) at 3.12 to 3.28 GHz, each into 50 fF. It calibrates its own oscillator band at start-up and after every loss of lock, and it works from 1.71 to 1.89 V and from -40 to 125 C.

.. code-block:: text

    REF ──► PFD ──UP/DN──► CP ──► LF ──VCTRL──┬──► core I ◄──┐ coupling transformers
             ▲                                └──► core Q ◄──┘
             │                                      │ I±, Q± (tank)
            FB ◄── TSPC ÷8 ◄── CML→CMOS ◄── CML ÷2 ◄── CML ÷2 ◄── I tank (equal dummy load on Q)
                                                    │
                                              4 × CML→CMOS buffer ──► CK0 CK90 CK180 CK270 (50 fF each)
    bias (beta multiplier, flat reference) ──► every block   BAND[2:0], CP_EN, HOLD, BIAS_EN from pilqa_ctrl

Operation
---------

The oscillator is two balanced LC cores locked in quadrature by their switched tails. Each core has an nfet cross-coupled pair whose sources each feed one transistor of a split tail, and the gates of those tail transistors are driven from the other core's tank through a coupling transformer. A branch of a core conducts only while the other core allows it, which both switches the tail current and holds the two cores 90 degrees apart, with Q lagging I. About 4 mA is fed into each primary's centre tap from a cascoded pfet source, so the tank rests near 0.9 V and its peaks stay inside the 1.95 V stress limit. Each core tunes with a 3-bit MIM bank (code 0 is the highest band, each step about 2%) and an inversion-mode nfet varactor on VCTRL. The gain is negative: the frequency falls as VCTRL rises.

The loop is an integer-N charge-pump PLL. A nine-NAND phase-frequency detector with a delayed reset drives a 500 uA cascoded current-steering pump with a unity-gain charge-sharing buffer, into a passive third-order filter (R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 0.5 pF) with a bandwidth near 2 MHz. The divider is two CML divide-by-2 stages on the I tank, a CML-to-CMOS converter and a TSPC divide-by-8. The Q tank carries a copy of both CML divide-by-2 stages, device by device and on bias outputs of their own, so that both tanks see the same load at every corner and temperature. The converter, the TSPC divider, the detector and the first stage of the pump's switch drivers run from local supplies 0.1 to 0.2 V below VDD, each a drop resistor with MIM decoupling inside its block, which keeps the overshoot of their fast nodes within the devices' rating. A CML-to-CMOS buffer with a duty-cycle loop on each of the four tank phases drives the serializer's clock inputs.

The control logic, pilqa_ctrl, runs on REF except for an FB edge counter and a REF watchdog on FB. After reset it enables the bias, waits the configured bias settle, then holds VCTRL at VMID through the pump's hold buffer (HOLD) for 96 REF cycles and searches the bank code bit by bit, counting FB edges over windows of 1024 REF cycles, and then measures the neighbour on the side of the target. The code nearer 1024 counts is kept, and a kept count more than 12 off 1024 sets CAL_FAIL and restarts the hold settle. HOLD is then released and the pump enabled (CP_EN), and LOCKED is asserted after four windows in a row within 1 count of 1024. A window more than 1 count off, three slipped cycles, a missing REF or a missing FB start a new hold settle and search. A cold start reaches LOCKED about 93.6 us after reset at 100 MHz. The sequence, the search, the lock detector and the watchdog are described in Control logic and real-number model.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.8 V plus or minus 5%
   * - REF
     - in
     - reference clock, CMOS, 97.5 to 102.5 MHz, driven by a clock buffer at least as strong as the kit's sky130_fd_sc_hd__clkinv_4 placed next to the pin
   * - CK0, CK90, CK180, CK270
     - out
     - quadrature clocks, CMOS, 50 fF load each
   * - FB
     - out
     - divided clock to the control logic
   * - BAND[2:0]
     - in
     - bank code for both cores, code 0 is the highest band
   * - CP_EN
     - in
     - pump enable
   * - HOLD
     - in
     - drives VCTRL to VMID (0.472 VDD) during band search
   * - BIAS_EN
     - in
     - bias and oscillator enable
   * - VCTRL
     - analog
     - control voltage, brought out for test only

The control logic's ports:

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Port
     - Direction
     - Description
   * - ref_clk
     - in
     - REF
   * - fb_clk
     - in
     - FB from the divider
   * - rst_n
     - in
     - asynchronous reset, active low
   * - bus_addr[1:0], bus_wdata[7:0]
     - in
     - register address and write data
   * - bus_write, bus_read
     - in
     - write and read strobes, one REF cycle each
   * - bus_rdata[7:0]
     - out
     - read data, valid after the REF edge that samples bus_read
   * - band[2:0], cp_en, hold, bias_en
     - out
     - BAND, CP_EN, HOLD and BIAS_EN of the analog macro
   * - locked
     - out
     - LOCKED
   * - cal_fail
     - out
     - CAL_FAIL, sticky until cleared through the status register
   * - ref_missing
     - out
     - REF_MISSING, set while REF is missing and kept until the status register is read

Registers
---------

All registers are on REF. The bus is ready two REF cycles after rst_n is released, and unused bits read as 0.

.. list-table::
   :header-rows: 1
   :widths: 10 16 10 8 56

   * - Address
     - Register
     - Bits
     - Reset
     - Function
   * - 0
     - control
     - [0]
     - 1
     - enable; clearing it turns the bias off and returns the sequencer to its off state
   * - 0
     - control
     - [1]
     - 0
     - manual band mode: the search is skipped and the manual band is handed to the loop
   * - 0
     - control
     - [2]
     - 0
     - restart: writing 1 starts a hold settle and a new search; reads as 0
   * - 1
     - manual band
     - [2:0]
     - 3
     - code used in manual band mode
   * - 2
     - status
     - [0]
     - 0
     - LOCKED
   * - 2
     - status
     - [1]
     - 0
     - CAL_FAIL; a write with this bit set clears it
   * - 2
     - status
     - [2]
     - 0
     - REF_MISSING; a read of the status register clears it
   * - 2
     - status
     - [5:3]
     - 0
     - BAND
   * - 2
     - status
     - [7:6]
     - 0
     - phase: 0 off or bias settle, 1 hold settle or search, 2 loop settle, 3 locked
   * - 3
     - configuration
     - [3:0]
     - 1
     - bias settle of (value + 1) times 16 REF cycles

A new CAL_FAIL or REF_MISSING event in the same cycle as its clear wins.

Electrical characteristics
--------------------------

Every figure of this section comes from the CI script's whole `signoff run` on a clean clone of commit b498477 (the README gives the rows of the later CI run of commit 57f5ec2), except divider_count, which comes from signoff sim runs of commit e45b8b5 on the schematic chain (Feedback divider), and the ss and ff cells of the I/Q mismatch row, which come from `make mismatch` on commit 57f5ec2 with the extracted cores. The last column names the bench and whether its circuit is the extracted oscillator core with the other blocks as schematics (extracted), the real-number model fitted in the same bench run (model), or the RTL. The jitter and the figure of merit are estimates from the cores' impulse sensitivity and the devices' .noise, because ngspice has no periodic noise analysis and its devices are silent in a transient. tt is 1.80 V and 27 C; ss is 1.71 V and 125 C with resistors and capacitors high; ff is 1.89 V and -40 C with both low. Every bench that bears on temperature also runs at -40 and 125 C at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 14 13 13 13 17

   * - Parameter
     - Limit
     - tt
     - ss
     - ff
     - Run
   * - Output range, lowest band's bottom (tuning_low)
     - at most 3.12 GHz
     - 2.889
     - 2.778
     - 3.007
     - vco, extracted
   * - Output range, highest band's top (tuning_high)
     - at least 3.28 GHz
     - 3.493
     - 3.394
     - 3.598
     - vco, extracted
   * - Band overlap
     - at least 1 MHz
     - 144.8
     - 132.8
     - 157.6
     - vco, extracted
   * - Varactor range spare after band search
     - at least 15%
     - 38.6
     - 31.4
     - 31.2
     - vco, extracted
   * - Band searches that set CAL_FAIL
     - 0
     - 0
     - 0
     - 0
     - vco, extracted
   * - Device stress, oscillator, buffers and divider input
     - at most 1.95 V
     - 1.869
     - 1.788
     - 1.944
     - vco, extracted
   * - Start from rest at -40 and 125 C
     - starts
     - 80, 78 ns
     - 113, 105 ns
     - 56, 60 ns
     - vco, extracted
   * - Q behind I over every tuning point
     - 45 to 135 deg
     - 87.9 to 91.4
     - 87.5 to 91.5
     - 88.9 to 91.0
     - vco, extracted
   * - Tuning table against a held point
     - at most 0.1%
     - 0.030
     - 0.039
     - 0.021
     - vco, extracted
   * - Two extracted cores, code 0 (core_fmax)
     - at least 3.28 GHz
     - 3.558
     - 3.459
     - 3.666
     - core, extracted
   * - I/Q error, worst of 20 mismatch samples
     - at most 3 deg
     - 2.55
     - 3.13 (missed)
     - 2.30
     - iq, extracted; ss and ff from make mismatch, commit 57f5ec2
   * - I/Q error at the corner
     - at most 3 deg
     - 0.24
     - 0.45
     - 1.10
     - iq, extracted
   * - Start sequences that settle the wrong way
     - 0
     - 0
     - 0
     - 0
     - iq, extracted
   * - Static phase error, worst of 20 mismatch samples
     - at most 50 ps
     - 15.35
     -
     -
     - pump, extracted
   * - Static phase error at the corner
     - at most 50 ps
     - 2.89
     - 2.79
     - 0.68
     - pump, extracted
   * - Reference spur
     - at most -42 dBc (-45 stretch)
     - -73.8
     - -71.6
     - -83.5
     - pump, extracted
   * - Pump current at 1.71 V, -40 and 125 C
     - 450 to 550 uA
     - 485.0 to 512.3
     - 471.6 to 501.6
     - 514.8 to 525.9
     - pump, extracted
   * - Pump up/down matching
     - at most 5%
     - 2.24
     - 2.62
     - 2.13
     - pump, extracted
   * - Dump node against VCTRL
     - at most 5 mV
     - 2.41
     - 2.68
     - 2.12
     - pump, extracted
   * - VCTRL less VMID after HOLD
     - at most 2 mV
     - 0.34
     - 0.35
     - 0.27
     - pump, extracted
   * - VCTRL kick at the hand-over
     - at most 2 mV
     - 1.07
     - 0.94
     - 1.19
     - pump, extracted
   * - Charge balance against the detector's balance
     - at most 1 ps
     - 0.07
     - 0.89
     - 0.43
     - pump, extracted
   * - Device stress, detector, pump and filter
     - at most 1.95 V
     - 1.936
     - 1.859
     - 2.031 (missed)
     - pump, extracted
   * - Loop phase margin
     - at least 45 deg
     - 61.2
     - 60.6
     - 56.4
     - model
   * - Integrated random jitter, 10 kHz to 40 MHz, estimate
     - at most 1.5 ps
     - 0.931
     - 1.010
     - 1.166
     - model, estimate on the extracted core
   * - Oscillator figure of merit at 1 MHz, estimate
     - at most -172 dB (stretch)
     - -157.3
     - -157.6
     - -154.0
     - model, estimate on the extracted core
   * - Losses of lock through the -40 to 125 C ramps
     - 0
     - 0
     - 0
     - 0
     - model
   * - Peak phase error through the ramps
     - at most 30 ps
     - 1.15
     - 3.64
     - 2.96
     - model
   * - Cold start at 97.5, 100 and 102.5 MHz
     - locks
     - 96.0 us
     - 96.0 us
     - 96.0 us
     - model
   * - Lock of the whole loop (settling run and transistor run)
     - locks
     - locked
     - locked
     - locked
     - loop, extracted
   * - Rest about the detector's balance, last 8 of 200 cycles
     - at most 2 ps
     - 0.39
     - 0.63
     - 0.32
     - loop, extracted
   * - Rest about the charge balance, last 8 of 200 cycles
     - at most 2 ps
     - 0.51
     - 0.63
     - 0.23
     - loop, extracted
   * - Device stress, whole top
     - at most 1.95 V
     - 2.018 (missed)
     - 1.911
     - 2.129 (missed)
     - loop, extracted
   * - FB periods off 32 input cycles over the bands (divider_count)
     - 0
     - 0
     - 0
     - 0
     - divider, schematic
   * - Supply power, locked
     - at most 50 mW
     - 40.4
     - 36.2
     - 45.4
     - loop, extracted (tt judged)
   * - Model against transistors on a 100 ps step
     - at most 20%
     - 3.73
     - 3.24
     - 3.09
     - loop, extracted
   * - Logic bench failures and unknowns after reset
     - 0
     - 0, 0
     -
     -
     - logic, RTL
   * - Route violations, setup and hold slack of pilqa_ctrl
     - 0, at least 0 ns
     - 0, 1.346, 0.094 ns
     -
     -
     - flow, slow and fast Liberty

Apart from the ss and ff cells of the I/Q mismatch row, the figures of this table are those of the CI run of commit b498477 and have not been redrawn. In the CI run of commit 57f5ec2, with the local supplies and the divider-chain dummy, every row that CI runs is met; the I/Q row misses at ss (3.13 degrees, make mismatch on the same commit). In that CI run pump_stress reads 1.861, 1.778 and 1.947 V and top_stress 1.863, 1.776 and 1.947 V (tt, ss, ff), the I/Q error at the corner 0.18, 0.19 and 0.11 degrees with the lock window's ends, and the README's table gives every row of that run. The figure of merit is a stretch row and gates nothing.

Random jitter and phase noise
-----------------------------

The model bench estimates the jitter at each corner at the loop's operating point. The cores' impulse sensitivity comes from 24 charge kicks of 50 fC into one tank node in one transient at 100 steps a cycle, against an unkicked run, and each device's noise from .noise at 12 bias points of the cycle with the tank, centre-tap and gate nodes pinned from the same run. The coil's loss comes from its model's resistors, the pump's noise is taken with both sources on for the share of the REF period that they conduct, the divider and detector as four edges of the detector's input inverter, and the reference at -150 dBc/Hz. Each source goes through its closed-loop transfer from the pump current, oscillator gain and filter measured in the same run, and the sum is integrated from 10 kHz to 40 MHz.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (CI run of commit b498477, estimate)
     - tt
     - ss
     - ff
   * - Oscillator alone, L at 0.1, 1 and 10 MHz (dBc/Hz)
     - -68.1, -99.1, -128.5
     - -66.8, -98.9, -130.0
     - -66.9, -96.2, -122.2
   * - Closed loop, L at 0.1, 1 and 10 MHz (dBc/Hz)
     - -99.8, -102.0, -123.9
     - -98.4, -102.2, -122.5
     - -100.2, -99.1, -120.6
   * - Integrated jitter
     - 0.931 ps
     - 1.010 ps
     - 1.166 ps
   * - Largest shares of the jitter
     - VVAR 51%, pump 36%
     - pump 48%, VVAR 43%
     - pair 33%, VVAR 31%, pump 18%, top source and bias 12%
   * - Cores' own supply power
     - 15.46 mW
     - 14.09 mW
     - 17.11 mW
   * - Figure of merit with VVAR's noise, and without it
     - -157.3, -166.5 dB
     - -157.6, -167.6 dB
     - -154.0, -156.5 dB

The varactors' bias VVAR tunes the cores at the full oscillator gain, so the bias core's noise on it leads the jitter even behind the filter on its follower's gate, and the pump's noise leads inside the loop's bandwidth. At ff and -40 C the cross-coupled pair's flicker noise takes over. The impulse sensitivity carries about 3 dB of uncertainty from its fit, which touches only the oscillator devices' shares. The filter fault of the CI run (R1 drawn a tenth as long) took the estimate to 2.0 to 2.6 ps.

.. image:: phase_noise_tt.png

I/Q mismatch spread
-------------------

The iq bench runs 20 fixed-seed mismatch samples at tt, each from the I-first start at the loop's operating point. In the CI run of commit b498477 the worst sample read 2.55 degrees. Over the 20 samples each successive phase deviated from 90 degrees with these means and sigmas (benches/iq_spread.py on the same run):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Pair
     - Mean
     - Sigma
   * - CK0 to CK90
     - -0.22 deg
     - 1.21 deg
   * - CK90 to CK180
     - +0.13 deg
     - 1.16 deg
   * - CK180 to CK270
     - +0.25 deg
     - 1.28 deg
   * - CK270 to CK0
     - -0.16 deg
     - 1.27 deg

Normal distributions with these means and sigmas put up to about 6% of parts over 3 degrees on one of the four pairs. The row is met over the 20 samples at tt and missed at ss (3.13 degrees, make mismatch on commit 57f5ec2), which the pending list holds (design review R34). At ff the cores' own I-to-Q phase is the larger share of the spread and the buffers' delay mismatch the smaller (Design failures, Tank mismatch behind the cores' own I-to-Q spread). The CI run of commit 0d12b30, with the same cores and buffers but other draws, read 2.94 degrees at its worst sample and sigmas of 1.01 to 1.26 degrees.

Power by block
--------------

The iq bench reads each block's supply current at the loop's operating point at tt, from ammeters on the blocks' supply pins, over the last 5 ns of its I-first run (CI run of commit b498477). The loop bench's whole transistor run gives the total.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Block
     - Power at tt
   * - bias, with the reference currents it delivers and VVAR's follower
     - 7.73 mW
   * - oscillator core I, core Q
     - 7.73 mW each
   * - four CK buffers
     - 2.46 mW each, 9.82 mW together
   * - first divide-by-2, its dummy on Q, second divide-by-2
     - 1.65, 1.66 and 1.59 mW
   * - the oscillator deck's blocks together
     - 37.9 mW
   * - the rest (converter, TSPC divider, detector and pump), as the loop's total less the above
     - about 2.4 mW
   * - whole loop, locked (row power)
     - 40.4 mW (36.2 mW at ss, 45.4 mW at ff)

Feedback divider
----------------

The divider bench runs the feedback chain as the top wires it, with both CML stages, the converter, the TSPC divider and the detector as FB's load, but with no cores. The CML stages take the currents that the bias block delivers at its operating point at each temperature, from an operating-point run of the block with the chain, because the block would add half as much again to every time point. An ideal differential sine drives the first stage's clock inputs at the smallest tank swing of the corner and that point's common mode. The swing and the band ends were read from 16 ns runs of both extracted cores with the top's loads, on codes 0 and 7 at VCTRL 0.40 and 1.30 V and at -40 and 125 C, through signoff sim on commit 6d7e7d8. The smallest swing is on code 7 at 125 C at every corner, and the band ends are both at -40 C.

The input starts at 5% below the lowest band (code 7 at 1.30 V), is held for 15 ns while the chain starts, is swept linearly over 240 ns to 5% above the highest band (code 0 at 0.40 V) and is held there for 30 ns. This is done at -40 and 125 C at every corner. Each FB period after the start is counted against the input's edges inside it, by interpolation, and must hold 32 input cycles to within a quarter cycle. A span longer than a period before the first or after the last FB edge also counts as a miscount. The first stage's free-running frequency is read with both clock inputs at the common mode. Its sensitivity is found by bisection of the input swing in five halvings from the tank's swing, at three frequencies over the sweep at the corner's own temperature. Only the first stage sees the input's swing, so those runs count the first stage's output: every period must hold 2 input cycles to within a quarter cycle over 48 cycles, with no slip of a quarter cycle over the whole window.

The figures are from signoff sim runs of commit e45b8b5 (schematic, 2 cores). Swings are differential peaks.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - Input swing, common mode
     - 807 mV, 0.684 V
     - 712 mV, 0.740 V
     - 907 mV, 0.649 V
   * - Sweep
     - 2.740 to 3.686 GHz
     - 2.636 to 3.586 GHz
     - 2.849 to 3.794 GHz
   * - FB periods judged at -40 and 125 C
     - 26, 26
     - 26, 25
     - 28, 27
   * - Miscounts (divider_count)
     - 0
     - 0
     - 0
   * - Largest distance of a period from 32 cycles
     - 0.049
     - 0.065
     - 0.037
   * - First stage free-running, output at -40 and 125 C
     - 1.623, 1.534 GHz
     - 1.442, 1.365 GHz
     - 1.869, 1.758 GHz
   * - Sensitivity at the sweep's low end
     - 76 mV (27 C, 2.740 GHz)
     - 22 mV or less (125 C, 2.636 GHz)
     - 85 mV (-40 C, 2.849 GHz)
   * - Sensitivity at the sweep's middle
     - 25 mV or less (3.213 GHz)
     - 111 mV (3.111 GHz)
     - 57 mV (3.321 GHz)
   * - Sensitivity at the sweep's top
     - 76 mV (3.686 GHz)
     - 267 mV (3.586 GHz)
     - 28 mV or less (3.794 GHz)
   * - Tank swing over the worst sensitivity
     - 10.7
     - 2.67
     - 10.7
   * - Bias current to each stage at -40 and 125 C
     - 39.6, 62.7 uA
     - 32.9, 51.1 uA
     - 49.7, 83.0 uA
   * - CPU, time points
     - 204 s, 169,804
     - 185 s, 166,570
     - 221 s, 173,256

The bisection resolves a thirty-second of the tank's swing, so each sensitivity lies between the figure given and one step below it, and "or less" marks a point at which every swing tried divided. A correct count moves away from 32 by the chain's delay times the sweep's change of frequency over one period, and the distances above put that delay at 0.9 to 1.4 ns. The least margin is at ss at the top of the sweep, where the first stage runs furthest above its free-running frequency (2.73 GHz at its clock at 125 C).

Plots
-----

The tuning curves and the lock transient at tt are drawn by doc/plots.py from the same CI run, the phase noise by doc/plot_noise.py, and the layout by doc/plot_layout.py from the drawn core's GDS.

.. image:: tuning_tt.png

.. image:: lock_tt.png

.. image:: layout_vco_core.png


Changes from the X-band original
--------------------------------

The oscillator follows the quadrature balanced VCO with current-source switching of Noise Property of a Quadrature Balanced VCO (Ko and Hong, Sections II and III): NMOS cores whose current-source transistors are switched from the other core through a transformer, so that the same devices set the current, add negative resistance and lock the two cores in quadrature. The original was built in a 0.18 um CMOS process and ran at 10.81 GHz from 1.8 V, with its cores drawing about 8.8 mA, and measured -116.67 dBc/Hz at 1 MHz (Section IV). PILQA moves it to a clock source for a serial link, and the following were changed.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Item
     - PILQA
     - Reason
   * - Frequency and process
     - 3.12 to 3.28 GHz locked, bands from about 2.9 to 3.5 GHz at tt, on SKY130 1.8 V devices
     - The half-rate clock of a 6.4 Gb/s link. At a third of the original frequency the tank needs about 2.5 pF a side with a 2 nH coil, which leaves room for a bank and a varactor.
   * - NMOS-only cores
     - kept: cross-coupled nfet pair over a split nfet tail, with the core current fed from a pfet source into the primary's centre tap
     - The switched split tail below the NMOS pair is the technique that sets the quadrature, and a complementary pair was not tried. The original takes its positive feedback through a capacitive divider (Section II). PILQA's pair drives its gates from the tank directly and puts no divider capacitance on a tank that already carries the bank and the varactor.
   * - Transformer coupling and its ratio
     - coupled pi models, 2 nH differential primary and an equal secondary, k of 0.6, Q of 10; secondary centre tap at VTAIL (about 0.65 VDD) in place of the original's external gate bias; split tail devices lvt at 1.1 times the pair's W/L
     - The tail devices must switch from rest at every corner and still leave the pair its gain, and the I/Q error grows as the tank mismatch times Q over the coupling. The I coil's secondary is crossed so that only Q lagging I is stable.
   * - Varactor and bank
     - a 3-bit bank of seven repeated 7.6 um MIM units with nfet switches (about 2% a step), and an inversion-mode nfet varactor, AC-coupled and biased from VVAR
     - The locked range must hold over process, supply and temperature with 15% of the varactor's range spare, so the band is searched at start-up. The kit's MOS varactor cell has a capacitance mismatch of about 1.6% for a 5 by 0.5 um unit, which a larger device does not reduce; an nfet's follows its threshold and oxide, about 16 times smaller.
   * - Tank common mode
     - about 0.9 V, set by the current fed into the centre tap; the primary is not tied to VDD
     - With the centre tap at VDD the tank nodes reached 2.4 V at ff and 125 C, over the 1.95 V stress limit of the thin-oxide devices that they drive.
   * - Phase noise and figure of merit
     - estimated -99.1 dBc/Hz at 1 MHz from 3.2 GHz and -157.3 dB at tt with VVAR's noise, -166.5 dB without it (model bench, CI run of commit b498477), against the original's measured -116.67 dBc/Hz at 1 MHz from 10.81 GHz and 185 dB
     - The specification asks for the loop's jitter, which the estimate meets, and sets the figure of merit only as a stretch. In PILQA the bias noise that reaches the varactors through VVAR, and at -40 C the pair's flicker, set the figure. The original's figure is measured and PILQA's is simulated.
   * - Supply and temperature range
     - 1.71 to 1.89 V and -40 to 125 C, against one supply at room temperature in the original
     - The core current comes from a temperature-flat reference so that the swing and start-up hold across temperature, and VVAR has a designed slope that cancels most of the oscillator's drift on one code, so that one search holds from -40 to 125 C.

Quadrature coupling and the pull
--------------------------------

The running pair oscillates about 7% below the resonance of one core's open tank. The pull bench (`make pull`, outside CI, tt, code 3 at VCTRL 0.786 V, commit 5b7fb95, extracted core) separates the parts of it.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - Coupling 0.6 (product)
     - Coupling 0.45
     - Coupling 0.3
   * - Pair's frequency
     - 3.2017 GHz
     - 3.2895 GHz
     - 3.3677 GHz
   * - Against one core's open tank (3.4484 GHz, Q 6.77, 296 ohm)
     - -7.15%
     - -4.61%
     - -2.34%
   * - Tank loaded by the other core's tail gates
     - 3.1978 GHz, Q 7.11, 273 ohm
     - 3.2912 GHz, Q 7.33, 292 ohm
     - 3.3735 GHz, Q 7.55, 313 ohm
   * - Tank impedance at the pair's frequency against its peak
     - 0.00 dB, -1.0 deg
     - 0.00 dB, +0.4 deg
     - -0.01 dB, +1.5 deg
   * - Differential swing
     - 0.905 V
     - 0.949 V
     - 0.983 V
   * - Worst I/Q deviation
     - 0.19 deg
     - 0.27 deg
     - 3.05 deg

One core alone, with its secondary open, oscillates at 3.4516 GHz, 0.09% above its own tank. The pull is therefore the load that the other core's tail gates put on the tank through the transformer, not an offset of the running pair from its tank: the pair runs within 1 degree of the loaded tank's phase and at its peak impedance. The load costs about 0.7 dB of tank impedance against the open tank (273 against 296 ohm) and 8% of swing against the coupling of 0.3, and the coupling of 0.6 buys an I/Q error of 0.19 degrees where 0.3 gives 3.05 degrees, over the limit.

A scratch estimate by the jitter budget (tt, same code and VCTRL, VVAR noise left out, before VVAR's filter) put one core alone at -113.4 dBc/Hz at 1 MHz on its own 3.455 GHz carrier (-112.7 dBc/Hz scaled to 3.2 GHz) and the coupled pair at -108.4 dBc/Hz, so the pair read about 4 dB worse than one core at the same carrier, where the original measured its quadrature VCO 1.84 dB better than its single one (Noise Property of a Quadrature Balanced VCO, Section IV). Both figures are estimates from impulse sensitivity, whose oscillator part carries about 3 dB of uncertainty, and the single core ran at its own resonance and not at 3.2 GHz.

Area
----

The oscillator core is drawn (layout/vco_core.py) in 98.7 by 198.6 um, 19,608 um2, and placed twice, 39,216 um2 for both cores (DRC clean and LVS matched by signoff in configuration pilqa_vco). The control logic's stock-flow run gives a die of 145.8 by 145.8 um, 21,271 um2 at 47% utilisation (flow bench, Control logic and real-number model, Layout flow). The other blocks are not drawn. The loop filter's MIM plates alone take about 102,000 um2 (C1 of 200 pF is 115 units of 30 by 30 um), the bias block's about 6,300 um2 and the other blocks' together about 4,400 um2 of MIM, so the filter sets the macro's area beside the two coils, which are models here and are not drawn.

Corners and crossings
---------------------

CI runs tt (1.80 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, both low), and every bench that bears on temperature runs at -40 and 125 C at each. `make crossings` runs the pump, iq and loop benches once at the crossings that the ranges allow and CI does not run (signoff/crossings/pilqa_crossings.toml). The runs were made through signoff sim on commit b57961b, the loop run at ff_hot on commit 5bdecb4 after the second divider was mended, and they were not repeated on later commits.

.. list-table::
   :header-rows: 1
   :widths: 16 30 54

   * - Crossing
     - Corner
     - Rows missed (the others met)
   * - ss_cold
     - ss, 1.71 V, -40 C, passives high
     - pump_balance_gap 3.54 ps; settling_rest 2.34 ps (the rest from the charge balance is 0.65 ps)
   * - ff_hot
     - ff, 1.71 V, 125 C, passives low
     - pump_balance_gap 1.49 ps; the second divide-by-2 stopped dividing before it was mended (cml_div2_slow)
   * - ff_rhigh
     - ff, 1.71 V, 125 C, passives high
     - pump_current_low 415.0 uA; pump_balance_gap 1.19 ps
   * - ss_rlow
     - ss, 1.89 V, -40 C, passives low
     - pump_current_high 622.4 uA; pump_balance_gap 1.18 ps; pump_stress 2.056 V; top_stress 2.127 V

The iq bench met its rows at every crossing (worst 1.56 degrees at ss_cold), and the loop locked at each with 62 to 66 degrees of margin. The misses are listed under crossings in signoff/pending. The pump current follows the flat reference's n-diffusion resistor, so it moves with the passives' corner against the devices' (design review R19), and the charge balance moves with temperature because the pump's source switch is an lvt pfet and its sink switch a standard nfet.

The divider bench was run once at each crossing through signoff sim on commit e45b8b5, with its tank tables read on the crossings' configuration in the same way as at the CI corners. It counted no miscount at any of them, ff_hot included, where the second divide-by-2 once passed its clock undivided. The tank's swing over the first stage's worst sensitivity was least at ff_rhigh (2.9, with 230 mV needed at 3.617 GHz and 125 C against a 670 mV swing), and then 4.6 at ff_hot (193 mV at 2.850 GHz and 125 C against 884 mV), 8.0 at ss_cold and 10.7 at ss_rlow. At ff_hot the first stage runs free at 3.42 GHz at its clock at 125 C, near the middle of the sweep, so both ends of the range need more swing there. As a check of the count, the bench was run with the second stage's four 40 fF loads removed, as the cell was before it was mended (a scratch edit on commit 7099322, not committed). At ff_hot it counted 27 miscounts at 125 C and none at -40 C, but at the CI corner ff (1.89 V) it counted none at either temperature, so only the crossing run covers that case.

With the coil loss on the kit's top-metal temperature coefficients (sky130_fd_pr__res_generic_m5, Q of 13.3 at -40 C and 7.5 at 125 C, `make coil` at ss, commit b9c39e7) the spare rose from 31.5 to 32.7%, the hot start slowed from 104 to 115.5 ns and the I/Q error at the operating point was 0.28 degrees, and every vco and iq row held.

Integration notes
-----------------

- REF must be driven by a clock buffer at least as strong as sky130_fd_sc_hd__clkinv_4 next to the pin. The static phase error is measured under that drive, with 20 to 80% edges of about 26 ps at tt, 37 ps at ss and 21 ps at ff.
- Each of CK0 to CK270 is sized for 50 fF. A heavier load slows the buffers' last stage and moves their delay match, which is a large share of the I/Q error.
- The coils and the coupling transformers are placed outside the drawn cores. The figures hold for 2 nH differential primaries with a Q of 10, equal secondaries, a coupling of 0.6, and the I coil's secondary crossed onto core Q's tail gates so that only Q lagging I is stable. The secondaries' centre taps go to VTAIL and the primaries' to each core's CT.
- pilqa_ctrl must be placed with its REF and FB domains treated as asynchronous and bounded by maximum delays, as flow/constraint.sdc sets them. FB is a CMOS clock of 97.5 to 102.5 MHz when locked and up to about 112 MHz while the search tries code 0 at ff.
- VCTRL carries the varactors' harmonics of the tank (about 5 mV peak at four times the oscillator frequency). They repeat every oscillator cycle and put no spur at the reference offset.
- After BIAS_EN rises, VVAR's filter is bypassed for about 280 ns and then settles with a 200 ns time constant. The logic's bias settle of 32 REF cycles at reset covers the first, and the 96-cycle hold settle the second, before the band search counts. A shorter bias settle set in the configuration register leaves the hold settle to cover both.
