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
 REFP ─┬─ refladder ─ L0..L4 ─► txmux ─► txbuf ─┬─ TXS switch (open in TEST) ─ TXS ─ Cs ───┐
 REFN ─┤                                        ├─ Ctest 0.5 pF ─ T-switch (TEST) ─────────┤
       │                                        └─ Ctest 1.0 pF ─ T-switch (TEST, not low) ┤
       └─ dac (R-2R) ─► dacbuf ─► tx2ladder ─► txmux ─► txbuf ─ Cf 2 pF ───────────────────┤ X = SENSE
 X ─► path x6 (Cu, integrator, SC CMFB) ─► share ─► preamp ─► latch ─► lsdown ─► control  (Cp, tone)
 control (CLK 16 MHz, VDDD) ─► lsup ─► phases ─► switches, taps, code
 bias ─► every amplifier
```

TX1 drives Cs with an eight-step pseudo-sine (0, +-0.7, +-1 times 0.5 V about 1.0 V) at 2 MHz, and
TX2 drives Cf with the same steps in opposite phase, scaled by the DAC code, so X nulls at code
819.2 Cs/Cf (716.2 at Cs/Cf = 0.8743). Paths 1, 2, 3, 5, 6 and 7 sample X in their slot with weights
sin(45 deg k); the negative ones cross their outputs into the share. A frame is 18 periods (9 us): P0 empties the
integrators, P1 to P16 integrate, and P17 shares the six outputs onto the preamplifier and fires the
latch. Every path samples X in every period, so X carries the same load in P0 and P17 as in the
window, but only the samples of P1 to P16 reach the integrators. DEC = 1 means the code is below the
balance, and the walk steps up.

A tester reads the part without a sensor in TEST, which opens the switch between TX1 and the TXS pad
and joins Ctest to X in place of Cs. Ctest is 15 of Cf's 100 fF units in a group of 5 and a group of
10, each joined to X through its own T-switch (a series pair with its middle node shunted to VMID_X).
An open group has its plate tied to TX1, so it holds no charge and pumps nothing into VMID_X. The two
test settings give two nulls from capacitor ratios alone, and from them the tester separates offset
from gain. For example, a part that reads 624.4 in the full setting may carry +10 LSB of offset or
+1.6% of gain, and the low setting then reads 214.8 or 208.1. TEST_LOW is registered like CODE_IN in
hold mode, so the setting changes only at a frame start, and it passes straight through while the
logic is in reset.

| pin | level | function |
|---|---|---|
| TEST | analog (VDD) | test mode: TXS switch open, Ctest on X |
| TEST_LOW | logic (VDDD) | low test setting, taken at the next frame start |

| setting | Ctest on X | null code |
|---|---|---|
| normal (TEST = 0) | none | 819.2 Cs/Cf |
| full (TEST = 1, TEST_LOW = 0) | 15 units, 1.5 pF | 614.4 |
| low (TEST = 1, TEST_LOW = 1) | 5 units, 0.5 pF | 204.8 |

## Results

Figures are simulated in ngspice 45 with the kit's models through `signoff`, and each names its run
and says whether it comes from the schematic or from the drawn path's extraction. Corners: tt (3.3 V,
27 C), ss_hot (ss, 3.0 V, 125 C, wcs R and C), ff_cold (ff, 3.6 V, -40 C, bcs R and C).

One integrator path is drawn (`layout/path.py`, 264 um by 282 um, `doc/path_layout.png`), and every
whole-circuit bench simulates the six paths from its extraction. The other blocks are schematics. The
drawn path has an offset of its own that the schematic lacks. While the negative paths crossed their
inputs it added six times in the share and every window decided down. They now cross their outputs
into the share, so the offset cancels in pairs, and the thresholds are back at the balance (design
notes).

Runs:

- **C2**: `.ci/run` on a clean clone of e53c03e with an empty HOME. 156 tests passed,
  `signoff/mirnull.toml` SIGNOFF OPEN, `signoff/path.toml` SIGNOFF PASS, 155.5 CPU-minutes and
  48.5 minutes on 8 cores.
- **W5**: `signoff sim signoff/mirnull.toml window` at tt, ss_hot and ff_cold at 5545977, before
  chgtol 1e-15 went into the harness. **W6**: the same at tt and ff_cold with it (e53c03e's circuit).
- **T5**, **T6**: `signoff sim benches/long.toml testmode`, T5 at ss_hot without chgtol 1e-15
  (aa067e6), T6 at tt with it. Both predate the split of Ctest.
- **T7**, **TL1**: `signoff sim benches/long.toml testmode` and `testmode_low` at tt on a9ee14c, the
  first circuit with Ctest in groups of 5 and 10 units, run side by side.
- **I5**: `signoff sim benches/long.toml interferer` at ss_hot (aa067e6, without chgtol 1e-15). The
  same run at tt stopped with 'timestep too small' at 21.9 us.
- **O**: the offset bench, 30 samples at each corner, on the schematic path with the CMFB phase pair
  and the old share drive.
- **D6**: `signoff sim signoff/mirnull.toml window` at tt, after VMID_R, VMID_X and X's bias resistor
  were made stiffer against the first frame's start (design notes). Both rows met, +0.274 and
  -0.279 mV, threshold 716.48, X's drift -0.49 and -0.33 mV, 17.2 CPU-minutes on a machine about
  twice as fast as C2's. The other rows of the table are C2's, on the circuit before that change.
- **X**: `make crossings` at 6cf6b82 (`doc/crossings.rst`), with a later run of the drive bench alone.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| main_tt | 1 | 1 | | | C2, extracted |
| up_714, down_719 (latch fired, decision and sign agree) | 1 | 1, 1 | 1, 1 | first window up, then the run stops at 12.72 us | C2, extracted |
| window at 714 / 719, mV | | +0.243 / -0.266 | +0.270 / -0.264 | +0.236 / none | C2, extracted |
| threshold code (ideal 716.2) | | 716.38 | 716.53 | | C2, extracted |
| X's drift over the window at 714 / 719, mV | | +4.2 / -4.3 | +5.6 / -4.9 | | C2, extracted |
| test_up_609, test_down_620 | 1 | 1, 1 | 1, 1 | not run | T7, T5, extracted |
| testmode window at 609 / 620, mV | | +0.622 / -0.589 | | | T7, extracted |
| testmode threshold code (ideal 614.4) | | 614.65 | 614.88 | | T7, T5, extracted |
| test_low_up_203, test_low_down_207 (the project's rows) | 1 | 1, 1 | not run | not run | TL1, extracted |
| low setting window at 203 / 207, mV | | +0.213 / -0.217 | | | TL1, extracted |
| low setting threshold code (ideal 204.8) | | 204.98 | | | TL1, extracted |
| X's drift over the window at 609 / 620 and 203 / 207, mV | | +4.2 / -4.5, +4.2 / -4.3 | | | T7, TL1, extracted |
| rejection_2m6 | >= 26 dB | run stops | 29.3 | not run | I5, extracted |
| no_clip in the whole circuit | <= 0.6 V | run stops | 0.098 | not run | I5, extracted |
| no_clip on the drawn path alone (path_tone) | <= 0.6 V | 0.093 | 0.092 | 0.099 | C2, extracted |
| pm_path_cm, drawn common-mode loop | >= 45 deg | 88.9 | 89.1 | 88.9 | C2, extracted |
| DRC errors / LVS | 0 / match | 0 / match | | | C2 |
| threshold_offset, sigma over 30 seeds | <= 16 LSB | 7.85 | 7.74 | 8.50 | C2, extracted |
| the same on the schematic path | <= 16 LSB | 10.38 | 10.01 | 11.17 | O, schematic |
| supply_current at 3.3 V, 27 C | <= 5.5 mA | 3.12 | 2.76 | 3.58 | C2 |
| pm_txbuf, 0.5 pF / 4.2 pF | >= 60 deg | 105.2 / 74.2 | 103.2 / 74.1 | 105.2 / 72.3 | C2 |
| pm_dacbuf, code 100 / 900 | >= 60 deg | 84.7 / 83.7 | 87.6 / 86.8 | 80.2 / 79.0 | C2 |
| pm_ota | >= 60 deg | 91.6 | 91.3 | 91.2 | C2 |
| pm_ota_cm | >= 45 deg | 96.4 | 96.3 | 96.9 | C2 |
| bias_startup | <= 20 us | 5.40 | 6.21 | 5.37 | C2 |
| logic_reset | 0 | 0 | | | C2 |

W5 gave thresholds of 716.39 and 716.52 at tt and ss_hot, so chgtol 1e-15 moved them by about
0.01 LSB. At ff_cold W5 stopped at 0.85 us, and W6 and C2 at 12.72 us, after the first window had
decided up. The offset sigma fell from O to C2, with the extracted path and the new share drive in
between, and which of the two lowered it was not looked into. Every block bench met its rows at the
six crossings (X). The whole-circuit decks use
trapezoidal integration, reltol 1e-3, chgtol 1e-15, rshunt 1e12 and KLU. No log of C2, W5, W6, T5,
T6, T7, TL1 or I5 says 'Transient op started', and neither T7 nor TL1 says 'timestep too small'.
T7 gave the same threshold as T6 (614.65), so splitting Ctest did not move the full setting. The
testmode, testmode_low, interferer, stretch and convert benches run outside CI, ss_hot and ff_cold
have no run of the low setting yet, and ff_cold has no testmode or interferer run. The stretch windows, interferer_4m and
the convert frame were not run on the current circuit.

CPU in C2, one thread a run, from the processes' own CPU time:

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| window (two windows) | 42.0 | 38.3 | 30.7 (stopped) |
| offset (30 samples) | 6.8 | 5.9 | 6.8 |
| supply | 3.6 | 4.0 | 3.7 |
| path_tone | 1.3 | 1.2 | 1.2 |
| path_cm_loop | 0.3 | 0.2 | 0.2 |
| txbuf_loop, dacbuf_loop, ota_loop, bias_startup, each | under 0.3 | under 0.3 | under 0.3 |

The whole of C2 used 155.5 CPU-minutes, with the builds, the tests, DRC, LVS and the extraction. A
testmode run costs 35 to 41 CPU-minutes in CI and an interferer run about 68, so they run through
`make long` (pending), together with the low test setting, the stretch windows and the convert
frame. T7 and TL1 took 20.3 and 19.2 CPU-minutes on a machine where testmode costs about half of
what T5 and T6 took.

Not built yet: the real-number model (inl, code_noise, model_agreement), the logic bench around it and
the OpenROAD flow (setup_slack, hold_slack, route_clean). Each stands in `signoff/pending` with its
reason, as does every row above that is not met.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with pytest,
KLayout (with the kit's PCells), Magic and Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. gdstk 1.0.2 comes from PyPI into a virtual environment
under `build/layout/`, which `make layout` and `.ci/run` create. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
of open items in `signoff/pending`.

Run one whole-circuit window bench at typical (codes 714 and 719), which prints both decisions, the
window outputs, X's drift and the interpolated threshold:

    make window

Run the tests, the whole sign-off and the list of open items, as CI does:

    make check

`make layout` draws the path into `build/layout/path.gds` and `doc/path_layout.png`, and
`make extract` writes the netlist that every bench simulates (Magic's extraction with each
transistor's fingers joined, `build/layout/path_extracted.spice`). `make check` runs both first.

`make long` runs the whole-circuit benches that CI has no CPU time for (testmode in both settings,
the stretch windows, both interferer benches and the convert-mode frame), at typical unless `CORNER` names others.
`make crossings` runs each block's short bench at the crossings of the corner ranges, which
`doc/crossings.rst` tables.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, hand-written SPICE; `frontend.sp` is the analog top |
| `rtl/` | `control.sv`, the conversion control and switch-line decoder |
| `layout/` | the drawn path (`path.py`, gdstk), its PCells (`devices.py`), the snapshot and the finger joining of its extraction, and the front end's floorplan with its wire estimates (`floorplan.py`) |
| `benches/` | ngspice decks, the whole-circuit harness, the d_cosim wrapper and `figures.py` |
| `signoff/` | the sign-off configurations (whole circuit, drawn path), the locked limits and the open items |
| `tests/` | the logic testbench, tests of `figures.py` and of the finger joining, planted faults and test inputs |
| `doc/` | design review, design notes, the floorplan, the crossings table and the layout snapshot |
