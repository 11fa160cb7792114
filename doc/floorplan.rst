Floorplan
=========

Only the path is drawn, so every other block is simulated as a schematic with an estimate of the
wiring it will get. The estimates come from a floorplan of the whole front end, written as data in
``layout/floorplan.py``. The script sizes the blocks, routes every inter-block net, writes the
tables at the end of this page and checks that ``circuits/frontend.sp`` and ``benches/drive.sp``
carry its values (``make floorplan``, and a test in ``tests/test_floorplan.py``).

Placement
---------

The six drawn paths stand in a row, 264 um by 282 um each on a pitch of 274 um, in the order
1, 5, 2, 6, 3, 7. Paths of opposite weight stand side by side, so that the drawn path's own offset
cancels over a short distance. Every port of the drawn path sits at the bottom of its spine, so
everything reaches the row from below. Going down from the row there are:

- the analog channel: X, the VMID taps, VOCM, the bias lines, the CMFB and EMPTY drives and the
  path outputs, with VSS shields between the groups;
- the drive strip: under the spine of each path, its four level shifters (SMP, TOP, BOT, XFER) and
  its own sample drive (``phases_path``);
- the logic channel, where the VDDD lines leave the control logic;
- the transmitter blocks to the left of the control logic and the decision blocks to its right.

The transmitter side has the reference ladder at the bottom, with the bridge, both buffers, the
tap cells, both muxes, the second ladder, the DAC buffer and the bias above it. The DAC sits with
its ten level shifters in a bank at the middle of its top edge. The decision side has the shared
drives (CMFB pair, EMPTY, TRACK, SHARE and LATCH, with their six level shifters), the share, the
preamplifier, the latch and ``lsdown``.

The phases block stays one schematic cell, but its parts are placed where they drive: each
``phases_path`` in its path's strip, the five tap cells between the two muxes, the two test
inverters beside the bridge and the rest on the decision side. The hierarchy of ``frontend.sp`` is
unchanged.

Blocks are sized from their devices' area: four times the transistor area (a finger pitch and
contacts included) and 1.5 times the area of MIM capacitors and poly resistors. The drawn path takes
eleven times its device area, mostly in its Metal3 channels and its spine, so the schematic blocks
may well grow once they are drawn. The long lines hardly depend on that, because their length is
set by the row of paths.

Wire capacitance
----------------

Every net is routed as a trunk on Metal3 along its channel, with Metal2 drops to its pins, so its
length is the span of its pins plus the sum of the drops. Lines are 0.2 um wide with 0.6 um to the
neighbour on either side, and the neighbours (shields or quiet lines) are taken to VSS. The kit's
Magic technology file (section extract, nominal variant) gives Metal2 18.18 aF/um2 to substrate
and a sidewall coefficient of 40.98 aF/um over the spacing less 0.033 um, and Metal3 11.99 aF/um2
and 37.68 aF/um less 0.045 um. We extracted a 1 mm test line of that geometry with the kit's Magic
rules, which gives 0.157 fF/um on Metal2 and 0.143 fF/um on Metal3. These are the figures the
script uses. At minimum spacing (0.21 um) the same extraction gives about 0.46 fF/um, and with no
neighbour within 20 um about 0.07 fF/um.

The lines that fan out to all six paths come to 0.25 to 0.37 pF:

==============  ===========  ===========  ==========  ===============================
line            Metal3 (um)  Metal2 (um)  C (pF)      driver
==============  ===========  ===========  ==========  ===============================
X (sense)       1370         317          0.246       transmitters through Cs and Cf
VMID_S, VMID_R  1370         445, 359     0.27, 0.25  ladder taps, 10 and 20 pF
VOCM            1370         558          0.28        ladder tap, 20 pF
CM1, CM2        1370         635, 640     0.30        ``phases_drive``
CM1B, CM2B      1370         822, 828     0.33        ``phases_drive``
EMPTY, EMPTYB   1370         381, 1097    0.26, 0.37  ``phases_drive``
==============  ===========  ===========  ==========  ===============================

X's estimate used to sit in the bridge as 0.3 pF and now sits in the frontend as 0.246 pF. The
path outputs run 0.03 to 0.19 pF to the share, longest from path 1. The VDDD lines to each drive
strip carry 0.02 to 0.11 pF (path 1 is the farthest), the tap select lines 0.07 pF and the code
lines 0.06 pF.

Drivers
-------

A bare level shifter pulls up through a 0.3 um PMOS, so it must drive only short lines. With
0.25 pF its BOT line took 79 ns to reach 90% at ss_hot. In this floorplan the heavy lines sit on
strong drivers and no transistor was added:

- Each path's level shifters and sample drive stand under that path's spine, so the long run is on
  the VDDD side, driven by the logic (1 kOhm in the benches). TOP and BOT from the bare shifters
  carry 10 fF of wire, and the drive's outputs 9 to 29 fF.
- The CMFB and EMPTY lines to the six paths come from ``phases_drive`` (10 um PMOS, 4 um NMOS).
- The tap cells sit between the two muxes, whose select lines carry 4 fF. With the muxes 120 um
  away, the select lines carried 24 fF and ``tap_done_ns`` rose from 16.58 to 17.02 ns at ss_hot
  against its limit of 17.5 ns, so the muxes moved next to the tap cells (16.75 ns).
- The DAC's bare shifters sit at the DAC, and their lines carry at most 10 fF.

The front end had 897 PSP devices with the drawn paths, before and after the estimates. The low test
setting added 20 (its T-switch and plate ties, two gates in phases and one level shifter).

Drive bench with the estimates
------------------------------

``benches/drive.sp`` carries the estimates of path 1's lines (the longest VDDD run), both muxes'
select lines, both buffer inputs and the shared lines. Schematic, ``signoff sim signoff/mirnull.toml
drive``, all figures in ns:

===================  =======  =====  ======  =======  ==============  ===============
figure               limit    tt     ss_hot  ff_cold  ss_hot, before  ff_cold, before
===================  =======  =====  ======  =======  ==============  ===============
samp_make_ns         >= 1     1.98   2.64    1.55     2.17            1.32
samp_break_ns        >= 1     3.27   4.70    2.41     4.26            2.17
tap_after_sample_ns  >= 3     5.11   6.19    4.10     6.78            4.41
tap_overlap_ns       >= 1     3.56   4.91    2.86     4.87            2.85
tap_done_ns          <= 17.5  12.64  16.75   9.94     16.58           9.85
cm1_make_n_ns        > 0      0.56   0.82    0.40     0.41            0.21
cm2_make_n_ns        > 0      0.56   0.82    0.40     0.41            0.21
share_make_n_ns      > 0      0.46   0.69    0.34     0.57            0.28
===================  =======  =====  ======  =======  ==============  ===============

The PMOS figures (``*_make_p_ns``) are within 0.03 ns of the NMOS ones. Before the estimates, tt gave
1.66, 2.96, 5.52, 3.54, 12.52, 0.28, 0.28 and 0.38 ns. The six crossings are in the crossings table.
With the loads, both sample margins, the CMFB makes and the share make grew at every corner,
tap_after_sample_ns lost 0.3 to 0.6 ns and tap_done_ns grew by
0.1 to 0.2 ns. We have not separated which load moved which figure.

Whole circuit with the estimates
--------------------------------

Run F1 is ``signoff sim signoff/mirnull.toml window --corner tt`` at 4249473, the first commit with
the estimates, on the extracted path. The lines of the later commits differ from it by at most 3 fF
on the path outputs and 1 fF on the CMFB, TRACK, SHARE and LATCH lines. Run F2 is the supply bench
at tt on the same commit.

======================================  ================  ===================
figure                                  F1 and F2         C2, no estimates
======================================  ================  ===================
up_714, down_719                        1, 1              1, 1
window at 714 / 719 (mV)                +0.234 / -0.269   +0.243 / -0.266
threshold code (ideal 716.2)            716.32            716.38
X's drift over the window (mV)          +4.43 / -4.45     +4.2 / -4.3
supply_current (mA)                     3.17              3.12
======================================  ================  ===================

F1 took 20.5 CPU-minutes (one thread, 1230 s of user time), and its log has neither 'Transient op
started' nor 'timestep too small'. C2 took 42.0 on another machine, and no run without the
estimates was made on this one, so the cost of the estimates is not known. They add capacitors on
nets that exist already, so the equation count does not change. F2 took 1.9 CPU-minutes.

.. include:: floorplan_tables.rst
