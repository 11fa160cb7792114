Logic flow
==========

The control (``rtl/control.sv``) is synthesised, placed and routed on sg13g2_stdcell by the stock
OpenROAD-flow-scripts flow at 16 MHz, and the routed netlist is then timed by OpenSTA at the slow and the
fast corner. ``make flow`` runs it, and the ``flow`` bench in ``signoff/mirnull.toml`` runs the same
script and prints the three figures that the rows setup_slack, hold_slack and route_clean judge.

How it runs
-----------

``flow/flow.py`` empties ``build/flow``, writes run-time copies of the platform's track and global
routing scripts there, and calls the flow's own Makefile with ``flow/config.mk`` and two threads. The
copies put Metal1 to Metal5 on the cells' grid (0.48 um by 0.42 um) and raise the global router's layer
adjustment to 0.3. Nothing of the flow is kept in the repository.

The flow repairs timing at both corners (``CORNERS = slow fast``) with a hold margin of 0.25 ns. After
routing, each corner is timed in its own OpenSTA session with that corner's Liberty, the flow's
extracted SPEF and the committed SDC, with the clock propagated and derates of 1.05 late and 0.95
early on cells and nets. The script fails on any OpenSTA warning, so an unconstrained endpoint or an
unclocked register stops it.

========  ==========================  ========
corner    process, temperature        supply
========  ==========================  ========
slow      ss, 125 C                   1.08 V
fast      ff, -40 C                   1.32 V
========  ==========================  ========

The route count is the number of violations in the detailed router's DRC report, which must agree with
the last count in its log.

Constraints
-----------

``flow/constraint.sdc`` holds the clock (62.5 ns, 0.2 ns uncertainty) and the port budgets below. The
tester's pins and DEC get a 1 ns hold budget. Every output is loaded with 30 fF, the input gate of one
lsup with its wire.

===========================  ==============  ===========================================
ports                        max delay (ns)  why
===========================  ==============  ===========================================
tester pins (inputs)         5               the tester's own copy of CLK through pads
DEC                          20              LATCH, lsup, the latch and lsdown in one slot
all outputs                  5               lsup and the phase logic before the next edge
===========================  ==============  ===========================================

Results
-------

Run F4 is the ``flow`` bench through ``signoff sim`` at tt at commit 693aa47 (the RTL of main at
d657119). Run F3 was the same before comments changed in the SDC and the flow configuration, and gave
the same figures in 4.9 CPU-minutes. Run F2 was the same with a core utilisation of 30%, a placement
density of 0.55 and a hold margin of 0.1 ns.

====================  ======================================  =============================
figure                run F4                                  run F2
====================  ======================================  =============================
cells (without fill)  1356 (125 registers, 200 hold buffers)  1244 (91 hold buffers)
die                   212 um by 212 um, 63% utilised          252 um by 252 um, 37%
setup slack           39.807 ns (slow, DEC to code)           40.277 ns
hold slack            0.215 ns (fast, LATCH to LATCH_N)       0.070 ns (fast, slot to SLOT)
route violations      0                                       0
antenna violations    0                                       0
CPU                   5.1 CPU-minutes                         5.1 CPU-minutes
wall time             3.6 minutes                             3.7 minutes
====================  ======================================  =============================

Detailed routing takes most of the CPU (3.0 of 5.1 CPU-minutes in run F4), in four iterations that
leave 276, 73, 48 and then no violations. CPU time depends on the load of the machine. Run F1, which was
F2's flow run by ``flow/flow.py`` alone while fewer other jobs ran, took 3.8 CPU-minutes with identical
figures.

Apart from the image writer's notes, the logs warn only that the router skips the LEF58 enclosure rules
that have no cut class, that the core's corner was snapped to the site grid, and that the floorplan's
setup repair ran on wire load models, before any placement.
