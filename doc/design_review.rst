Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
specification. Each failing case below was fixed in the plan. The last column says which bench or
test now covers the case, or why it is still open. The second group came from a later reading of the
plan and the specification; its cases were checked against the first cut as noted.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In TEST, TX1 still drove the tester's 10 pF on TXS, about 12 pF against a buffer sized for 3 pF.
       The phase margin fell to 23 to 40 deg and the test-mode balance moved 4 to 9 LSB.
     - serious
     - A switch between TX1 and the TXS pad opens in TEST (under 300 Ohm, about 260 Ohm at ss, 125 C),
       with the buffer's feedback taken on its own side.
     - ``txbuf_loop`` at 0.5 and 4.2 pF at all three corners in CI. ``testmode`` (10 pF on TXS and
       SENSE) runs outside CI for its cost (``make long``, pending); the README gives its runs.
   * - DR2
     - From code 492 the walk reaches 152 to 832, leaving 12 to 15 codes for the offset at
       Cs/Cf = 0.2 and 1.0, so 20 to 35% of parts would saturate.
     - serious
     - A start-code register (492 after reset) that a tester writes, and an offset budget of 10 LSB.
     - ``tests/test_control.py`` shows the reach from 492 and from a written start code. The model's
       reach run (``make reach``) walks plain and chopped conversions over Cs/Cf 0.2 to 1.0 with
       +-3 sigma of offset, from 492 and from a moved start code (README). The model bench's tester
       writes START_CODE from its own trim conversions before the INL conversions.
   * - DR3
     - Four corners and about 34 whole-circuit windows came to 290 to 410 CPU-minutes.
     - serious
     - Three CI corners, at most three windows a bench, each from its operating point, and each
       bench's cost recorded.
     - The README's CPU figures from the verification run. A window costs four to five times the
       plan, so the stretch, interferer and convert benches run outside CI (pending, with their cost).
   * - DR4
     - The 200 fF share capacitors were left out of the noise budget (0.78 LSB a window).
     - major
     - Csh = 1 pF per output and side; every noise term budgeted.
     - ``share.sp`` has 1 pF per side. The model bench prints each noise term per window from
       ``.noise`` and kT/C at the corner (paths' kT/C and OTA, share, preamplifier, latch) and the code
       noise of plain and chopped conversions (code_noise, in CI at all three corners).
   * - DR5
     - The offset budget was written at typical; at bcs the preamplifier's load and offset gave 13 to
       16 LSB against the 16 LSB row.
     - major
     - Budgets at the bcs scale, preamplifier offset storage, Csh = 1 pF.
     - ``offset`` prints each block's share at all three corners in CI (README).
   * - DR6
     - X's DC settles with about 4.4 us, so a bench that jumps from code 0 to 714 biases its window by
       9.9 LSB toward up.
     - major
     - Benches start from the operating point at their first code.
     - The whole-circuit harness takes its operating point at the first code, with every switch in
       its reset state (see the design notes on the co-simulated logic). The model bench prints the
       leak after a 64-code jump into a window (``leak_64_lsb``, about 0.8 LSB, README).
   * - DR7
     - A carrier written as a sine from a slot edge reads 3 dB low, so an ideal filter gives 26.06 dB.
     - major
     - Carrier peaks on the s = +-1 samples; the tone's magnitude from two windows at a known step.
     - ``interferer`` (outside CI), with the phases and the formula in the deck and in
       ``benches/figures.py``.
   * - DR8
     - A TEST switch in series with SENSE moves the null by up to 17.6 LSB.
     - major
     - Nothing in series with SENSE; Ctest joins X through a T-switch in TEST only.
     - ``bridge.sp``; ``testmode`` and ``window``. A block run of the bridge schematic at ss, 3.0 V,
       -40 C, wcs (a 10 mV step on TX1 with X held at 0.4 to 1.6 V) gave Ron C of 0.6 to 1.1 ns
       for Ctest's small group and 0.6 to 1.4 ns for its large one. The TXS switch at ss_cold is not
       run yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - DR9
     - The INL row would be judged with perfectly matched DAC resistors. A 2R leg 0.6% high leaves
       about +1.6 and -1.4 LSB after a two-point trim near code 512.
     - major
     - The model takes the DAC bit weights from fixed-seed mismatch samples at each corner and
       reports the worst sample's INL after trim.
     - The model bench takes the ten bit weights from each of 30 fixed-seed samples at each corner
       (inl, in CI). The first 90 samples gave a midscale DNL sigma of 0.67 LSB, so the R-2R units
       are now 2 um wide (design notes).
   * - DR10
     - An offset trimmed on the tester (10 pF on its pins) is wrong at any other Cp, because one LSB
       at X scales with Ctot: 10 LSB trimmed at Cp = 10 pF is 3.2 LSB at Cp = 0.
     - major
     - A polarity input that reverses both transmitters' taps and inverts the decision; one
       conversion of each polarity cancels the offset at the actual Cp.
     - POLARITY and the chopped conversion are in ``rtl/control.sv``, with the logic bench's cases at
       both polarities. A window pair at polarity 1 (``window_polarity``, ``make long``) decided up at
       714 and down at 719 at tt. The model bench prints inl with and without chopping.
   * - DR11
     - One 1.5 pF test capacitor can't separate offset from gain: a reading of 624.4 is either +10 LSB
       of offset or +1.6% of gain.
     - major
     - A second test setting with 5 of Ctest's 15 units (null at 204.8), the other ten on their own
       T-switch.
     - In the circuit, RTL and benches: ``bridge.sp`` joins 5 units in TEST and the other 10 only
       without the low setting, each open group with its plate on TX1. TEST_LOW is registered at a
       frame start (``tests/test_control.py``). The ``testmode_low`` bench (codes 203 and 207,
       ``make long``) decided up and down at all three corners with thresholds of 205.00, 205.38
       and 204.85, and ``testmode`` decided up at 609 and down at 620 (614.81, 615.43 and 614.54),
       run L1 in the README on the extracted path. Both run outside CI for their cost, so the
       project's rows test_low_up_203 and test_low_down_207 are pending with the test rows.
   * - DR12
     - Nothing defined DEC's polarity, and no whole-circuit bench let a decision move the code, so an
       inverted decision would pass every row and walk to the wrong end on silicon.
     - major
     - DEC = 1 means the code is below the balance and the walk steps up. One whole-circuit frame in
       convert mode from 492 at Cs/Cf = 0.8743 must move the code to 556.
     - Fixed: DEC = 1 steps up in ``control.sv`` and in the whole chain. The ``convert`` bench (one
       frame in convert mode, ``make long``) gave first_decision 1 and next_code 556 at tt in the
       verification run. It runs outside CI for its cost, so it is on the pending list until a CI row
       holds it.

Review of the first cut
-----------------------

The landed first cut was read as netlists and run at tt, whole and block by block. Its findings and
what covers each now:

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - The harness's code and mid-tap presets were wired with their nodes reversed, so the operating
       point was taken at code 0 with no tap selected, and X started 133 mV below its DC when both
       jumped at 0.7 ns. The window at 714 read -12.9 mV (down) for that reason alone.
     - serious
     - Presets in the right order; every window bench prints X's drift over each window.
     - ``window`` and ``testmode`` (``x_drift_<code>_mv``), at every corner where they run.
   * - RV2
     - With the sparse solver the whole-circuit operating point failed and became a transient one
       (4 CPU-minutes, TX1 at 2.64 V, X at 0.60 V), so no bench started from its operating point.
     - serious
     - ``.option klu`` in the harness, which every whole-circuit deck includes.
     - Each whole-circuit log is checked for 'Transient op started' (README). With the new switch
       drive, gmin stepping converges in KLU.
   * - RV3
     - The down rows read DEC_OUT alone, which resets to 0, so a latch that never fired passed them.
     - serious
     - A decision counts only if exactly one StrongARM output fell in that window's latch slot, the
       decision is the expected one and the window output has the matching sign.
     - ``benches/figures.py`` (``window``) and its tests, which include a latch that never fired and
       a sign that disagrees, in both window orders.
   * - RV4
     - A window cost 17 to 42 CPU-minutes, so CI took 600 CPU-minutes.
     - serious
     - Switch drive redesigned (RC delays in place of chains of long-channel gates, one drive for
       SHARE and AZ, both polarities from the logic, bare level shifters on slow-closing lines,
       NMOS-only transfer switches: 885 PSP devices instead of 1,099), solver settings chosen by an
       accuracy comparison; benches that do not fit in 200 CPU-minutes run outside CI.
     - CI's CPU per bench and corner in the README. A two-window run still costs 18.5 to 20
       CPU-minutes on the machine of run C3 and 38 to 42 on that of C2 (pending, with four attempts
       in the design notes).
   * - RV5
     - The DAC buffer's offset (8.5 mV sigma) added 6.9 LSB sigma to the balance, unseen by any bench.
     - major
     - DAC buffer as its own cell with a 160 um2 input pair and a 6 um long mirror.
     - ``offset`` prints ``dacbuf_lsb``; 0.78 mV sigma over 30 seeds at every corner in its design runs.
   * - RV6
     - The threshold sat 1.3 LSB above 716.2 at tt. Ctest's TX1 plate pumped VMID_X, X's DC
       followed whether the paths sampled, and the first window after the operating point leaned up.
     - major
     - Ctest's plate tied to TX1 in normal mode; every path samples X in every period and only
       samples from P1 to P16 reach the integrators, so X carries the same load in every period.
     - ``window`` and ``testmode`` print the interpolated threshold code and X's drift per window;
       ``tests/test_control.py`` catches a transfer of a sample taken outside the window. On the
       drawn path, with the wire estimates and the stiffer mid taps, the window bench gives 716.42,
       716.82 and 716.26 at tt, ss_hot and ff_cold (extracted, run C3 in the README).
   * - RV7
     - The offset bench used the typical LSB at every corner and ideal simultaneous switch edges.
     - major
     - LSB of the corner; the path driven through level shifters and the phases block's own cells.
     - ``offset`` at all three corners (30 seeds each).
   * - RV8
     - The interferer's tone estimate took in the window's own DC output (25.2 to 26.9 dB for 26.0).
     - major
     - Three tone windows at known phase steps give the DC, which is taken off the carrier too.
     - ``benches/figures.py`` (``interferer``, ``quadrature``) tested with a known tone plus DC.
   * - RV9
     - The bench's Cs had no temperature coefficient while Cf has the kit's (0.27 LSB at 125 C).
     - minor
     - Cs carries the kit's MIM coefficients.
     - ``benches/harness.inc``; ``window`` at ss_hot and ff_cold.
   * - RV10
     - ``.ci/run`` installed pytest with pip, which the system Python refuses.
     - major
     - pytest from Debian's package, or a virtual environment for another Python; tool versions
       checked first.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - RV11
     - TX1's real load is about 4.2 pF, above the 3 pF of txbuf_loop.
     - minor
     - txbuf_loop's heavy load is 4.2 pF.
     - ``txbuf_loop`` (72 to 74 deg at the three corners in its design runs).

Review of the corners and the drawn path
----------------------------------------

The landed circuit with the drawn path was read as netlists and run outside CI at three other ratios,
in test mode and with the interferer at several corners, and at ff_cold with a 1 ns step limit.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV12
     - Only X, CT and the two pads carried wire estimates. The lines that fan out to the six paths
       run about 1.6 mm (0.25 to 0.3 pF each), and a BOT line from a bare level shifter took 79 ns
       to reach 90% at ss_hot with 0.25 pF on it, against 6.2 ns with its gate loads alone.
     - major
     - A floorplan of the front end (``doc/floorplan.rst``, generated by ``layout/floorplan.py``) gives
       every inter-block net an estimate in ``frontend.sp`` from its length and the kit's wire
       capacitance. Each path's level shifters and sample drive stand under that path, so the long runs
       are VDDD lines from the logic and the six-path lines come from ``phases_drive``; no transistor
       was added.
     - ``drive`` with the same loads at the three corners and the six crossings (``doc/crossings.rst``),
       and every whole-circuit bench, which includes ``frontend.sp``. The floorplan's values are
       checked against the decks by ``tests/test_floorplan.py``.
   * - RV13
     - Every whole-circuit run at ff_cold stopped with 'timestep too small' in its second window
       (the window at 12.72 us, the window at Cs/Cf = 1.0 at 12.97 us, testmode at 14.47 us).
     - serious
     - A 1 ns step limit in every whole-circuit transient (``tran 5n T 0 1n``).
     - ``window`` at all three corners in CI (run C3 in the README). Testmode in both settings, the
       interferer and the convert frame ran to their ends at all three corners, and the stretch
       benches at tt, through ``make long`` (run L1).
   * - RV14
     - X drifts by 3 to 6 mV over each window with the sign of the imbalance. The weights cancel a
       constant at X but not a ramp, so the drift biases each window by about 0.9 LSB toward zero.
     - major
     - The drift came from the first frame after the operating point, not from the imbalance: the
       virtual grounds start about 60 mV high, pump VMID_R through the plate resets, and X followed
       VMID_R through the samplers. VMID_R and VMID_X got stiffer dividers and X's bias resistor is
       about 100 kOhm (design notes).
     - ``window`` and ``testmode`` print ``drift_bias_<code>_lsb``, the drift's share of each window
       output in LSB (positive toward up), from X's drift and the corner's LSB at X.
       The window bench measures X against VMID_S, which the paths sample it against. In run C3
       that drift is +0.69 to +1.20 mV in the first window and -0.07 to -0.11 mV in the second
       (-0.33 LSB at worst), against +4.2 and -4.3 mV of X alone in C2. What is left is VMID_S and X
       settling from the operating point, which the real-number model carries with block-run
       parameters (window bench, ``model_x_drift_<code>_mv`` beside the transistors' figure).
   * - RV15
     - The offset bench referred its offsets through an assumed 116 uV per code at the preamplifier
       input (tt), while the two windows of run C2 gave about 102.
     - minor
     - Each offset sample measures its own path gain (a 1 mV step at X) and the share's gain into
       the preamplifier's input, and refers the preamplifier and latch through their product.
     - ``offset`` at all three corners in CI (``lsb_loop_uv``, ``path_gain``, ``share_gain``) and at the
       six crossings.

Review of the changed plan
--------------------------

The plan for chopped conversions, the second test setting and the model's agreement was worked by
hand and with small scripts. Every finding changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - DR13
     - A polarity switched window by window leaves a dead band of +-delta: with 10 LSB of offset the
       walk parks where it first enters the band (400.5 against 409.6 at Cs/Cf = 0.5).
     - serious
     - A chopped conversion is two complete walks, each with its own eight-code mean.
     - A chopped conversion is two complete walks (``rtl/control.sv``). The control's Icarus bench
       runs plain conversions at both polarities with offsets of +-10 and +-20 LSB and chopped ones
       against 0.5625 LSB of N, with a planted second walk left at polarity 0.
   * - DR14
     - Both walks start from one START_CODE but settle at N + delta and N - delta, so the reach from
       492 clips one of them (Cs/Cf = 1.0, delta = 20: -1.7 LSB chopped).
     - serious
     - The second walk starts from the first walk's result with the 16, 4 and 1 steps (reach +-84).
     - The second walk starts from the first walk's mean with the 16, 4 and 1 steps. The reach run
       (README) and the model bench's recentred START_CODE cover the first walk's reach.
   * - DR15
     - The trim points (204.8 and 614.4) lie inside the range, so the trim reaches Cs/Cf = 1.0 with a
       lever of 1.5. Judged on single noisy conversions, all 30 INL samples would hold only about 3%
       of the time.
     - serious
     - INL is static, taken on the model's transfer with its noise terms off. The tester's trim
       averages 16 chopped conversions in each setting.
     - The model bench does so: 64 ratios at Cp = 0 and 10 pF with the noise off, trimmed from 16
       noisy chopped conversions in each setting.
   * - DR16
     - A seeded-noise model cannot agree with the noiseless transient within 0.5 LSB more than 30 to
       35% of the time, and a drift term fitted to the same run would pass for the wrong reason.
     - major
     - The agreement runs the model with its noise terms off, and its drift term comes from a model
       of the drift's cause with parameters from block runs.
     - The window bench's post runs the block runs and the model over the same two windows with the
       noise off. X's drift comes from the samplers' charge, the bias resistor and the taps' dividers
       as block runs give them.
   * - DR17
     - On the CI machine of run C2 the window bench alone takes 114 to 126 CPU-minutes, so testmode
       and the interferer can never join CI within 200.
     - serious
     - Testmode and the interferer join CI only once a two-window run costs about 11 CPU-minutes on
       that machine. Until then they run at all three corners through ``make long``.
     - Open: testmode in both settings and the interferer run through ``make long`` at all three
       corners (run L1) and stay pending, with the two-window cost in the README.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 9 23 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Status
   * - RV16
     - Documents claimed 10 bits under the 1.6 Vpp tone (about 220 LSB left a window) and omitted
       TXS's load and where the first walk is read.
     - minor
     - Claim narrowed, both facts stated.
     - Document text only.
