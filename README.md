# Mirnull

Mirnull is a capacitance-to-digital front end on IHP SG13G2. It measures the ratio of an off-chip
sensing capacitor Cs to an on-chip 2 pF cap_cmim Cf to 10 bits, while a large interferer rides on the
sensor line. A charge-balanced bridge holds the sensor's sense node X at a null, an 8-path
switched-capacitor band-pass with the mixer folded in reads X, one decision is taken per 16-period
window, and the control logic walks a 10-bit DAC to the balance. X never meets a virtual ground, so a
tone coupled through the line's capacitance Cp reaches it attenuated by Cp/Ctot and is rejected by the
window's band-pass. The bridge and the stepped pseudo-sine follow D. G. Muratore, E. Bonizzoni,
F. Maloberti and C. Fiocchi, "A Capacitive Sensor Interface for High-Resolution Acquisitions in Hostile
Environments" (Sections III and IV).

```
 REFP ─┬─ refladder ─ L0..L4 ─► txmux ─► txbuf ─┬─ TXS switch (open in TEST) ─ TXS ─ Cs ─┐
 REFN ─┤                                        └─ Ctest 1.5 pF ─ T-switch (TEST) ───────┤
       └─ dac (R-2R) ─► dacbuf ─► tx2ladder ─► txmux ─► txbuf ─ Cf 2 pF ─────────────────┤ X = SENSE
 X ─► path x6 (Cu, integrator, SC CMFB) ─► share ─► preamp ─► latch ─► lsdown ─► control  (Cp, tone)
 control (CLK 16 MHz, VDDD) ─► lsup ─► phases ─► switches, taps, code
 bias ─► every amplifier
```

TX1 drives Cs with an eight-step pseudo-sine (0, +-0.7, +-1 times 0.5 V about 1.0 V) at 2 MHz, and
TX2 drives Cf with the same steps in opposite phase, scaled by the DAC code, so X nulls at code
819.2 Cs/Cf (716.2 at Cs/Cf = 0.8743). Paths 1, 2, 3, 5, 6 and 7 sample X in their slot with weights
sin(45 deg k); the negative ones cross their inputs. A frame is 18 periods (9 us): P0 empties the
integrators, P1 to P16 integrate, and P17 shares the six outputs onto the preamplifier and fires the
latch. Every path samples X in every period, so X carries the same load in P0 and P17 as in the
window, but only the samples of P1 to P16 reach the integrators. DEC = 1 means the code is below the
balance, and the walk steps up.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the
kit's models through `signoff sim`. Corners: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, wcs R and C),
ff_cold (ff, 3.6 V, -40 C, bcs R and C).

The first cut does not work yet: at typical and at ss_hot every window decides down, at code 714
as well as at 719, so the main row is not met. The cause is not found yet; the open items are in
`signoff/pending`.

Runs: **V** is the verification run of `.ci/run` on a clean clone of commit c3ac553 (2026-12-20,
8 cores), in which the window and test-mode measures of the window outputs failed (fixed since) and
the ff_cold window run and the tt and ff_cold test-mode runs stopped at their 90-minute limit. **B** is `signoff sim` of the
block benches at tt on the same circuits; the ss_hot and ff_cold block figures come from the same
benches run at those corners while the blocks were designed.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| main_tt: windows at 714 and 719 decide toward the balance | 1 | 0 (not met) | | | V |
| up_714 | 1 | 0 | 0 | time-out | V |
| down_719 | 1 | 1 | 1 | time-out | V |
| test_up_609 | 1 | time-out | 0 | time-out | V |
| test_down_620 | 1 | time-out | 1 | time-out | V |
| threshold_offset, sigma over 30 seeds | <= 16 LSB | 22.5 LSB | | | V |
| convert frame from 492, next code (outside CI) | 556 | 556 | | | V |
| supply_current at 3.3 V, 27 C | <= 5.5 mA | 2.90 mA | 3.29 mA | 3.79 mA | V |
| pm_txbuf, 0.5 pF / 3 pF | >= 60 deg | 105.0 / 81.6 | 103.1 / 81.3 | 104.9 / 79.9 | B |
| pm_dacbuf, code 100 / 900 | >= 60 deg | 97.5 / 112.8 | 96.5 / 110.1 | 97.2 / 113.9 | B |
| pm_ota | >= 60 deg | 105.8 | 104.5 | 106.2 | B |
| pm_ota_cm | >= 45 deg | 100.1 | 99.4 | 100.7 | B |
| bias_startup | <= 20 us | 5.40 us | 6.22 us | 5.36 us | B |
| logic_reset | 0 | 0 | | | B |

The convert-mode frame from 492 (`make long`, run in V before it left CI) decided up and moved the
code to 556 at tt, so the decision's sign is right through the whole chain, and the down decisions at
714 come from an offset of more than 2.2 LSB. Not run in CI, and not run to the end in this session:
the interferer benches (rejection_2m6, no_clip, rejection_4m) and the stretch windows (up_715,
down_717).
Not built yet: the real-number model (inl, code_noise, model_agreement), the logic bench around it and
the OpenROAD flow (setup_slack, hold_slack, route_clean), and the drawn path.

CPU time per bench and corner in run V, one thread each on a shared machine: the two-window window
and test-mode benches took about 80 to 90 CPU-minutes at tt and ss_hot and over 90 at ff_cold; a
supply run about 14, an offset sample about 1.5, the convert frame about 45. Run V took 104 minutes
of wall time. The planned figure was
6 to 10 CPU-minutes a window, and the whole run was to stay under 300 CPU-minutes; run V used about
600.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with pytest, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
of open items in `signoff/pending`.

Run one whole-circuit window at typical (codes 714 and 719), which prints the two decisions:

    make window

Run the tests, the whole sign-off and the list of open items, as CI does:

    make check

`make long` runs the benches that are too long for CI (the stretch windows and both interferer
benches) at typical.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, hand-written SPICE; `frontend.sp` is the analog top |
| `rtl/` | `control.sv`, the conversion control and switch-line decoder |
| `benches/` | ngspice decks, the whole-circuit harness, the d_cosim wrapper and `figures.py` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the logic testbench, tests of `figures.py`, planted faults and test inputs |
| `doc/` | design review and design notes |
