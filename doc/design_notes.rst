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
divider (125 uA from the reference); the operating point now holds it within about 0.1 V. VOCM stays
low through P0 and recovers only when EMPTY opens, which the section on X following VMID_R below
traces to the first window.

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
CPU-minutes at tt and 32 at ss_hot in CI (run C in the README), against 8 planned. Most of an
iteration goes into loading the devices (85% of the transient time in a probe), so a fourth attempt
took transistors out of the switch drive and kept its timing:

4. Fewer devices. ``control.sv`` now has a complement output for every line that crosses into the
   analog supply, so the 45 LV input inverters of the level shifters are gone. The DAC code lines,
   which change only between windows, take both polarities straight from the cross-coupled pair
   (``lsup_bare``), which removes their output inverters and the ten code inverters in ``phases``.
   The TOP, BOT and XFER lines take the pair's fast-falling node, so a reset still opens at once.
   XFER is NMOS only, because both of its ends sit near 1.0 V. TOP and BOT as NMOS only moved X by 5 mV
   more over 1.5 us, so they keep their PMOS halves. The circuit went from 1,099 to 885 PSP devices,
   and a 1.5 us probe from 12,128 to 11,600 iterations. Run side by side at tt, the two-window bench
   took 29.8 CPU-minutes against 36.7 for the same harness on the old drive, and still decided up at 714
   and down at 719 (threshold 716.06 against 716.12). The break-before-make margins did not shrink.

A window still costs about 15 CPU-minutes at tt. Two measurements with parts that are not allowed in
the product show where the rest goes: with the tap delays taken out (two taps overlap) the iterations
fell by a third, and with the sample delays taken out the run stopped. The taps must break at least
3 ns after the last sample opens, and X needs the rest of the slot to settle (20 ns after the make it
is still up to 0.4 LSB off), so the tap events can't join the edge's first cluster. Three more tries
on the same probe were not kept: a clock made in the event-driven domain (-2% CPU), tap delays that
time one edge each (-5% iterations, but the operating point failed) and Schmitt triggers behind the
tap delays (+8% iterations). The window bench stays the only two-window bench in CI.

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
edge). ``rshunt=1e12`` let the same runs through at tt, but only with the default chgtol, so the
looser tolerances were dropped. Gear then cost 70 CPU-minutes for the two windows at tt, so the
harness uses trapezoidal integration with reltol 1e-3, rshunt 1e12 and KLU.

Every stop we traced ends the same way. A time step is too long for a gate chain that switches
inside it, Newton does not converge within the 100 iterations that ngspice allows at least, and in
some of these failures the iterate runs away until a model returns NaN. ngspice starts each retry
of the step from the failed iterate, so every retry fails as well, the step is divided by 8 down to
delmin, and the run stops at 6.25e-21 s with 1212 or 1313 iterations 'for the last time point'.
'trouble with node vdda' only names the first node that reads NaN, and the save list plays no part.

The interferer, interferer_4m and convert benches all stopped at 3.22125 us at tt, because they share
the logic's timing up to that edge. The clock's crossing reached the logic 1 ns after the accepted
point that saw it, and the analog step that held it ended more than d_cosim's 1 ns output delay
later, so d_cosim found its outputs already due and cut the step back. The next step landed one
rounding error past the bridges' breakpoint, ngspice dropped the breakpoint, and a 1.33 ns step
crossed the 0.2 ns edges of eleven lines at once. d_cosim's delay is now 5 ns, the longest step of
the benches, so it never holds an output that is already due. The presets now end at 4.5 ns, just
before the logic's first report, and every switch line moves 4 ns later after each clock edge, with
the same order and spacing.

To find the model, PSP103 and r3_cmc were loaded through a thin OSDI wrapper (a test tool kept out
of the project) that checks the inputs and outputs of every evaluation and keeps the Newton iterates
of each step. In the window at tt on the schematic path the last accepted point (413.60 ns) is
normal. The next step is 0.43 ns long and falls where both CMFB level shifters fall. For 60
iterations it swings CM1, CM1B and the NOR gates of the CMFB pair between -27 and +8 V, then it puts
CM1B at 205 V, and 13 iterations later the largest node voltage is 1e10 V. The first NaN comes from
PSP103 in that iteration, from the source junction of ``xshare.xt7pn``, which the iterate biases
forward by 7.1 MV. The ff_cold stop on the drawn path (0.85 us) takes the same course in the first
step after the logic events at 849.89 ns, which crosses the whole 0.2 ns edges of PH1N, PH2, TOPN3 and
TS2. No r3_cmc instance returned NaN. Neither OSDI model limits its voltages between iterations.

Most failed steps do no harm. With the wrapper restarting a step from the last accepted point
whenever its failed iterate was not finite (a test only), the tt window on the schematic path ran to
its decision, so settings were judged by counting failed steps over a first window rather than by
whether one stop was passed. The runaways began 0.8 to 2.2 ns after a logic event while the level
shifters fall, or in the first step after a logic event, which ngspice sizes before a bridge posts
the end of its edge, so the step crosses whole edges of several lines at once. ngspice judges the
truncation error of every charge against at least chgtol, and the default of 1e-14 C lies above the
few femtocoulombs on these gates, so the step control missed the start of their edges.

The harness therefore sets chgtol to 1e-15. Over a first window with the test restart, the failed
steps, those that ran to NaN and those over 20 iterations went from 92, 10 and 216 to 18, 0 and 109
at tt on the schematic path, and from 28, 7 and 109 to 24, 0 and 104 at ff_cold on the drawn path. A
further limit of the step to 1 ns brought them to 8, 0 and 49 at tt and 21, 0 and 33 at ff_cold.
With both settings the first window at tt on the drawn path (46bf462, before the outputs were
crossed) moved by 16 uV and cost 41% more CPU, and testmode's first window cost 17% more. The step
limit has not been run through signoff, so it is not in the benches. xtrtol 1 left no failures
but cost 74% more CPU on a 1.2 us probe, and xtrtol 2 or 3, xmu 0.45, gear, a 1 ns step alone and a 10 fF MIM on the NORs' inner nodes
each left one to fourteen failures, some of which ran to NaN.

On the drawn path with the outputs crossed, the testmode run at tt went through with chgtol 1e-15
(threshold 614.65), where it had stopped at 5.475 us, and the window at ff_cold got to 12.72 us
instead of 0.85 us, with its first window deciding up (+0.236 mV). It still stops there, because a
runaway can still end a run while ngspice restarts from the failed iterate. The window at tt moved
by 0.0013 and 0.0003 mV at 714 and 719 (about 0.01 LSB) and took 41.2 against 36.9 CPU-minutes, on a
machine that carried seven runs against five. Which whole-circuit runs finish is in the README.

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
stepped from 714 to 719; the window bench prints ``x_drift_<code>_mv``), so part of the drift had another
cause, which the next section traces. The threshold still came out within 0.2 LSB of 716.2 at tt and
ss_hot.

X followed VMID_R, which the virtual grounds pumped
--------------------------------------------------
With the drawn path, X rose by about 4 mV over the first window and fell by as much over the second,
which looked as if it followed the sign of the imbalance. It does not. We cut the generated window
deck at tt to 4.53 us, saved the taps, the virtual grounds and the outputs, and held the code at 714
in one run (D1) and at 719 in another (D2). X rose alike in both, within 0.07 mV in every period, so
the drift belongs to the first frame after the operating point and not to the code or the imbalance.
The same deck over both windows (D3, codes 714 and 719) gave the outputs and drifts of C2 again
(+0.245 and -0.267 mV, +4.06 and -4.23 mV).

The chain in D3 runs as follows:

1. At the operating point the CMFB capacitors are open, so each OTA's output common mode rests on
   its current balance, and EMPTY holds both outputs on VOCM. The six OTAs pull VOCM to 1.405 V, and
   it stays there through P0, because the CMFB cannot move outputs that EMPTY holds.
2. When EMPTY opens, VOCM returns to 1.498 V within a period, and the CMFB lifts the outputs with it.
   The virtual grounds have no common-mode control of their own, so the integrating capacitors lift
   them too, to about 60 mV above VMID_R. The transfers then bring them back slowly (about 7 us).
3. Every transfer leaves a bottom plate at the virtual ground, and the plate reset returns that
   charge to VMID_R. Twelve plates a period make a switched-capacitor conductance of 4.8 uS, and
   VMID_R, a 60 kOhm tap, rose from 1.001 to 1.014 V in the first window.
4. The samplers' top plates are reset to VMID_R, so they hold X at VMID_R through about 420 kOhm
   against the 1 MOhm (1.19 MOhm in the kit) to VMID_X. X followed VMID_R with a weight of about 0.7
   and a time constant of about 4 us.

In the second frame VOCM sagged only 7 mV in P0, so the virtual grounds started only about 11 mV high,
VMID_R relaxed from its first-window peak, and X fell behind it. The paths see X - VMID_S, and VMID_S
followed VMID_R through the reference-side samplers, so the differential drift in D3 was +1.69 and -1.42
mV.

A 5 kOhm unit in VMID_R's divider alone (D4) held VMID_R's period averages within 2.2 mV of its start
over the first window, and X's drift became -2.14 and -0.91 mV. What was left is X settling from the
operating point, where it sits on VMID_X, to its clocked level, where the 1 MOhm carries the samplers'
net switch charge (about -1.2 fC a sample, -6 mV referred to VMID_R). That level lies 3.5 mV lower, and
with 4 us to get there the first two windows ramp. The bias resistor is now about 100 kOhm, which gives
X a time constant of about 1.2 us and leaves the samplers a weight of 0.19, and VMID_X got 22 kOhm units
so that it carries the resistor's larger share of that charge (about 0.3 mV).

Runs, all at tt on the drawn path's extraction, in the window deck generated by ``signoff sim`` and run
outside signoff with extra saves (D1 to D5), or through signoff (D6):

===  ==================================  ===============  ==============  =======
run  circuit                             X drift, mV      X - VMID_S, mV  CPU min
===  ==================================  ===============  ==============  =======
D1   c34b341, code held at 714, 4.53 us  +3.8 (P1 to P7)                  4.8
D2   c34b341, code held at 719, 4.53 us  +3.8 (P1 to P7)                  4.9
D3   c34b341, 714 then 719               +4.06 / -4.23    +1.69 / -1.42   18.3
D4   D3 with VMID_R's 5k units only      -2.14 / -0.91    -0.66 / -0.72   18.2
D5   D3 with the three changes           -0.49 / -0.33    +0.95 / -0.12   17.7
D6   ``signoff sim`` window bench        -0.49 / -0.33                    17.2
===  ==================================  ===============  ==============  =======

D6 decided up at 714 and down at 719 (+0.274 and -0.279 mV, threshold 716.48, against 716.39 in C2), and
its log has neither 'Transient op started' nor 'timestep too small'. The CPU figures come from a machine
that runs the two windows in about 18 minutes. The first-window step of VOCM is still there (D5 shows
the virtual grounds 64 to 67 mV high again), but with VMID_R at 6 kOhm it moves that tap by only 0.039
times the virtual grounds' offset, against 0.22 before.

What is left is a start from the operating point rather than a drift of the clocked circuit. A model
can carry it with three first-order terms, each with parameters that block runs can supply:

- X settles from VMID_X towards ``VMID_X + w (VMID_R + V_inj - VMID_X)`` with the time constant
  ``C_X / (G_s + 1/R_X)``, where ``G_s = 6 Cu f`` (2.4 uS), ``w = G_s R_X / (1 + G_s R_X)`` (0.19),
  C_X is about 14.3 pF and V_inj is the samplers' net switch charge over Cu. D4 and D5 put V_inj at
  about -6 mV at tt, and a block run of the path with X on a source can measure it at each corner.
- VMID_S settles in the same way through its own 240 kOhm and 10 pF (w = 0.37, about 1.5 us). In D5
  that is most of the +0.95 mV left in the first window's X - VMID_S.
- VMID_R moves by ``R_R 12 Cu f (V_G - VMID_R)``, with R_R = 6 kOhm and V_G the virtual grounds' common
  mode, about 60 mV high at the start of the first window and about 11 mV in the second, decaying with
  about 7 us.

A stiffer VMID_S divider would take most of the rest, but it has not been run.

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

TRACK and SHARE overlapped
--------------------------
TRACK breaks and SHARE makes on the clock edge that starts slot 5 of P17, and TRACK's level shifter
falls later than SHARE's rises, so for 0.8 to 2.2 ns at the three corners the path outputs were joined
to each other and to the preamplifier input. SHARE's drive now starts with a NAND of SHARE and TRACK's
PMOS gate (``phases_share``), so SHARE makes only once TRACK has broken, at the cost of two devices.
The drive bench's ``share_make_n_ns`` went from -1.30, -2.16 and -0.84 ns to 0.38, 0.57 and 0.28 ns at
tt, ss_hot and ff_cold (``share_make_p_ns`` within 0.03 ns of it), and both are 0.32 to 0.51 ns at the
six crossings. The preamplifier's reset shares this drive, so it now also ends 1.1 to 2.7 ns later in
the 62.5 ns sharing slot.

Two neighbouring edges were only looked at in a scratch deck with estimated gate loads, not in the
bench, and neither is mended. At the start of P1, TRACK makes 0.30 to 0.54 ns before EMPTY breaks,
while every node it joins still sits at VOCM. At the frame end, EMPTY's NMOS gate makes 0.18 to
0.38 ns after SHARE's breaks, and the share block's EMPTY switches are NMOS only.

The drawn path
--------------
``layout/path.py`` draws one path (cell ``path``, with its OTA and CMFB) in 264 um by 281 um. The
devices are the kit's KLayout PCells, drawn one at a time by ``layout/devices.py``, and gdstk places
and wires them. The transistors sit in five rows, each with a tap strip below it and a channel of
Metal3 tracks above it. Every source, drain and gate reaches its net's track on a Metal2 stub, and a
net that leaves its row runs on a Metal4 line of the spine at the left edge, where every port is
labelled. The input pair is split into four parts a side of six fingers, in the order A B B A A B B A,
and ``ota.sp`` has the same eight instances. The 22 unit capacitors sit in a 6 by 4 array inside a
ring of dummies. The P and N halves mirror each other about the middle column gap, and the dummies
are shorted onto the nearest VGP or VGN line, so LVS drops them. The schematic's 20 fF wire
estimates on VGP and VGN are gone, since the extraction now carries the wiring (2.59 pF in all).

Failures met while drawing it:

- KLayout's deck flagged 136 Via4 cuts (V4.b1), because arrays of more than three by three cuts need
  0.29 um between cuts. The line ends and capacitor stubs now use 0.29 um.
- TopMetal1 must enclose TopVia1 by 0.42 um (TV1.d). The cuts now sit 0.45 um inside the lines.
- signoff's LVS stops on ideal elements, so the schematic could not be compared while the wire
  estimates were in it.
- The first drawing passed DRC and LVS, but under the tone the outputs dipped 0.36 V below VOCM
  (0.073 V on the schematic), and the offset bench without mismatch gave a path offset of 28.8 LSB.
  PH2 and PH2B ran next to the N side's CMFB nodes (27 fF, against 3 to 7 fF on the P side), and many P
  and N nets had different neighbours. Tracks and spine lines now come in one order everywhere: the
  switch lines, a VSS shield, the quiet nets, a shield, the P nets outwards from the middle, a shield,
  the N nets mirrored, and a last shield. The two tracks of a pair start and end at the same x, and
  the nesting flips in every other row, because the N stubs ran further. The systematic path offset
  came to 0.50, 0.66 and 0.05 LSB at tt, ss_hot and ff_cold (schematic 0.005). The six paths are
  drawn alike, so these add in the share rather than average.
- With reltol 1e-4 in the tone bench, ff_cold stopped with 'timestep too small' at 312.5 ns, on a
  level shifter's input edge. It now uses the block benches' reltol of 1e-3, which moved the tt peak
  by 0.9 mV on the first drawing.
- Magic extracts every finger as its own transistor, so the path went from 58 PSP devices to 145,
  which would have added about 500 devices to the whole circuit. Rerun after the drive changes, the
  tone bench on that netlist also stopped at tt with 'timestep too small', after singular-matrix
  warnings on a finger's internal node; with the fingers joined it ran. ``layout/merge_fingers.py`` joins the
  fingers that share gate, bulk, length and both ends into one device with ng fingers, the total width
  and the summed junction areas, and copies every capacitance. Every bench, the whole-circuit ones
  too, simulates that netlist (``make extract``), and signoff's pex check holds it against Magic's.

Density and antenna rules are not run.

The drawn path's common-mode loop
---------------------------------
``ota_loop`` breaks the common-mode loop at CMN with replicas of Cc, which needs the OTA as a
schematic. The extracted path is flat, so ``benches/path_cm_loop.sp`` leaves the loop closed and
injects an AC current twice, once into both outputs and once into CMN. With vo and vc the output
common mode and CMN, T = -(vo_cmn vc_out)/(vo_out vc_cmn) is the loop gain between those two nodes,
and 1 + T is zero at the closed loop's poles. Current sources load nothing, so the path is simulated
as drawn. On ota_loop's own circuit this agrees with the replica break within 0.4 deg at tt, ss_hot
and ff_cold, and within 0.3 deg when extra capacitance on the folding nodes brings the margin down
to 53 deg.

The bench holds the path in its integrating state (TOP, XFER and TRACK on, SAMP, BOT and EMPTY off).
Every switch line comes through its level shifter and driver from a 1 kOhm source, and the share
capacitors sit behind the TRACK gates. The CMFB clocks are held in each phase in turn. In PH2 the
refresh capacitor sits beside Cc, so twice as much of the output common mode reaches CMN (0.20
against 0.10) and the crossover nearly doubles. PH2 has the lower margin at every corner, and the
row pm_path_cm, which signoff/path.toml adds to the locked rows, reads the lower of the two.

==============  ==============  ==============  ==============
path, phase     tt              ss_hot          ff_cold
==============  ==============  ==============  ==============
extracted, PH1  93.3 (3.1 MHz)  94.2 (2.6 MHz)  93.1 (3.5 MHz)
extracted, PH2  88.9 (6.1 MHz)  89.1 (4.8 MHz)  88.9 (7.1 MHz)
schematic, PH1  93.8 (3.9 MHz)  94.8 (3.1 MHz)  93.6 (4.4 MHz)
schematic, PH2  90.6 (6.7 MHz)  91.3 (5.4 MHz)  90.5 (7.8 MHz)
==============  ==============  ==============  ==============

The table gives the phase margin in degrees and the crossover in parentheses. The 140 fF from CMN
to VSS costs little, because the gates of the two folding sinks already put about 1.7 pF on CMN. It
lowers the PH1 divider by about 5%, where the earlier estimate from the capacitors alone gave 0.6 of
the schematic's. The extracted outputs carry more wiring, which lowers the crossover by 10 to 20%,
and the drawn loop's margin is 0.5 to 2.2 deg below the schematic's. No layout change was needed.
The schematic path's PH1 margin (93.8 deg at tt) is below pm_ota_cm (96.4 deg) because ota_loop
loads the OTA with the 10-unit integrator, while the drawn path has weight 1, with 7 units on the
outputs and 3 on EXT. With that load in ota_loop's deck the same method gives 94.1 deg. In a transient
check outside signoff, a 0.5 uA common-mode step went into each output of the clocked extracted path
at tt during a transfer, and the outputs moved without overshoot or ringing in every phase.

The drawn path's own offset added six times in the share
--------------------------------------------------------
With the drawn path in the whole circuit, every window decided down. At 6cf6b82 the outputs were
-0.35 and -0.47 mV at 714 and 719 at tt, and the interpolated thresholds were 698.9, 704.6 and 783.7
at tt, ss_hot and ff_cold, against 716.06 on the schematic path. Shielding X from the sampling plate
beside it (15 fF down to 2.9 fF) changed nothing (698.4 at tt, 8a902e7).

We found the cause by fitting each path's step in every period of the first window against the
sample it took of X - VMID_S, from saved waveforms of the generated window deck cut to 9.05 us (tt,
run outside signoff, 46bf462). The six extracted paths kept their gain, but each added a constant
step of its own, and the fit split it into a term with the sign of the path's input and one with
the same sign in every path. The second is the drawn path's own offset, about 31 uV a period,
against under 1 uV on the schematic. With X on a source, the offset bench also shows an offset of
the drawn path since its transfer switches became NMOS only (19.8 uV a period, 1.36 LSB at tt, and
1.0 to 2.0 LSB at the six crossings). Its cause in the drawing is not found. The P and N
couplings of every switch line agree within 0.2 fF, and of XFER within 2 aF. But the negative paths
crossed their inputs, so the offset came in with the same sign from all six paths and added in the
share, about -0.5 mV at the window output. A constant offset leaves a slope alone, so the fall of the
two-point slope to 0.023 mV per code means the second window carried a different amount of it. The
second window was not fitted.

Paths 5, 6 and 7 now sample X on their P side like the others and cross their outputs into the share
instead. The signal keeps its sign, and each path's own offset now cancels against the path of the
other sign with the same weight (1 against 5, 2 against 6, 3 against 7). In the same first-window
deck with only the crossing changed, the pairs' steps agreed within 0.3, 2.7 and 1.1 uV a period, and
the window at 714 gave +0.249 mV, against -0.354 mV before and +0.225 mV on the schematic path (run
with xmu 0.45 and chgtol 1e-15 to get past its stop). Cutting the 24 couplings between the path
outputs and the sampling and integrating plates had moved it only to -0.151 mV. The per-path offset is still there, and a path's random offset under mismatch is unchanged, because the
offset bench already sums the six paths' offsets as independent.

The path's tone bench stopped once X's wire estimate changed
------------------------------------------------------------
With the floorplan, X's wire estimate moved from the bridge (0.3 pF) into the frontend (0.245 pF),
and the tone bench, which includes the bridge alone, got the new value as a capacitor of its own. Its
run at tt then stopped with 'timestep too small' at 6.5 us (trouble with node refp), while the same
deck with 0.3 pF ran to its end. Nothing in the circuit had changed but the 55 fF, so this is the
step control failure of the whole-circuit runs again. The bench now limits the step to 1 ns as the
whole-circuit decks do. It then ran at tt, ss_hot and ff_cold, and no_clip came to 0.093, 0.093 and
0.095 V (0.093, 0.092 and 0.099 V in run C2), for 46 to 52 CPU-seconds a corner against 37 before.

The window at ff_cold stopped in its second window
--------------------------------------------------
With chgtol 1e-15 the window bench at ff_cold still stopped with 'timestep too small' at 12.72 us,
after its first window had decided up, and so did the window at Cs/Cf = 1.0 and testmode at ff_cold.
A step that crosses a whole gate edge fails Newton there, and without voltage limiting in PSP103 the
iterate runs away to NaN (see the section on the stops above). Every whole-circuit deck now limits its
time step to 1 ns (``tran 5n T 0 1n``), and the harness says so. The window at ff_cold then ran to its
end at c34b341, before the wire estimates went in (run W7 in the README): up at 714 (+0.237 mV) and
down at 719 (-0.239 mV), threshold 716.49, in 20.0 CPU-minutes on an 8-core machine that runs these
decks about twice as fast as the machine of C2. Its log says neither 'Transient op started' nor
'timestep too small'.

The offset bench referred through an assumed gain
-------------------------------------------------
The preamplifier's and the latch's offsets were referred to the input through 116 uV per code at the
preamplifier's input (tt), computed from the ideal path gains and 0.3 pF of preamplifier input on the
6 pF share node, while the two windows of run C2 gave about 102 uV per code. Each offset sample now
measures the two gains itself. The path run samples 1 mV at X in its second period, so P1 gives the
offset's step and P2 less P1 the gain. A fifth part shares a 10 mV step on all six inputs into the
preamplifier's input, with the preamplifier released from its reset as in P17. Without mismatch the
path gains 0.0950 to 0.0992 a period against 0.1, and the share 0.919 to 0.945 against 0.952, so one
LSB at the preamplifier's input is 100 to 121 uV over the six crossings (``doc/crossings.rst``), and
110 to 112 uV at tt in two mismatch samples. The path's input offset is now divided by its own gain
as well. In run C3, after X's drift was repaired, the mean over the 30 samples was 111.6, 120.9 and
102.1 uV at tt, ss_hot and ff_cold, and the slope of the two windows 112.6, 123.5 and 100.5 uV per
code, so the two now agree within 3%. C2's 102 uV at tt was low because of the drift.

The drive bench's operating point failed at ff_cold
---------------------------------------------------
Once the drive bench carried the floorplan's wire estimates, and again once the phases cell gained the
test setting's gates, its operating point at ff_cold failed with the sparse solver (gmin and source
stepping) and fell back to a transient one. Each change alone was enough, and neither had moved a
figure. The bench now uses KLU like the offset bench, and its operating point converges at the three
corners and the six crossings. Every timing figure agrees with the sparse runs within 5 ps.

The OTA's noise bench fell back to a transient operating point
---------------------------------------------------------------
``.noise`` needs the sparse solver, because KLU does not support it. With both CMFB phases open, the
plates of the OTA's refresh capacitors float, the sparse solver found the matrix singular at
``xota.sap``, gmin and source stepping failed, and ngspice took a transient operating point instead.
The noise bench in the model's block runs (``model/blocks.sp``) now holds PH1 on. Its switches touch
only the refresh capacitors, which the open PH2 switches keep away from the outputs and CMN, so the
trap of the fully-on switch's negative thermal noise does not reach the OTA's output.

Icarus was too slow for whole conversions
-----------------------------------------
The model bench runs about a million slots a run (64 ratios at two values of Cp in chopped
conversions, the tester's 32 trim conversions and the noise conversions). Icarus took about 23 us a
slot for the control alone, most of it in the per-path loop with an automatic variable inside
``always_ff``; as constant bit selections of the one-hot slot the same lines take 6.5 us, with every
output equal in 480,001 cycles of random inputs and resets against the old module. The model added
about 15 us a slot, because Icarus spends about 0.2 us on every real operation and more on every
function call, so even written out with case statements and levels kept until the code changes, a run
would still have taken about 25 s of the 24 s that a run may cost. The model bench therefore runs the
same sources (``model/mirnull_model.sv``, ``model/model_tb.sv`` and ``rtl/control.sv``) built by
Verilator, which takes about 1.5 s a run. The window bench's agreement and the tests run them in
Icarus, and ``tests/test_model.py`` holds the two simulators to identical results on plain, chopped,
noisy and window jobs. That needed our own noise generator (xorshift32), because the two simulators'
``$random`` gave different sequences.

Icarus has no unpacked structs, and arrays declared inside a class were mixed up (every element read
as the last one written), so the parameters are the scalar fields of one class, copied into module
arrays for indexing. A ``case`` on a string did not match either, so the parameter file is read with
an ``if`` chain.

The model's first threshold lay 2.2 LSB below the transistors'
--------------------------------------------------------------
With the first block runs the model put the threshold at 714.19 at tt, against 716.42 from the
transistors (run C3), so the agreement was 2.3 LSB. Two causes were found.

1. Every block run loads REFP and REFN through the bench's 10 Ohm differently. The transmitter run
   drove its DAC buffer from an ideal 1.374 V (code 716 above 0.5 V), while its REFN node sat at
   0.5035 V, so its TX2 span was that of code 713.4, and the model, which took the levels in volts,
   scaled TX2 0.36% too high (-2.6 LSB). Every level is now a fraction of its own run's span: TX1's
   of REFP - REFN, TX2's of the buffered DAC output above REFN, and the DAC's bits of REFP - REFN at
   code 0.
2. The model added the one simulated path's offset with each path's sign, as independent offsets
   add. The six paths are one extracted layout, so without mismatch their offsets are equal and cancel
   where the negative paths cross into the share (+1.5 LSB in the model). The model now carries no
   path offset at nominal, and in a mismatch sample it takes the path's whole offset as the six
   paths' random one, as the threshold_offset row does.

The path's gain, read with the offset bench's 1 mV step, also came out 8% low, because the path's
own offset step is not the same from one period to the next (21.0, 12.8 and 15.9 uV in P1 to P3 at
tt), against 100 uV of signal a period. The block runs now step X by 10 mV (0.1053 for the 10-unit
path and 0.1492 for the 7-unit one at tt, against 0.0978 and 0.1344). The stepped path against the
steady one also gives the capacitance that one sampler puts on X, 0.278 pF at tt against Cu's
0.200 pF, because the top plate's parasitic and the switches' junctions charge with it. With these
changes the model's window outputs at 714 and 719 came within 0.12, 0.36 and 0.07 LSB of the
transistors' of run C3 at tt, ss_hot and ff_cold. The offset bench keeps its 1 mV step. Its LSB at
the preamplifier's input leaves out the sampler's load and X's relaxation through the bias resistor,
which lower the window's gain by about as much, and it agrees with the windows' slope within 3%.

Large offsets ran the first walk out of its reach
-------------------------------------------------
In the first 30-sample runs of the model bench, two samples of 90 failed inl (2.06 and 2.29 LSB at
tt and ss_hot, both at Cs/Cf = 1.0), with about 11 LSB of error in their unchopped result. With an
offset of about +25 LSB the first walk of a chopped conversion must reach 844 from 492, past the
walk's 840, and chopping cannot mend a walk that never got there. The tester now writes START_CODE
from its own trim conversions, as the architecture has it: the first walk against the chopped result
gives the part's offset at polarity 0 at the tester's 10 pF, and START_CODE moves by the mean of that
offset and the smaller one it becomes at Cp = 0, so that the first walk reaches the balance plus the
offset over the whole range of Cs/Cf and Cp.

The model bench costs more than planned
---------------------------------------
A run of the model bench was planned at 0.4 CPU-minutes, and M3 took 0.45 (27 s, with seven runs side
by side). Verilator's conversions take under 2 s, so nearly all of it is the block runs (about 24 s),
and 15 s of those are three extracted paths over 1.1 us, each with its own level shifters and drive
(the 10-unit path on a stepped X, the 7-unit one, and a 10-unit one on a steady X for the samplers'
charges). Hanging the two extra paths on the first path's drive ran slower (30.6 s at tt) and moved
the samplers' charge on X from -1.67 to -1.14 fC and the path's offset by 11%, so it was not kept.
Taking the charge from the stepped path's first period instead of a steady path would save about 5 s,
but that period still carries the start from the operating point (-0.9 to -1.45 fC against -1.6 in
P2), and it has not been tried.

The window bench's post had no header
-------------------------------------
In CI run C5 every window run reached its end, but its post stopped: ngspice could not find the file
that SIGNOFF_HEADER named. A command bench gets its corner's header as a file, while a deck bench's
post is given the same variable but the file is not written; the deck that signoff ran (``run.sp``)
carries the same lines ahead of ``.include cells.spice``. The post now takes them from there when the
file is missing (``model/bench.py``, with a test), and in C6 the agreement came to 0.12, 0.37 and
0.09 LSB at tt, ss_hot and ff_cold.

The DAC fault cost as much as the model bench
---------------------------------------------
Planted on the inl row, the DAC fault ran the model bench's 90 mismatch samples again, 35 CPU-minutes,
and C6 took 206.5 CPU-minutes in all against 200. The fault is now judged on the project's row
inl_nominal, the same figure on the model bench's nominal run at each corner, which the bench makes
for code_noise anyway. With the fault that row reads 3.79 LSB at tt (about 2.5 LSB too much on bit 9),
against 0.53 without it.
