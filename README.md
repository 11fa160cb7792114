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
sin(45 deg k); the negative ones cross their outputs into the share. A frame is 18 periods (9 us): P0 empties the
integrators, P1 to P16 integrate, and P17 shares the six outputs onto the preamplifier and fires the
latch. Every path samples X in every period, so X carries the same load in P0 and P17 as in the
window, but only the samples of P1 to P16 reach the integrators. DEC = 1 means the code is below the
balance, and the walk steps up.

## Results

Figures are simulated in ngspice 45 with the kit's models through `signoff`, and each names its run
and says whether it comes from the schematic or from the drawn path's extraction. Corners: tt (3.3 V,
27 C), ss_hot (ss, 3.0 V, 125 C, wcs R and C), ff_cold (ff, 3.6 V, -40 C, bcs R and C).

One integrator path is drawn (`layout/path.py`, 264 um by 282 um, `doc/path_layout.png`). Its own
sign-off, `signoff/path.toml`, passes: zero DRC errors, an LVS match, and no_clip met on the
extracted path at all three corners. Its common-mode loop keeps at least 88.9 deg of margin in
either CMFB phase (run M). Every whole-circuit bench now simulates the six paths from that
extraction. On the drawn path the loop does not work yet: every window decides down, with the first
drawing and with the one that shields X (thresholds 698.4 at tt and 705.0 at ss_hot), and the cause
is not found yet. A first-frame check outside signoff showed that the extracted path causes it,
not the new CMFB phase pair (design notes). Whole-circuit runs also still stop with 'timestep too small' at places that move
with every change of circuit or solver (design notes). The last complete CI run (C) is on
an earlier circuit.

Runs:

- **C**: `.ci/run` on a clean clone of d0c3ad5 (earlier circuit: old switch drive, overlapping CMFB
  phases, schematic path). 152 tests, SIGNOFF OPEN, about 120 CPU-minutes.
- **P**: `signoff run signoff/path.toml` at 8a902e7, SIGNOFF PASS (extracted path).
- **M**: `signoff run signoff/path.toml` on 46bf462 with the common-mode loop bench added, SIGNOFF
  PASS (extracted path). Its schematic figures come from `signoff sim signoff/path.toml path_cm_loop
  --schematic` at the three corners.
- **W1**: `signoff sim signoff/mirnull.toml window --corner tt,ss_hot,ff_cold` at 6cf6b82 (first
  drawing, extracted).
- **W2**: the same at 8a902e7 (X and VMID_S shielded, extracted); **S**: the same at tt with
  `--schematic`.
- **K**: the same two-window deck at tt, side by side, for the new and the old switch drive (schematic
  path, before the CMFB phase pair).
- **O**: the offset bench, 30 samples at each corner, schematic path, with the CMFB phase pair.
- **X**: `make crossings` at 6cf6b82 (`doc/crossings.rst`).
- **L**: `make long` (testmode and interferer) at tt, 6cf6b82 with the first drawing.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| no_clip on the drawn path (path_tone.integrator_peak_v) | <= 0.6 V | 0.093 | 0.092 | 0.099 | P, extracted |
| DRC errors / LVS | 0 / match | 0 / match | | | P |
| window at 714 / 719, first drawing: output, mV | | -0.35 / -0.47 | -0.26 / -0.39 | -0.53 / -0.50 | W1, extracted |
| threshold code, first drawing (ideal 716.2) | | 698.9 | 704.6 | 783.7 | W1, extracted |
| window at 714 / 719, shielded drawing: output, mV | | -0.35 / -0.47 | -0.25 / -0.40 | run stops at 0.85 us | W2, extracted |
| up_714, down_719 (latch fired, decision and sign agree) | 1 | 0, 1 | 0, 1 | no figure | W2, extracted |
| threshold code, shielded drawing | | 698.4 | 705.0 | | W2, extracted |
| X's drift over the window at 714 / 719, mV | | +4.1 / -4.2 | +5.8 / -4.8 | | W2, extracted |
| window bench on the schematic path (CMFB phase pair) | | run stops at 0.41 us | | | S |
| up_714 and down_719, schematic path | 1 | 1, 1 (threshold 716.06) | | | K, schematic |
| threshold_offset, sigma over 30 seeds | <= 16 LSB | 10.38 | 10.01 | 11.17 | O, schematic |
| the same before the CMFB phase pair | <= 16 LSB | 8.37 | 8.04 | 9.16 | C, schematic |
| systematic offset without mismatch (offset_lsb) | | 1.43 | | | offset, extracted, 8a902e7 |
| supply_current at 3.3 V, 27 C | <= 5.5 mA | 3.08 | | | K, schematic (new drive) |
| supply_current, earlier circuit | <= 5.5 mA | 3.09 | 2.73 | 3.54 | C |
| pm_txbuf, 0.5 pF / 4.2 pF | >= 60 deg | 105.2 / 74.2 | 103.2 / 74.1 | 105.2 / 72.3 | C |
| pm_dacbuf, code 100 / 900 | >= 60 deg | 84.7 / 83.7 | 87.6 / 86.8 | 80.2 / 79.0 | C |
| pm_ota | >= 60 deg | 92.0 | 91.6 | 91.6 | C |
| pm_ota_cm | >= 45 deg | 96.4 | 96.3 | 96.9 | C |
| CM loop margin of the drawn path, PH1 / PH2, deg (path_cm_loop) | | 93.3 / 88.9 | 94.2 / 89.1 | 93.1 / 88.9 | M, extracted |
| the same on the schematic path, deg | | 93.8 / 90.6 | 94.8 / 91.3 | 93.6 / 90.5 | M, schematic |
| bias_startup | <= 20 us | 5.40 | 6.21 | 5.37 | C |
| logic_reset | 0 | 0 | | | C |

The loop and start-up rows at tt were rerun at 18fe125 (pm_txbuf 74.19, pm_dacbuf 83.73, pm_ota_cm 96.44
deg, bias_startup 5.40 us), and every block bench met its rows at the six crossings (X). With the
schematic path, the threshold at tt was 716.06 on the new drive and 716.12 on the old one (K), so the
drive redesign moved it by less than 0.1 LSB. The whole-circuit decks use trapezoidal integration,
reltol 1e-3, rshunt 1e12 and KLU; with reltol halved the window outputs moved by 0.07 and 0.06 LSB
in an earlier comparison on the old drive. None of the logs of W1, W2, S and K says 'Transient op
started'.

Outside CI, L's testmode run at tt stopped with 'timestep too small' at 9.97 us, one microsecond into
the second window. Its interferer run at tt ran to the end and gave
rejection_2m6 = 29.3 dB (at least 26) and no_clip = 0.093 V (at most 0.6), with a carrier of 201.5 mV
and a tone of 27.6 mV in the window output (extracted path, first drawing). The stretch windows,
interferer_4m and the convert frame were not run on the new circuit.

CPU, one thread a run: a two-window run took 36 to 38 CPU-minutes in W1 (eight runs sharing the
machine), and 29.8 against 36.7 for the old drive in K. In run C the window bench took 34.1, 32.0 and
17.9 (stopped) CPU-minutes at tt, ss_hot and ff_cold, the 30 offset samples about 8 a corner, supply
about 3.3, and each loop and start-up bench under 0.2; run C used about 120 CPU-minutes in all. The
drawn path's sign-off (P) took about 7 CPU-minutes, most of it the tone bench (about 1.5 a corner).
The common-mode loop bench adds 15 to 30 CPU-seconds a corner.
At these costs the window bench at three corners, the offset samples and the path's sign-off fill
most of CI's 200 CPU-minutes, so testmode, the stretch windows, the interferer benches and the
convert frame run through `make long` (pending).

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

`make long` runs the whole-circuit benches that CI has no CPU time for (testmode, the stretch windows,
both interferer benches and the convert-mode frame), at typical unless `CORNER` names others.
`make crossings` runs each block's short bench at the crossings of the corner ranges, which
`doc/crossings.rst` tables.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, hand-written SPICE; `frontend.sp` is the analog top |
| `rtl/` | `control.sv`, the conversion control and switch-line decoder |
| `layout/` | the drawn path (`path.py`, gdstk), its PCells (`devices.py`), the snapshot and the finger joining of its extraction |
| `benches/` | ngspice decks, the whole-circuit harness, the d_cosim wrapper and `figures.py` |
| `signoff/` | the sign-off configurations (whole circuit, drawn path), the locked limits and the open items |
| `tests/` | the logic testbench, tests of `figures.py` and of the finger joining, planted faults and test inputs |
| `doc/` | design review, design notes, the crossings table and the layout snapshot |
