Design notes
============

Failures met while building the first cut, each with its cause and the fix that went in.

Switch decoding in analog gates was too slow to simulate
--------------------------------------------------------
The first phases block decoded the slot lines into the per-path switch drives with HV NAND, NOR and
delay gates, about 500 transistors. A bench of that block alone took 4.5 CPU-minutes per simulated
microsecond, because every slot edge rippled through dozens of slow stages and the solver followed each
one. The decoding moved into ``control.sv``, where every switch line is its own register, and phases
now only delays and complements the level-shifted lines.

A frontend port and an inner net shared a name
----------------------------------------------
SPICE names ignore case, so the frontend input ``PH1`` (a VDDD line from the logic) and the phases
output ``ph1`` (a 3.3 V switch drive) were one node. The operating point failed in every configuration
that had a path in it. The inner nets are now ``cm1``, ``cm1b``, ``cm2`` and ``cm2b``.

The integrators had no DC output common mode at the operating point
-------------------------------------------------------------------
EMPTY first shorted OUTP to OUTN. At DC the CMFB capacitors are open, so the output common mode rested
on a balance of currents and the solver failed. EMPTY now returns both outputs to VOCM. The OTAs then
pulled the 250 kOhm VOCM divider down by 1 V at the operating point, so VOCM got its own 10 kOhm rppd
divider (125 uA from the reference); the operating point now holds it within 70 mV, and the CMFB
removes the rest during P0.

The co-simulated logic reads 0 at the operating point
-----------------------------------------------------
d_cosim reports its outputs only from the first time step on, so at the operating point every line
from the logic is low, whatever the RTL's reset value. Lines that are high in reset (bottom and top
plate resets, the first CMFB phase, EMPTY) therefore leave the logic active-low, and the phases block
inverts them. The code and the mid tap are ORed in the harness with a preset that holds their value
until 0.5 ns, so the operating point is taken at the first code as the benches require.

Icarus hangs on ports wider than 32 bits
----------------------------------------
With one output vector of 47 bits the co-simulation hung at the first time step. The wrapper has two
output ports of at most 32 bits, listed one after the other in the deck's single output list (a third
list would be read as inouts).

The level shifters fall later than they rise
--------------------------------------------
lsup's output rises 0.2 to 0.4 ns after its input but falls 1.1 to 2.7 ns after it, since the weak
cross-coupled PMOS must pull its inner node up. A sample line that rises with the normal delay would
close while the top-plate reset, falling late, is still on. The sample lines pass two delay cells
(the sample also opens 2 to 5 ns after its bottom plate), and the transmitter taps pass a lag cell, a
delay cell and a late-make cell, so they move 3.2 to 7 ns after the samples open and never select
two taps at once.

Transmitter buffer too slow at ss_hot
-------------------------------------
The first txbuf gave 41 to 46 MHz and 42 dB at a 0.5 V input, with the output NMOS near triode. A wider
input pair (24 um), wider NMOS loads and output device, and a larger zero resistor (1.9 kOhm) give 60 MHz
and 81 deg at 3 pF at ss_hot.

A shared VMID tap fed the X bias current back into TX1
------------------------------------------------------
With the VMID taps hung off L2 through 100 kOhm, the current through X's 1 MOhm bias resistor came back
onto L2 as a slow tail, 0.029% of a step at 45 ns. Each VMID tap now has its own rhigh divider.

Bias start-up never switched off
--------------------------------
The weak pull-down of the start-up sense node carried 10 uA at full supply and kept the start-up
device injecting, so the bias current grew with the resistor to 45 to 113 uA. The pull-down is now an
enable NMOS in series with a 1.9 MOhm rhigh.

DAC INL of 0.67 LSB at ss_hot
-----------------------------
Switch resistance rose from 160 to 270 Ohm against 155 Ohm of compensation in 50 kOhm legs. Doubled
switches and a 40 kOhm unit bring it to 0.21 LSB (0.45 LSB through the buffer).

One preamplifier stage was not enough
-------------------------------------
HV devices near W/L = 80 stay in strong inversion (gm/Id about 7 per volt), so one stage gave a gain of
6 to 9.5. The preamplifier has two stages; the second has a high overdrive and 50 kOhm loads, so that a
stored offset does not clip it.

Latch output load changed with the stored bit
---------------------------------------------
NAND inputs straight on the StrongARM outputs gave about 2 mV of offset, and decisions at +-2 mV came out
inverted at tt. Inverters now buffer the StrongARM outputs.

A whole-circuit window cost hours of CPU
----------------------------------------
The first whole-circuit run advanced about 40 ns per CPU-minute. ngspice cuts the truncation tolerance
to 1 as soon as an XSPICE device is in the circuit (here the d_cosim logic and its bridges), and with
reltol = 1e-4 every slot edge took a few hundred time points, each iteration evaluating some 1,100 PSP
devices. The configuration now sets ``xtrtol=7`` and ``reltol=1e-3`` (gear), which brought a 200 ns scratch run of
the window harness at tt from 88 to 40 CPU-seconds after the operating point; KLU made little difference, since the device
models dominate. A window still costs about 40 to 45 CPU-minutes (verification run V in the README), four to five
times the plan, so the stretch, interferer and convert benches run outside CI (``make long``). The offset bench keeps ``reltol=1e-4`` in its own
deck, because it resolves microvolts.

A measure on v(a,b) voided the window runs
------------------------------------------
``meas tran ... find v(xfe.shp,xfe.shn)`` is not a vector in ngspice's measure, so the window outputs
were never measured, and an ngspice error voids the whole run. The decks now form
``window_out = v(xfe.shp) - v(xfe.shn)`` with ``let`` and measure that. The decisions of the same runs
were read from DEC_OUT and stand.

Every window decides down (open)
--------------------------------
In the verification run the window at code 714 decided down at tt and at ss_hot, as did the test-mode
window at 609 at ss_hot; the windows at 719 and 620 decided down as they should. So the chain leans
down by more than 2.2 LSB, or the decision is stuck low. The window outputs of those runs were lost
to the measure above, so the cause is not found yet. The next runs print them (window_714_mv and
window_719_mv), which tells an offset from a stuck decision. A reading of the wiring (tap order of both
transmitters, path crossing, integrator, share, preamplifier and latch polarities, DEC into the logic)
found nothing wrong, and the convert-mode frame from 492 decided up and stepped to 556, so the sign is
right and the decision is not stuck. Two candidates are left to test: the looser reltol of 1e-3, which allows charge
errors near the 180 uV that 2.2 LSB make at X, and a systematic offset of the chain that the
single-path offset bench does not show.

Two-window benches at their time limit
--------------------------------------
With 6 whole-circuit runs and 2 offset samples on 8 cores, the two-window benches took 80 to 90
CPU-minutes, and the ff_cold window run and two test-mode runs stopped at their 90-minute limit. The
limit stays, so that CI ends within its time; the rows they measure are on the pending list.
