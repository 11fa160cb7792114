# Mirnull

Mirnull is a capacitance-to-digital front end on IHP SG13G2. It measures the ratio of an off-chip
sensing capacitor Cs to an on-chip 2 pF cap_cmim Cf to 10 bits. A charge-balanced bridge holds the
sensor's sense node X at a null, an 8-path switched-capacitor band-pass with the mixer folded in reads
X, one decision is taken per 16-period window, and the control logic walks a 10-bit DAC to the
balance. X never meets a virtual ground, so a tone coupled through the line's capacitance Cp reaches
it attenuated by Cp/Ctot and is rejected by the window's band-pass. The bridge and the stepped
pseudo-sine follow D. G. Muratore, E. Bonizzoni, F. Maloberti and C. Fiocchi, "A Capacitive Sensor
Interface for High-Resolution Acquisitions in Hostile Environments" (Sections III and IV).

A tone of up to 1.6 Vpp on the line clips no integrator, and a window rejects a 2.6 MHz tone by
29.3 dB against an equal carrier (run L1, extracted path). The conversions keep their 10 bits only
while the tone left in a window is small against one LSB. One code moves 1.22 fC through Cf onto X at
the s = +-1 samples (2 pF times 0.5 V/819.2), so a 1.6 Vpp tone through Cp = 10 pF is worth about
6,550 LSB. It leaves up to about 220 LSB in every window, and the decisions then follow the tone. At
2.6 MHz through 10 pF, one LSB is left at about 7 mVpp.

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
logic is in reset. Each setting has its own testmode bench (`testmode` at 609 and 620, `testmode_low`
at 203 and 207), because a bench must start from the operating point at its first code. TX2's mid
level moves with the code, so a jump of 400 codes inside one run would leave X settling into the next
window (DR6 in the design review).

| pin | level | function |
|---|---|---|
| TEST | analog (VDD) | test mode: TXS switch open, Ctest on X |
| TEST_LOW | logic (VDDD) | low test setting, taken at the next frame start |
| POLARITY | logic (VDDD) | negated transmitter steps and inverted decision, taken at the next frame start |
| CHOP | logic (VDDD) | in convert mode, a START makes a chopped conversion |

| setting | Ctest on X | null code |
|---|---|---|
| normal (TEST = 0) | none | 819.2 Cs/Cf |
| full (TEST = 1, TEST_LOW = 0) | 15 units, 1.5 pF | 614.4 |
| low (TEST = 1, TEST_LOW = 1) | 5 units, 0.5 pF | 204.8 |

## Conversions and the trim

In convert mode a START walks the code from START_CODE (492 after reset) in steps of 64, 16, 4 and 1,
four frames each, and RESULT is the sum of the next eight codes, so RESULT/8 is the mean code. The
path, preamplifier and latch offsets are voltages, while one LSB at X shrinks as Cp grows, so an offset
trimmed at the tester's Cp is wrong at any other. POLARITY mirrors the taps (L3 and L1, L4 and L0
swap), which negates both transmitters' steps, and the control inverts the decision to match: the
balance stays at the same code while the offsets change sign against it. A chopped conversion (CHOP)
makes two complete walks, the first at polarity 0 exactly as a plain conversion, the second at
polarity 1 from the first walk's mean with the steps of 16, 4 and 1 only, and RESULT is the mean of
both walks' sums, rounded to 13 bits. It takes 44 frames (396 us) against 24.

| mode | MODE | CHOP | frames | RESULT |
|---|---|---|---|---|
| hold | 0 | any | each | none; CODE follows CODE_IN and DEC_OUT is each window's decision |
| convert | 1 | 0 | 24 | sum of the eight codes after the walk, at POLARITY |
| chopped convert | 1 | 1 | 44 | (S1 + S2 + 1) >> 1 of the two walks' sums, POLARITY ignored |

START_CODE is written by a START in hold mode. The tester's trim, as the model bench runs it:

1. Put 10 pF on both pins and set TEST. Run 16 chopped conversions in the low setting and 16 in the
   full one, and average RESULT/8 in each (about 204.8 and 614.4).
2. The trim maps those two means onto 204.8 and 614.4, a gain and an offset. Both points lie inside
   the range, so an error at them reaches Cs/Cf = 1.0 with a lever of 1.5.
3. From the same conversions, the first walk's mean against the chopped result is the part's offset
   at polarity 0, in codes at 10 pF. RESULT holds only the chopped mean, so the first walk is read
   from CODE. Its mean is the sum of CODE in the 17th to 24th frames, read while LATCH is high, divided
   by 8 (the frame at START_CODE is the first), the same codes that RESULT sums in a plain conversion.
   Write START_CODE = 492 + (1 + k)/2 times that offset, where k (about 0.32) is the offset's share
   left at Cp = 0, so that the first walk reaches the balance plus the offset at any Cp from 0 to
   10 pF.

## The model

``model/mirnull_model.sv`` is a real-number model of the loop, one step a slot, driven by
``rtl/control.sv`` itself. In each slot it applies both transmitters' steps and the line tone to X by
charge balance, connects or releases a sampler (its top plate reset to VMID_R, with its net switch
charge), relaxes X, VMID_S, VMID_R and VMID_X through their resistors, moves each integrator by its
gain when its transfer starts, and forms and decides the share output in the latch slot. Its
parameters are the fields of one class, each with its unit and the block run it comes from, and
``model/blocks.sp`` simulates those blocks at the corner through the sign-off's header and netlist,
with the sample's mismatch (DAC bits, buffers, ladders, bridge, the extracted path in both
connections, share, preamplifier, latch, and the noise by `.noise` and kT/C). X's drift comes from
the same physics with these parameters, never from the window it is compared with.

The `model` bench runs the block runs and then whole conversions: the tester's trim, 64 ratios from
0.2 to 1.0 at Cp = 0 and 10 pF with the noise terms off (INL is static), and 64 plain and 32 chopped
noisy conversions at Cs/Cf = 0.5 and 1.0 for the code noise. The window bench's post runs the same block
runs and the model over the same two windows from the same operating point with its noise off, and
prints `agreement_lsb`, the larger difference of the two window outputs in LSB of the transistors'
own slope.

## Results

Figures are simulated in ngspice 45 with the kit's models through `signoff`, and each names its run
and says whether it comes from the schematic or from the drawn path's extraction. Corners: tt (3.3 V,
27 C), ss_hot (ss, 3.0 V, 125 C, wcs R and C), ff_cold (ff, 3.6 V, -40 C, bcs R and C).

One integrator path is drawn (`layout/path.py`, 264 um by 282 um, `doc/path_layout.png`), and every
whole-circuit bench simulates the six paths from its extraction. The other blocks are schematics, and
every net between blocks carries a wire estimate from a floorplan of the front end (`doc/floorplan.rst`).
The drawn path has an offset of its own that the schematic lacks, so the negative paths cross their
outputs into the share and the offset cancels in pairs (design notes).

Runs:

- **C3**: `.ci/run` on a clean clone of 6801502 with an empty HOME, on an 8-core machine while four
  runs of L1 were still going. 174 tests passed, `signoff/mirnull.toml` SIGNOFF OPEN,
  `signoff/path.toml` SIGNOFF PASS, 88.0 CPU-minutes in all (from `time` over the whole of
  `.ci/run`) and 25.2 minutes.
- **C4**: `.ci/run` again on a clean clone of b0fc468 (the same circuit and benches, with later
  documents, the drive bench's solver option and a test clean-up), with nothing else running. It
  gave the same thresholds as C3 and used 80.5 CPU-minutes in 21.1 minutes.
- **C5**: `.ci/run` on a clean clone of d657119: the window bench's post found no header file and
  the window rows had no value (design notes), 188.3 CPU-minutes. **C6**: `.ci/run` on a clean clone
  of 48064a4 (the circuit, model and benches of this README, with the logic bench and the flow),
  with other model runs beside it for a while. 273 tests passed, `signoff/mirnull.toml`
  SIGNOFF OPEN with only the rows of `signoff/pending` open and its three planted faults caught,
  `signoff/path.toml` SIGNOFF PASS, 206.5 CPU-minutes (from `time`) and 50.7 minutes. The DAC fault
  was then moved to a row on the nominal run (design notes). **C7**: `.ci/run` on a clean clone of
  e0c55b5 (C6 with the DAC fault on inl_nominal, that row, and documents), with nothing else running:
  287 tests passed, the same two verdicts with every planted fault caught, and every figure of
  `values.csv` equal to C6's; 161.0 CPU-minutes in 30.3 minutes. **C8**: `.ci/run` on a clean clone
  of 2cf3ccd (C7 with the logic bench calling the model bench's compile and job runner, an unused
  model input dropped, and documents), with nothing else running: 287 tests passed, the same two
  verdicts with every planted fault caught, `values.csv` equal to C7's, 136.3 CPU-minutes in 26.4
  minutes. **C9**: `.ci/run` on a clean clone of 901b802 (C8 with document changes only), with an empty
  HOME and nothing else running: 287 tests passed, the same two verdicts with every planted fault
  caught, and the datasheet's tables and plots, made again from its `values.csv`, equal to those from
  C7. It used 143.5 CPU-minutes (user and system time from `time`) in 27.9 minutes. **C10**:
  `.ci/run` on a clean clone of 46182ea (C9 with two datasheet sentences changed) with an empty HOME,
  with only a poller of ngspice's CPU beside it: 287 tests passed, the same two verdicts with every
  planted fault caught, `values.csv` equal to C9's, 176.6 CPU-minutes (user and system time from
  `time`) in 32.5 minutes. Only this README's record of C10 and its CPU, and the CPU figure in
  `signoff/pending`'s cpu-budget reason, came after it.
- **L1**: `signoff sim benches/long.toml` at 4f3b554 (the circuit of C3): testmode, testmode_low,
  interferer and convert at tt, ss_hot and ff_cold, window_stretch and interferer_4m at tt, all 14
  runs side by side on the same machine.
- **W7**: the window bench at ff_cold at c34b341, the first run with the 1 ns step limit, before the
  wire estimates (design notes). **W8**: the window bench at the three corners at 1d7c76c, with the
  wire estimates and both test settings but before the mid taps were made stiffer.
- **D1** to **D6**: the runs that found the cause of X's drift (design notes).
- **M1** to **M3**: `signoff sim signoff/mirnull.toml model` at the three corners, 30 samples each and
  nominal: M1 (519fe22 without the recentred start) and M2 (519fe22) with the DAC's 1 um units, M3 at
  ab5e8ae with its 2 um units (design notes, "Large offsets ran the first walk out of its reach").
- **A1**: the window bench's post at 25f9f2d, run outside signoff on the windows of C3 (tt) and C4's
  figures at ss_hot and ff_cold, before the DAC's units were widened; an estimate of the agreement that
  CI's own window runs replace.
- **P1**: `signoff sim benches/long.toml window_polarity --corner tt` at ea3d865 (polarity 1).
- **L2**: `signoff sim signoff/mirnull.toml logic --corner tt` at 78f279b, the logic bench around
  the ideal model (plain and chopped conversions over Cs/Cf 0.2 to 1.0 at Cp = 0 and 10 pF, both
  polarities with offsets, hold mode, both test settings, a written START_CODE, resets in the middle
  of a conversion and both ends of the DAC).
- **F4**: `signoff sim signoff/mirnull.toml flow` at 693aa47, the control through the kit's stock
  OpenROAD flow on sg13g2_stdcell at 16 MHz (1356 cells, `doc/logic_flow.rst`).
- **R1**: `make reach` at ab5e8ae, the model at the three corners with +-26 LSB of offset (3 times the
  threshold_offset row's worst sigma, 8.66 LSB at ff_cold in C3).
- **C2**: `.ci/run` on e53c03e, the last circuit without the step limit (the window at ff_cold
  stopped at 12.72 us), on a machine that ran the same decks about half as fast.

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| main_tt | 1 | 1 | | | C6, extracted |
| up_714, down_719 (latch fired, decision and sign agree) | 1 | 1, 1 | 1, 1 | 1, 1 | C6, extracted |
| window at 714 / 719, mV | | +0.272 / -0.291 | +0.348 / -0.270 | +0.228 / -0.276 | C6, extracted |
| threshold code (ideal 716.2) | | 716.41 | 716.82 | 716.26 | C6, extracted |
| X's drift against VMID_S over the window at 714 / 719, mV | | +0.79 / -0.13 | +0.68 / -0.04 | +1.17 / -0.09 | C6, extracted |
| its bias of the window at 714 / 719, LSB (estimate) | | -0.20 / +0.03 | -0.16 / +0.01 | -0.32 / +0.03 | C6, extracted |
| model_agreement: the model's windows against these | <= 0.5 LSB | 0.12 | 0.37 | 0.09 | C6, model and extracted |
| the model's window at 714 / 719, mV | | +0.259 / -0.288 | +0.303 / -0.286 | +0.219 / -0.271 | C6, model |
| the model's drift of X against VMID_S at 714 / 719, mV | | +0.62 / -0.24 | +0.72 / -0.25 | +0.84 / -0.21 | C6, model |
| test_up_609, test_down_620 | 1 | 1, 1 | 1, 1 | 1, 1 | L1, extracted |
| testmode window at 609 / 620, mV | | +0.662 / -0.592 | +0.799 / -0.568 | +0.570 / -0.562 | L1, extracted |
| testmode threshold code (ideal 614.4) | | 614.81 | 615.43 | 614.54 | L1, extracted |
| test_low_up_203, test_low_down_207 (the project's rows) | 1 | 1, 1 | 1, 1 | 1, 1 | L1, extracted |
| low setting window at 203 / 207, mV | | +0.244 / -0.244 | +0.318 / -0.217 | +0.200 / -0.233 | L1, extracted |
| low setting threshold code (ideal 204.8) | | 205.00 | 205.38 | 204.85 | L1, extracted |
| rejection_2m6 | >= 26 dB | 29.33 | 29.32 | 29.39 | L1, extracted |
| no_clip in the whole circuit | <= 0.6 V | 0.092 | 0.098 | 0.123 | L1, extracted |
| convert frame from 492: first decision, next code | 1, 556 | 1, 556 | 1, 556 | 1, 556 | L1, extracted |
| up_715, down_717 (stretch) | 1 | 1, 1 | | | L1, extracted |
| stretch window at 715 / 717, mV, threshold | | +0.157 / -0.065, 716.41 | | | L1, extracted |
| rejection_4m (stretch) | >= 40 dB | 58.1 | | | L1, extracted |
| no_clip on the drawn path alone (path_tone) | <= 0.6 V | 0.093 | 0.093 | 0.095 | C3, extracted |
| pm_path_cm, drawn common-mode loop | >= 45 deg | 88.9 | 89.1 | 89.0 | C3, extracted |
| DRC errors / LVS | 0 / match | 0 / match | | | C3 |
| window pair at polarity 1, 714 / 719, mV, threshold | | -0.296 / +0.291, 716.52 (up, down) | | | P1, extracted |
| inl, worst of 30 samples, chopped and trimmed | <= 1.5 LSB | 0.85 | 0.96 | 0.82 | C6 and M3, model |
| inl_nominal (the project's row, the nominal run) | <= 1.5 LSB | 0.53 | 0.56 | 0.52 | C7 and M3, model |
| the same without chopping (at Cp = 0) | | 11.3 | 11.0 | 11.9 | M3, model |
| the same without chopping at Cp = 10 pF alone | | 1.06 | 0.98 | 0.88 | M3, model |
| code_noise, larger of plain and chopped (estimate from .noise and kT/C) | <= 0.5 LSB | 0.32 | 0.35 | 0.31 | C6 and M3, model |
| code noise of chopped conversions | | 0.24 | 0.24 | 0.24 | M3, model |
| noise per window: paths kT/C, OTA, share, preamp, latch | | 0.46, 0.11, 0.32, 0.13, 0.14 | 0.48, 0.12, 0.33, 0.15, 0.22 | 0.47, 0.11, 0.33, 0.13, 0.10 | M3, model |
| the same, total per window | | 0.61 | 0.65 | 0.60 | M3, model |
| leak: bias of a window after a 64-code jump into it | | 0.83 LSB | 0.83 | 0.80 | M3, model |
| threshold_offset, sigma over 30 seeds | <= 16 LSB | 8.01 | 7.89 | 8.66 | C6, extracted |
| one LSB at the preamplifier's input, mean of the 30 offset samples, uV | | 111.6 | 120.9 | 102.1 | C3, extracted |
| the same from the two windows' slope, uV per code | | 112.6 | 123.5 | 100.5 | C3, extracted |
| supply_current at 3.3 V, 27 C | <= 5.5 mA | 3.17 | 2.81 | 3.62 | C6 |
| pm_txbuf, 0.5 pF / 4.2 pF | >= 60 deg | 105.2 / 74.2 | 103.2 / 74.1 | 105.2 / 72.3 | C6 |
| pm_dacbuf, code 100 / 900 (the DAC's 2 um units raised it) | >= 60 deg | 88.5 / 87.5 | 90.1 / 89.2 | 85.2 / 84.0 | C6 |
| pm_ota | >= 60 deg | 91.6 | 91.3 | 91.2 | C6 |
| pm_ota_cm | >= 45 deg | 96.4 | 96.3 | 96.9 | C6 |
| bias_startup | <= 20 us | 5.40 | 6.21 | 5.37 | C6 |
| logic_reset (the control's bench and the bench around the model) | 0 | 0 | | | C6 and L2 |
| logic_bench, failed checks of the bench around the model | 0 | 0 (94 jobs) | | | C6 and L2 |
| setup_slack / hold_slack, worst of slow and fast with 5% derate | >= 0 ns | 39.807 / 0.215 | | | C6 and F4, routed |
| route_clean | 0 | 0 | | | C6 and F4, routed |

The whole-circuit decks use trapezoidal integration, reltol 1e-3, chgtol 1e-15, rshunt 1e12, KLU and a
1 ns step limit. With the limit every whole-circuit run of C3, W7, W8 and L1 reached its end, and no
log of them says 'Transient op started' or 'timestep too small'. X's drift is measured against VMID_S,
which the paths sample X against, from the averages over P1 and P16; the bias row takes it as a linear
ramp over the window, so it is an estimate. The drift is what is left of the first frame's start from
the operating point, and it is largest in the first window (design notes, "X followed VMID_R"). The
offset bench now measures each sample's path and share gains, and the LSB it refers through agrees
with the slope of the two windows within 3% at every corner. Every block bench met its rows at the
six crossings of `doc/crossings.rst`, and the drive and offset benches were run there again on the
circuit of C3.

CPU in C10 (and C8 for comparison) on 8 cores, one thread a run, in CPU-minutes. The figures come
from polling each ngspice process's own CPU time, every second in C10 and every 5 s in C8, so each
run reads up to that interval low. The same sources cost more in C10 than in C8 in every bench but
the DAC fault, from 14% (path_tone) to 84% (offset at ff_cold, whose 30 short runs C8's coarser
polls read the most low), and the whole run took 176.6 CPU-minutes against 136.3 by `time`, which
the polls do not touch. Nothing else of ours ran beside C10. The machine is a virtual one whose host
load cannot be seen from inside, and the cause was not traced. The other benches took under 0.2.

| bench | C10 tt | ss_hot | ff_cold | C8 tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| window (two windows, with the post's block runs) | 26.8 | 25.6 | 27.5 | 21.1 | 19.4 | 21.9 |
| model (31 runs) | 15.7 | 15.1 | 16.4 | 10.1 | 9.8 | 10.5 |
| the DAC fault (inl_nominal, 1 run) | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 | 0.4 |
| offset (30 samples) | 8.2 | 7.9 | 8.3 | 5.1 | 4.4 | 4.5 |
| supply | 2.3 | 2.2 | 2.4 | 1.7 | 1.7 | 1.9 |
| path_tone | 0.8 | 0.8 | 0.8 | 0.7 | 0.7 | 0.7 |

The flow took 4.1 CPU-minutes in C10 (its own count; 3.8 in C8) and the logic bench about half a
minute (L2). Of C10's 176.6 CPU-minutes, ngspice took 163.0 by these polls (C8: 115.9 of 136.3).

M3 took 42.4 CPU-minutes for the model bench's 93 runs at the three corners (from `time` over the
run, 7 runs side by side), 27 s a run, of which the block runs take about 24 s (three extracted
paths over 1.1 us take 15 s of it) and Verilator's conversions under 2 s. That is 0.45 CPU-minutes
a run against the 0.4 planned.

The whole of C3 used 88.0 CPU-minutes with the builds, the tests, DRC, LVS and the extraction, where
C2 used 155.5 on a machine about half as fast. L1 took 22 CPU-minutes a corner for testmode and
for testmode_low (from `time` over each bench's three corners), 40 to 43 for each interferer run,
22 for the stretch windows, 11 for the convert frame, and 42 for interferer_4m, 14 runs side by side
on 8 cores. On the machine of C2 a two-window run costs 38 to 42 CPU-minutes, so testmode in both
settings, the interferer, the stretch windows and the convert frame run through `make long` and their
rows stay on the open list.

The walk's reach under +-3 sigma of offset, as the worst error over Cs/Cf 0.2 to 1.0 at Cp = 10 pF
against the balance (chopped) or the balance moved by the offset (plain), in LSB (R1, model). From 492
one walk runs out of reach at one end of the range, and chopping halves the error but cannot mend it.
A START_CODE moved by the offset leaves only the loop's limit cycle.

| start, offset | plain tt / ss_hot / ff_cold | chopped tt / ss_hot / ff_cold |
|---|---|---|
| 492, +26 LSB | 10.1 / 10.1 / 10.1 | 5.2 / 5.2 / 5.2 |
| 492, -26 LSB | 8.4 / 8.2 / 8.5 | 4.7 / 4.2 / 4.7 |
| 518, +26 LSB | 1.15 / 1.29 / 1.21 | 0.48 / 0.72 / 0.44 |
| 466, -26 LSB | 0.81 / 0.81 / 0.92 | 0.48 / 0.72 / 0.44 |

The model's inl misses at first: with the DAC's 1 um units and a start at 492, two of 90 samples (M1:
2.06 and 2.29 LSB, both at Cs/Cf = 1.0); with the tester's recentred start, one (M2: 1.55 LSB at
ss_hot, near code 512); with 2 um units, none (M3). The polarity run P1 shows that the decisions keep
their sense at polarity 1, with the threshold 0.1 LSB from C3's at polarity 0 (different runs, so the
part of the error that chopping removes is not measured by them). The L1 runs predate the 2 um DAC
units and their wire estimates, which moved the DAC's code lines by up to 8 fF.

Every row above that CI does not run stands in `signoff/pending` with its reason. The datasheet
(`doc/datasheet.rst`) gives the IP's use, its tables and its main curves, which `make datasheet`
makes from one run's `spec/values.csv` and the model.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Icarus Verilog 13, Verilator 5 (for the model
bench's conversions; `make model`), Python 3 with pytest,
KLayout (with the kit's PCells), Magic and Netgen, OpenROAD-flow-scripts under `$FLOW_HOME` with
Yosys, OpenROAD and OpenSTA, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the project's
sign-off command. gdstk 1.0.2 comes from PyPI into a virtual environment
under `build/layout/`, which `make layout` and `.ci/run` create. Only a `signoff run`
whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failure is on the list
of open items in `signoff/pending`.

Run one whole-circuit window bench at typical (codes 714 and 719), which prints both decisions, the
window outputs, X's drift against VMID_S with its estimated bias in LSB, and the interpolated
threshold:

    make window

Run the tests, the whole sign-off and the list of open items, as CI does:

    make check

`make datasheet VALUES=... PARAMETERS=... RUN=...` writes the datasheet's tables and plots under
`doc/datasheet/` from a run's `values.csv` and the model's parameters at each corner; matplotlib
comes from PyPI into a virtual environment under `build/datasheet/`. `make flow` runs the control
through OpenROAD (`flow/flow.py`).

`make layout` draws the path into `build/layout/path.gds` and `doc/path_layout.png`, and
`make extract` writes the netlist that every bench simulates (Magic's extraction with each
transistor's fingers joined, `build/layout/path_extracted.spice`). `make check` runs both first.

`make long` runs the whole-circuit benches that CI has no CPU time for (testmode in both settings,
the stretch windows, the window pair at polarity 1, both interferer benches and the convert-mode frame), at typical unless `CORNER` names others.
`make crossings` runs each block's short bench at the crossings of the corner ranges, which
`doc/crossings.rst` tables. `make reach` runs the model's reach run with +-3 sigma of offset.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one subcircuit per block, hand-written SPICE; `frontend.sp` is the analog top |
| `rtl/` | `control.sv`, the conversion control and switch-line decoder |
| `flow/` | the control's run through the kit's stock OpenROAD flow: script, configuration, constraints and corner timing |
| `model/` | the real-number model and its testbench, the block runs that give its parameters, and the model bench |
| `layout/` | the drawn path (`path.py`, gdstk), its PCells (`devices.py`), the snapshot and the finger joining of its extraction, and the front end's floorplan with its wire estimates (`floorplan.py`) |
| `benches/` | ngspice decks, the whole-circuit harness, the d_cosim wrapper and `figures.py` |
| `signoff/` | the sign-off configurations (whole circuit, drawn path), the locked limits and the open items |
| `tests/` | the control's testbench and the logic bench around the model, tests of every measurement script, planted faults and test inputs |
| `doc/` | datasheet (its generated tables and plots under `datasheet/`), design review, design notes, the floorplan, the logic flow, the crossings table and the layout snapshot |
