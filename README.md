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
latch. DEC = 1 means the code is below the balance, and the walk steps up.

## Results

Every figure below is from the schematic (no block is drawn yet), simulated in ngspice 45 with the
kit's models through `signoff sim`. Corners: tt (3.3 V, 27 C), ss_hot (ss, 3.0 V, 125 C, wcs R and C),
ff_cold (ff, 3.6 V, -40 C, bcs R and C).

RESULTS_TABLE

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
