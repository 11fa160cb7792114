Mirnull datasheet
=================

Mirnull is a capacitance-to-digital front end on IHP SG13G2. It measures the ratio of an off-chip
sensing capacitor Cs to an on-chip 2 pF cap_cmim Cf to 10 bits. It is meant for sensors that sit
beside motor drives and long harnesses, where a charge amplifier on a virtual ground would saturate on
the tone that the line's capacitance Cp conducts. Here a tone of up to 1.6 Vpp clips no integrator,
and each window rejects it (29 dB at 2.6 MHz against an equal carrier, run L1 on the extracted path).
The conversions keep their 10 bits only while the tone left in a window is small against one LSB,
though. A 1.6 Vpp tone at 2.6 MHz through 10 pF leaves far more, and every window then decides as
the tone dictates (see Interferer rejection).

A charge-balanced bridge holds the sensor's sense node X at a null. Transmitter TX1 drives Cs with an
eight-step pseudo-sine (0, +-0.7 and +-1 times 0.5 V about 1.0 V) at 2 MHz, and TX2 drives Cf with the
same steps in opposite phase, scaled by the code of a 10-bit DAC. X therefore nulls at code
819.2 Cs/Cf, for example 716.2 at Cs/Cf = 0.8743. Six switched-capacitor paths sample X with weights
sin(45 deg k), integrate over a window of 16 periods, and share their outputs onto a preamplified
StrongARM latch, which takes one decision a window. The control logic walks the DAC code to the
balance, so the code is the loop's only integrator. X never meets a virtual ground. A tone through Cp
reaches it attenuated by Cp/Ctot, and the window's band-pass rejects it.

::

   REFP ─┬─ refladder ─ L0..L4 ─► txmux ─► txbuf ─┬─ TXS switch (open in TEST) ─ TXS ─ Cs ───┐
   REFN ─┤                                        ├─ Ctest 0.5 pF ─ T-switch (TEST) ─────────┤
         │                                        └─ Ctest 1.0 pF ─ T-switch (TEST, not low) ┤
         └─ dac (R-2R) ─► dacbuf ─► tx2ladder ─► txmux ─► txbuf ─ Cf 2 pF ───────────────────┤ X = SENSE
   X ─► path x6 (Cu, integrator, SC CMFB) ─► share ─► preamp ─► latch ─► lsdown ─► control  (Cp, tone)
   control (CLK 16 MHz, VDDD) ─► lsup ─► phases ─► switches, taps, code
   bias ─► every amplifier

The bridge and the stepped pseudo-sine follow D. G. Muratore, E. Bonizzoni, F. Maloberti and
C. Fiocchi, "A Capacitive Sensor Interface for High-Resolution Acquisitions in Hostile Environments"
(Sections III and IV).

Using Mirnull
-------------

The sensor goes between TXS and SENSE, and its line capacitance Cp (up to 10 pF) hangs on SENSE.
TXS should carry only Cs and its own pad. TX1's stability is shown with 0.5 pF and 4.2 pF on its
output (pm_txbuf in the results), and 4.2 pF covers Cs up to 2 pF, the TXS pad with its ESD (estimated
at 1 pF), the TXS switch and the wiring. A line capacitance on TXS, such as the second wire of a
harness, is not covered. In test mode the TXS switch is open, so the tester's capacitance on TXS does
not load TX1.

After reset the control is in hold mode. To convert, MODE is set and START is pulsed. The walk starts
at START_CODE (492 after reset) and steps the code by 64, 16, 4 and 1, four frames each. RESULT is
then the sum of the next eight codes, so RESULT/8 is the mean code, and DONE rises when it is valid.
A plain conversion takes 24 frames (216 us).

The path, preamplifier and latch offsets are voltages, while one LSB at X shrinks as Cp grows, so an
offset trimmed at the tester's Cp would be wrong in the installation. We therefore recommend chopped
conversions (CHOP = 1). A chopped conversion makes two complete walks, the first at polarity 0 and
the second at polarity 1 from the first walk's mean with steps of 16, 4 and 1 only. POLARITY negates
both transmitters' steps and inverts the decision, so the balance stays at the same code while the
offsets change sign against it. RESULT is the rounded mean of both walks' sums, and the conversion
takes 44 frames (396 us).

Hold mode serves production test and characterisation. There CODE follows CODE_IN and DEC_OUT gives
each window's decision. A START in hold mode writes START_CODE.

Pins and ports
--------------

The analog pins are those of the front end. The control's ports are the chip's logic interface at
VDDD, and the control also drives the switch lines into the analog part through level shifters.

.. list-table::
   :header-rows: 1
   :widths: 14 18 68

   * - Pin
     - Level
     - Function
   * - VDD, VSS
     - 3.0 to 3.6 V
     - analog supply and ground
   * - VDDD
     - 1.08 to 1.32 V
     - logic supply of the control and the level shifters
   * - REFP, REFN
     - 1.75 V, 0.5 V
     - reference of both ladders and the DAC
   * - SENSE
     - analog
     - sense node X, the sensor's plate opposite TXS, with Cp
   * - TXS
     - analog
     - TX1's drive of the sensor, open in TEST
   * - TEST
     - analog (VDD)
     - test mode, with the TXS switch open and Ctest on X
   * - EN
     - analog (VDD)
     - bias enable, high to run

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Direction
     - Function
   * - CLK
     - in
     - 16 MHz clock, one slot a period
   * - RST_N
     - in
     - asynchronous reset, low active
   * - MODE
     - in
     - 0 for hold, 1 for convert
   * - START
     - in
     - starts a conversion in convert mode, and writes START_CODE in hold mode
   * - CHOP
     - in
     - in convert mode, a START makes a chopped conversion
   * - POLARITY
     - in
     - negated transmitter steps and inverted decision, taken at the next frame start
   * - TEST_LOW
     - in
     - low test setting, taken at the next frame start (passes straight through in reset)
   * - CODE_IN[9:0]
     - in
     - the DAC code in hold mode, taken at each frame start
   * - START_CODE[9:0]
     - in
     - first code of a walk, written by a START in hold mode
   * - CODE[9:0]
     - out
     - the DAC code
   * - RESULT[12:0]
     - out
     - sum of the eight codes after a walk, or the chopped mean
   * - DONE
     - out
     - high once RESULT is valid, until the next conversion starts
   * - DEC_OUT
     - out
     - the decision of the last window, 1 when the code is below the balance
   * - SLOT[7:0], RUN, SAMPLE, EMPTY, SHARE, LATCH
     - out
     - the frame's slot and phase lines

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 8 10 10 34

   * - Mode
     - MODE
     - CHOP
     - TEST
     - TEST_LOW
     - frames
     - result
   * - hold
     - 0
     - any
     - 0
     - any
     - each
     - none; CODE follows CODE_IN and DEC_OUT is each window's decision
   * - convert
     - 1
     - 0
     - 0
     - any
     - 24
     - sum of the eight codes after the walk, at POLARITY
   * - chopped convert
     - 1
     - 1
     - 0
     - any
     - 44
     - (S1 + S2 + 1) >> 1 of the two walks' sums, POLARITY ignored
   * - test, full setting
     - any
     - any
     - 1
     - 0
     - as above
     - Ctest of 1.5 pF on X, null at 614.4
   * - test, low setting
     - any
     - any
     - 1
     - 1
     - as above
     - Ctest of 0.5 pF on X, null at 204.8

In test mode the switch between TX1 and the TXS pad opens and Ctest joins X in place of Cs. Ctest is
15 of Cf's 100 fF units in a group of 5 and a group of 10, each joined to X through its own T-switch.
The two settings give two nulls from capacitor ratios alone, and from them the tester separates
offset from gain.

Timing
------

Every figure below follows from the 16 MHz clock.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Interval
     - Length
     - Contents
   * - slot
     - 62.5 ns
     - one clock period, one transmitter level
   * - period
     - 8 slots (500 ns)
     - one cycle of the 2 MHz pseudo-sine, one sample on each path
   * - frame (window)
     - 18 periods (9 us)
     - P0 empties the integrators and settles the new code, P1 to P16 integrate, P17 shares the outputs and fires the latch
   * - conversion
     - 24 frames (216 us)
     - four frames at each step of 64, 16, 4 and 1, then eight frames for the mean
   * - chopped conversion
     - 44 frames (396 us)
     - the plain walk, then 20 frames at polarity 1 from its mean

The code changes at the start of P0, and the decision is registered at the end of P17. Every path
samples X in every period, so X carries the same load in P0 and P17 as in the window, but only the
samples of P1 to P16 reach the integrators.

Operating ranges
----------------

The analog blocks run from 3.0 to 3.6 V and the logic from 1.08 to 1.32 V, over -40 to 125 C. The
sensor spans 0.4 to 2 pF with Cp up to 10 pF, and every ratio is referred to Cf as the kit gives it
at each corner. Every figure is signed off at the three corners below.

.. include:: datasheet/corners.rst

The two-point trim
------------------

The tester trims each part without a sensor, as the model bench does it:

1. Put 10 pF on both pins and set TEST. Run 16 chopped conversions in the low setting and 16 in the
   full one, and average RESULT/8 in each (about 204.8 and 614.4).
2. Map those two means onto 204.8 and 614.4, which gives a gain and an offset. Both points lie inside
   the range, so an error at them reaches Cs/Cf = 1.0 with a lever of 1.5.
3. From the same conversions, take the first walk's mean against the chopped result. That is the
   part's offset at polarity 0, in codes at 10 pF. RESULT holds only the chopped mean, so the first
   walk is read from CODE. Its mean is the sum of CODE in the 17th to 24th frames, read while LATCH
   is high, divided by 8 (the frame at START_CODE is the first). These are the codes that RESULT sums
   in a plain conversion.
4. Write START_CODE = 492 + (1 + k)/2 times that offset, where k (about 0.32) is the offset's share
   left at Cp = 0. The first walk then reaches the balance plus the offset at any Cp from 0 to 10 pF.

For example, a part that reads 624.4 in the full setting may carry +10 LSB of offset or +1.6% of gain,
and the low setting then reads 214.8 or 208.1.

Results
-------

The table is made from the ``values.csv`` of one sign-off run, named in its first line. A row that
the run did not measure says so. The whole-circuit testmode, interferer and stretch benches run
outside CI (``make long``) for their cost, so a CI run leaves them unmeasured, and the README records
their last runs. Decision rows read 1 when every window decided as required. An empty cell is a
corner at which the row is not held. In the last column "extracted path" means that the drawn path's
extraction is simulated and the other blocks are schematics.

.. include:: datasheet/results.rst

The model's own figures come from the same run's nominal parameters (no mismatch) with its noise
terms off.

.. include:: datasheet/model.rst

Transfer and linearity
~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet/code.rst

.. include:: datasheet/error.rst

Interferer rejection
~~~~~~~~~~~~~~~~~~~~

The window is a band-pass at 2 MHz with nulls every 125 kHz from it. A tone at 2.6 MHz sits near the
fifth null, and 4 MHz falls on a null.

A tone is best counted in LSB of the bridge. One code moves TX2's peak step by 0.61 mV (0.5 V/819.2),
which puts 1.22 fC through Cf onto X at the s = +-1 samples. A tone of peak amplitude V through Cp
puts V Cp onto X, and the window divides that by its rejection at the tone's frequency. At 1.6 Vpp
and Cp = 10 pF the tone is worth about 6,550 LSB. The 29.3 dB of run L1 (transistors with the
extracted path, at each corner) then leave up to about 220 LSB in a window, with a size and sign that
follow the tone's phase in that window. A 2.6 MHz tone through 10 pF leaves one LSB at about 7 mVpp,
so it must stay well below that for the conversions to keep their 10 bits.

.. include:: datasheet/rejection.rst

Windows at the corners
~~~~~~~~~~~~~~~~~~~~~~

.. include:: datasheet/windows.rst

The drawn path
--------------

One integrator path is drawn (264 um by 282 um), and every whole-circuit bench simulates the six
paths from its extraction.

.. figure:: path_layout.png
   :width: 60%

   The drawn integrator path, written by ``make layout`` from the gdstk script and the kit's PCells.
