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

The loop is an integer-N charge-pump PLL. A nine-NAND phase-frequency detector with a delayed reset drives a 500 uA cascoded current-steering pump with a unity-gain charge-sharing buffer, into a passive third-order filter (R1 2.4 kOhm, C1 200 pF, C2 5.6 pF, R3 0.8 kOhm, C3 0.5 pF) with a bandwidth near 2 MHz. The divider is two CML divide-by-2 stages on the I tank, a CML-to-CMOS converter and a TSPC divide-by-8. The Q tank carries a dummy of the first divider's input so that both tanks see the same load. A CML-to-CMOS buffer with a duty-cycle loop on each of the four tank phases drives the serializer's clock inputs.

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
     - The tail devices must switch from rest at every corner and still leave the pair its gain, and the I/Q error grows as the tank mismatch times Q over the coupling. The Q coil's secondary is crossed so that only Q lagging I is stable.
   * - Varactor and bank
     - a 3-bit bank of seven repeated 7.6 um MIM units with nfet switches (about 2% a step), and an inversion-mode nfet varactor, AC-coupled and biased from VVAR
     - The locked range must hold over process, supply and temperature with 15% of the varactor's range spare, so the band is searched at start-up. The kit's MOS varactor cell has a capacitance mismatch of about 1.6% for a 5 by 0.5 um unit, which a larger device does not reduce; an nfet's follows its threshold and oxide, about 16 times smaller.
   * - Tank common mode
     - about 0.9 V, set by the current fed into the centre tap; the primary is not tied to VDD
     - With the centre tap at VDD the tank nodes reached 2.4 V at ff and 125 C, over the 1.95 V stress limit of the thin-oxide devices that they drive.
   * - Supply and temperature range
     - 1.71 to 1.89 V and -40 to 125 C, against one supply at room temperature in the original
     - The core current comes from a temperature-flat reference so that the swing and start-up hold across temperature, and VVAR has a designed slope that cancels most of the oscillator's drift on one code, so that one search holds from -40 to 125 C.
