Crossings
=========

CI runs three corners: tt, ss_hot (ss, 3.0 V, 125 C, wcs passives, VDDD 1.08 V) and ff_cold (ff, 3.6 V,
-40 C, bcs passives, VDDD 1.32 V). Each pairs its transistors with the temperature, passives and
supplies that make them worse in the same direction, so a block can still fail where the ranges cross.
Before the corners count as closed, each block's shortest bench runs once at those crossings, outside
CI. ``benches/crossings.toml`` adds them as corners of its own beside the locked ones, and
``make crossings`` runs the benches there.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 10 10 14

   * - Crossing
     - Process
     - Temperature
     - VDD
     - VDDD
     - R, C
   * - ss_cold_3v0
     - ss
     - -40 C
     - 3.0 V
     - 1.08 V
     - wcs
   * - ff_hot_3v0
     - ff
     - 125 C
     - 3.0 V
     - 1.08 V
     - bcs
   * - ss_bcs
     - ss
     - 27 C
     - 3.3 V
     - 1.2 V
     - bcs
   * - ff_wcs
     - ff
     - 27 C
     - 3.3 V
     - 1.2 V
     - wcs
   * - ss_hot_3v6
     - ss
     - 125 C
     - 3.6 V
     - 1.32 V
     - wcs
   * - ff_cold_3v0
     - ff
     - -40 C
     - 3.0 V
     - 1.08 V
     - bcs

The slow-and-cold and fast-and-hot crossings keep the passives of their transistors' CI corner.

Run
---

All figures come from the schematic; no block has a layout yet. They were made by ``make crossings`` on
2026-12-21, which runs each bench in turn as::

    signoff sim benches/crossings.toml BENCH \
        --corner ss_cold_3v0,ff_hot_3v0,ss_bcs,ff_wcs,ss_hot_3v6,ff_cold_3v0 \
        --samples 0 -j 2 --out build/crossings/BENCH

ota_loop was then run again by the same command with ``.option klu`` in ``benches/ota_loop.sp``, and its
figures are from that run. The circuits were those of commit 9edf41b with the working tree's changes,
which were not committed. The changed or new files that the benches read were, by git blob
(``git hash-object``):

- ``benches/crossings.toml`` 9eb8f4e (all benches)
- ``benches/txbuf_loop.sp`` 352043c (txbuf_loop)
- ``circuits/dacbuf.sp`` ead54dc (dacbuf_loop, offset) and ``benches/dacbuf_loop.sp`` 42aeaa2
  (dacbuf_loop)
- ``circuits/phases.sp`` 4a46866 (drive, offset) and ``benches/drive.sp`` 0c8a8b6 (drive)
- ``circuits/ota.sp`` 870c0df and ``benches/ota_loop.sp`` dee578d (ota_loop)
- ``circuits/path.sp`` d989bdf and ``benches/offset.sp`` 2215b37 (offset)

Results
-------

Every figure meets its limit at all six crossings. Each buffer's phase margin is the lower of its two
loads. The ``drive`` bench takes path 1 through slots 0 to 2 behind its level shifters and hands the
transmitters from tap 3 to tap 4 at the second edge; its tap figures count from the start of the
control line's edge. The offset bench ran one sample without mismatch, so offset_lsb is the systematic
threshold offset and lsb_x_uv the LSB at node X in microvolts; the offset row's limit of 16 LSB applies
to the sigma under mismatch at the CI corners, not to these figures.

.. list-table::
   :header-rows: 1
   :widths: 22 9 11 11 11 11 11 11

   * - Figure
     - Limit
     - ss_cold_3v0
     - ff_hot_3v0
     - ss_bcs
     - ff_wcs
     - ss_hot_3v6
     - ff_cold_3v0
   * - pm_txbuf (deg)
     - >= 60
     - 81.4
     - 65.5
     - 68.9
     - 79.3
     - 74.4
     - 72.1
   * - pm_dacbuf (deg)
     - >= 60
     - 89.2
     - 77.4
     - 79.8
     - 87.3
     - 86.8
     - 79.0
   * - pm_ota (deg)
     - >= 60
     - 94.4
     - 89.5
     - 91.0
     - 92.8
     - 91.6
     - 91.7
   * - pm_ota_cm (deg)
     - >= 45
     - 96.4
     - 97.4
     - 96.8
     - 96.3
     - 96.0
     - 97.1
   * - bias_startup_us
     - <= 20
     - 5.82
     - 6.26
     - 5.72
     - 5.18
     - 5.33
     - 5.66
   * - samp_make_ns
     - >= 1
     - 1.73
     - 1.39
     - 1.33
     - 1.75
     - 1.95
     - 1.20
   * - samp_break_ns
     - >= 1
     - 3.22
     - 3.27
     - 2.84
     - 3.05
     - 3.68
     - 2.40
   * - tap_after_sample_ns
     - >= 3
     - 6.69
     - 4.65
     - 4.63
     - 6.46
     - 6.63
     - 4.58
   * - tap_overlap_ns
     - >= 1
     - 3.90
     - 2.65
     - 2.71
     - 4.43
     - 5.18
     - 2.26
   * - tap_done_ns
     - <= 17.5
     - 14.47
     - 11.26
     - 10.84
     - 14.56
     - 16.27
     - 9.79
   * - offset_lsb
     - none
     - -0.0062
     - -0.0234
     - -0.0105
     - -0.0059
     - -0.0273
     - -0.0005
   * - lsb_x_uv
     - none
     - 86.79
     - 74.81
     - 74.79
     - 86.80
     - 86.82
     - 74.77

Operating point of ota_loop
---------------------------

In the ``make crossings`` run, ota_loop found no operating point at ss_cold_3v0 with ngspice's default
sparse solver: the transient fallback stopped on a time step too small. With ``.option klu`` added to
``benches/ota_loop.sp`` the operating point converges at all six crossings, and the figures above are
from that run.
