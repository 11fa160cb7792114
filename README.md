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
kit's models through `signoff`. Corners: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, wcs R and C),
ff_cold (ff, 3.6 V, -40 C, bcs R and C).

At typical and at ss_hot the whole loop decides toward the balance in one window at 714 and at 719, and
its threshold sits within 0.2 LSB of 716.2. At ff_cold the two-window run stops with 'timestep too
small' 0.25 us into the second frame, so its rows have no figure there (pending). The threshold offset
under mismatch is 8 to 9 LSB sigma at the three corners, against 16. A two-window whole-circuit run
still costs 32 to 34 CPU-minutes against 8 planned, so only the window bench runs in CI among the
whole-circuit benches; the test-mode, stretch, interferer and convert benches are run by `make long`.
Outside CI the test-mode windows decide toward their balance at all three corners and the stretch
windows at tt.

Runs: **C** is `.ci/run` on a clean clone of commit d0c3ad5 (2026-12-21, 8 cores shared with two scratch
runs). **L** is `make long`'s testmode and window_stretch benches on the same circuits, run outside CI
(testmode at all three corners, the stretch windows at tt). **X** is `make crossings` (see
`doc/crossings.rst`). The design runs of the blocks gave the dacbuf offset and the OTA figures quoted in
the design notes.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| main_tt: windows at 714 and 719 decide toward the balance | 1 | 1 | | | C |
| up_714 (latch fired, decision and sign agree) | 1 | 1 | 1 | no figure (run stops) | C |
| down_719 | 1 | 1 | 1 | no figure (run stops) | C |
| window output at 714 / 719, mV | | +0.215 / -0.293 | +0.255 / -0.283 | | C |
| threshold code by interpolation (ideal 716.2) | | 716.12 | 716.37 | | C |
| X's drift over the window at 714 / 719, mV | | +3.3 / -3.4 | +3.7 / -3.8 | | C |
| test_up_609, test_down_620 (outside CI) | 1 | 1, 1 | 1, 1 | 1, 1 | L |
| test-mode threshold code (ideal 614.4) | | 614.39 | 614.74 | 614.43 | L |
| up_715, down_717 (stretch, outside CI) | 1 | 1, 1 | | | L |
| threshold code from 715 and 717 | | 716.17 | | | L |
| threshold_offset, sigma over 30 seeds | <= 16 LSB | 8.37 | 8.04 | 9.16 | C |
| of which path / latch / preamplifier, sigma | | 8.41 / 1.50 / 0.05 | 8.05 / 1.78 / 0.02 | 9.19 / 1.51 / 0.10 | C |
| dacbuf_lsb, sigma (not part of the row) | | 0.63 | 0.66 | 0.61 | C |
| LSB at X, uV | | 80.9 | 86.8 | 74.8 | C |
| supply_current at 3.3 V, 27 C (process of the corner) | <= 5.5 mA | 3.09 | 2.73 | 3.54 | C |
| pm_txbuf, 0.5 pF / 4.2 pF | >= 60 deg | 105.2 / 74.2 | 103.2 / 74.1 | 105.2 / 72.3 | C |
| pm_dacbuf, code 100 / 900 | >= 60 deg | 84.7 / 83.7 | 87.6 / 86.8 | 80.2 / 79.0 | C |
| pm_ota | >= 60 deg | 92.0 | 91.6 | 91.6 | C |
| pm_ota_cm | >= 45 deg | 96.4 | 96.3 | 96.9 | C |
| bias_startup | <= 20 us | 5.40 | 6.21 | 5.37 | C |
| logic_reset | 0 | 0 | | | C |

The whole-circuit decks use trapezoidal integration, reltol 1e-3, rshunt 1e12 and KLU. With reltol
halved to 5e-4 the two window outputs at tt moved by 0.0074 and 0.0059 mV, 0.07 and 0.06 LSB at the
window's 0.102 mV per code (threshold 716.19 against 716.12), in two runs of the same window deck outside
CI (the tighter one cost 49 CPU-minutes). Every whole-circuit log of run C was searched for
'Transient op started' and none has it. The drive bench (switch-drive margins) has no row, so
`signoff run` skips it. Run by `signoff sim` on the committed circuits it gave, at tt, ss_hot and
ff_cold, a sample that closes 1.50, 2.04 and 1.20 ns after the top plate opens and opens 2.92, 4.23
and 2.14 ns after the bottom plate (at least 1 ns each), taps that break 5.52, 6.79 and 4.41 ns after
the sample opens (at least 3), make 3.47, 4.74 and 2.79 ns after the old tap breaks (at least 1), and
are done 12.5, 16.6 and 9.9 ns after the clock edge (at most 17.5). `doc/crossings.rst` has the same
margins at the six crossings.

CPU per bench and corner in run C, one thread each, sampled every 5 s from the processes (the offset
figure is the sum over its 30 samples):

| bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| window (two windows) | 34.1 | 32.0 | 17.9 (stopped at 9.3 us) |
| offset (30 samples) | about 8 | about 8 | 7.6 |
| supply | 3.2 | 3.4 | 3.4 |
| txbuf_loop, dacbuf_loop, ota_loop, bias_startup | under 0.2 each | under 0.2 each | under 0.2 each |
| logic and pytest (Icarus), once | about 3 | | |

Outside CI the testmode and stretch runs (L) took 33 to 39 CPU-minutes each on the same
shared machine.

Run C used about 120 CPU-minutes and 42 minutes of wall time; a window run at ff_cold that finished
would add about 20. The sampler started after the tt and part of the ss_hot offset samples had run, so
those two figures are estimated from ff_cold. The window bench decides the total. On a 2-core machine
its three runs take about 35 minutes each, two at a time.

Outside CI, `make long` at tt after run C: the interferer benches (rejection_2m6, no_clip, rejection_4m)
and the convert-mode frame all stopped with 'timestep too small' at 3.22 us, in their first window, so
they have no figure (design notes). Not built yet: the real-number model (inl, code_noise,
model_agreement), the logic bench around it and the OpenROAD flow (setup_slack, hold_slack,
route_clean), and the drawn path (`signoff/path.toml`). Each stands in `signoff/pending` with its
reason.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Python 3 with pytest, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
of open items in `signoff/pending`.

Run one whole-circuit window bench at typical (codes 714 and 719), which prints both decisions, the
window outputs, X's drift and the interpolated threshold:

    make window

Run the tests, the whole sign-off and the list of open items, as CI does:

    make check

`make long` runs the whole-circuit benches that CI has no CPU time for (testmode, the stretch windows,
both interferer benches and the convert-mode frame), at typical unless `CORNER` names others.
`make crossings` runs each block's short bench at the crossings of the corner ranges, which
`doc/crossings.rst` tables.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, hand-written SPICE; `frontend.sp` is the analog top |
| `rtl/` | `control.sv`, the conversion control and switch-line decoder |
| `benches/` | ngspice decks, the whole-circuit harness, the d_cosim wrapper and `figures.py` |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | the logic testbench, tests of `figures.py`, planted faults and test inputs |
| `doc/` | design review, design notes and the crossings table |
