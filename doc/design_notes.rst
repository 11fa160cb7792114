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

Whole-circuit runs are still too slow for CI (open)
---------------------------------------------------
A two-window run of the first cut cost 35 CPU-minutes at tt with KLU and trapezoidal integration, as
measured in the review of the first cut, and 600 CPU-minutes for the whole CI. Three attempts were
made and recorded, each on probes of 1.1 to 1.5 us from the operating point at tt:

1. Switch drive. With ideal level shifters the transient took 20% less, and with an ideal phases
   block as well 66% less, with a third fewer Newton iterations, so the drive is where the cost is.
   The chains of long-channel delay gates (four stages before each sample line, eight before each
   tap) were replaced by one RC delay (rppd and cap_cmim) and two inverters per sample line and two RC
   delays and a NOR per tap, and SHARE and AZ share one drive. With gear and reltol 1e-3 this did not
   reduce the Newton iterations (19,900 for 1.5 us with KLU and rshunt, against 17,000 for the old
   drive with the sparse solver); the CPU fell with KLU, not with the drive.
2. Solver tolerances. abstol 1e-10, vntol 1e-5 and chgtol 1e-13 halved the iterations, but the runs
   then stopped with 'timestep too small' (below); abstol or vntol alone saved nothing.
3. Time step and edges. A 20 ns maximum step, 2 ns clock edges, a smooth clock with a pad
   capacitance and a skewed level-shifter output changed the iterations by -2% to +29%.

With the settings that finish (trapezoidal, reltol 1e-3, rshunt 1e12), the two windows cost 34
CPU-minutes at tt and 32 at ss_hot in CI (run C in the README), against 8 planned. The
level shifters (44 of 8 devices) and the phases block hold half of the 1,100 PSP devices, and each
Newton iteration costs about 15 ms. The next step is fewer and faster level shifters (both polarities
from the logic, so the input inverters go), NMOS-only switches where a node sits near 1 V, and
fewer CMFB switches. Until then the window bench is the only two-window bench in CI.

The operating point failed with KLU once the presets were right
---------------------------------------------------------------
With the code and mid-tap presets wired the right way round, gmin and source stepping failed and the
run fell back to a transient operating point (75 CPU-seconds, and no true DC start). Ideal level
shifters or short-channel delay gates made it converge, so the long-channel lag cells were the
cause. With the RC delays gmin stepping converges again.

A tap cell came out inverted
----------------------------
The first RC tap cell took its active-high output from the inverter after the NOR, so four taps were
on at once. The drive bench (``benches/drive.sp``) found it: its tap edges never came. The NOR now
drives S. The same bench showed that with bcs passives the make followed the break by only 0.91 ns
at ff, -40 C, 3.0 V, so the break resistor went from 50 to 40 kOhm.

Runs stopped with 'timestep too small'
--------------------------------------
With the new switch drive, trapezoidal integration stopped within the first 1.5 us, and gear stopped
at a different place for each tolerance setting (0.35 to 3.7 us, mostly 7 to 15 ns after a clock
edge, while the taps change), with 'cause unrecorded' or 'trouble with node vdda'. The sparse solver
stopped at the same time as KLU, so the solver was not the cause, and neither was the new DAC buffer
(the old one stopped too). ``rshunt=1e12`` (1 pA per volt on every node) let the same runs through
at tt, but only with the default chgtol, so the looser tolerances were dropped. Gear then cost 70
CPU-minutes for the two windows at tt, so the harness uses trapezoidal integration with reltol 1e-3,
rshunt 1e12 and KLU. At ff_cold both methods still stopped in some runs (gear at 2.8 us, trapezoidal
at 9.3 us); the README says which CI runs finished.

The long benches stopped at the same instant (open)
--------------------------------------------------
At tt the interferer, interferer_4m and convert benches all stopped with 'timestep too small' at
3.22125 us (``make long`` after run C), although they run different codes, modes and line sources. That
instant is 2.5 ns after a clock edge, where the ramps of the d_cosim output bridges end, and the
window deck before the tap fix stopped at such an instant too (1.97125 us, with three different
tolerance settings). The stop follows the digital schedule rather than the analog state, so an
XSPICE bridge breakpoint that the analog step lands just short of is the suspect. Other stops, such
as the one at ff_cold in run C (9.28471 us, 3.5 ns after an edge), came later in the edge. Neither is
mended yet. One clue for the next attempt: the same decks with ``save all`` in place of the benches'
short save lists ran past the instants where they had stopped at tt (1.97 and 1.23 us), which points
at the event-driven side rather than at the circuit; at ff_cold the run with ``save all`` stopped at the
same 9.28471 us, so that stop has another cause.

A measure on v(a,b) voided the window runs
------------------------------------------
``meas tran ... find v(xfe.shp,xfe.shn)`` is not a vector in ngspice's measure, so the window outputs
were never measured, and an ngspice error voids the whole run. The decks now form
``window_out = v(xfe.shp) - v(xfe.shn)`` with ``let`` and measure that.

Every window decided down
-------------------------
In the first verification run the window at code 714 decided down at tt and at ss_hot. The cause was
the harness: its code and mid-tap presets had their nodes reversed, so the operating point was taken
at code 0 with no tap selected and X started 133 mV below its DC. With the presets in the right order
the window at tt decides up at 714 and down at 719.

X drifted with the frame phase
------------------------------
X's DC followed whether the paths were sampling (P1 to P16) or not (P0 and P17), and Ctest's TX1 plate,
held at VMID_X in normal mode, pumped that tap. Every path now samples in every period and only the
window's samples are transferred, and CT is tied to TX1 in normal mode. X still moves by about 3 mV
over each window (+3.3 mV over the first window at tt and -3.4 mV over the second, where the code has
stepped from 714 to 719; the window bench prints ``x_drift_<code>_mv``), so part of the drift has another
cause that is not found yet. The threshold still comes out within 0.2 LSB of 716.2 at tt and ss_hot.

The offset came from the OTA, not from switch injection
-------------------------------------------------------
With only the switches and capacitors mismatched the path gave about 0.2 mV, and with only the OTA
mismatched about 1.5 mV. The OTA's offset current also flowed through the output switches while EMPTY
held the outputs, and the integrator kept 0.84 of its offset when EMPTY opened. A wide gate across the
outputs brings that to 0.07, and a larger input pair (192 um by 2 um), longer folding sinks and top
sources bring the OTA to about 0.59 mV sigma. The kit adds 3 nm of absolute W and L mismatch to every
device, which on a 1 um long pair matched its threshold term, so the pair went to L = 2 um. Sinks split
into a fixed part and a CMFB part matched no better and drifted over the first periods, so they were
reverted.

The offset bench needed reltol 1e-4
-----------------------------------
At reltol 1e-3 the step a period adds to the path output was 2 to 8% off, and the bench multiplies it
by 15 to stand for a window. reltol 1e-4 agrees with 1e-5 within 0.2%.

The DAC buffer lost margin with a long mirror
---------------------------------------------
The first cut of the new DAC buffer had 62 to 64 deg, because the 6 um long mirror leaves a low pole.
A zero resistor of 5.2 kOhm puts the zero near the crossover (79 to 87 deg). In its loop bench the open
loops had shared REFN, so the ladders of one case moved another's; each case now has its own
references.

The OTA loop bench had no operating point at ss, -40 C, 3.0 V
-------------------------------------------------------------
With the sparse solver gmin and source stepping failed at that crossing and the transient fallback
stopped. The deck now uses KLU, which converges at every corner and crossing.

The two CMFB phases overlapped
------------------------------
PH1N and PH2 change on the same clock edge, and each went through its own level shifter and driver,
so for 0.02 to 0.08 ns both refresh phases were on and the refresh capacitors joined VOCM to the
outputs (the drive bench's ``cm1_make_*`` and ``cm2_make_*`` came out -0.04 to -0.08 ns at the three
corners). The phases block now makes each phase behind a NOR that waits for the other phase's drive to
fall (``phases_cmfb``), which gives 0.21 to 0.41 ns at the three corners and 0.24 to 0.36 ns at the six
crossings. The sparse solver then lost the operating point of the offset bench's path, so that bench
uses KLU like the whole-circuit decks (with the old drive, KLU gave the same 8.37 LSB as the sparse
solver at tt). threshold_offset rose from 8.37, 8.04 and 9.16 LSB sigma to 10.38, 10.01 and 11.17 LSB
at tt, ss_hot and ff_cold, all from the path's term, in 30-sample runs of the offset bench outside
CI. We think the overlap joined each output to VOCM for a moment in every period, so the integrator
leaked some of its offset away, but that was not measured.
