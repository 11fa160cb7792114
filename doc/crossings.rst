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

The figures below were made by ``make crossings`` on 2026-12-21, at commit 6cf6b82 with only
``benches/long.toml`` and ``benches/crossings.toml`` changed (each gained the drawn path's
``[[cell]]``), which runs each bench in turn as::

    signoff sim benches/crossings.toml BENCH \
        --corner ss_cold_3v0,ff_hot_3v0,ss_bcs,ff_wcs,ss_hot_3v6,ff_cold_3v0 \
        --samples 0 -j 2 --out build/crossings/BENCH

The offset bench simulates the drawn path from its extraction (``make extract``); every other figure
comes from the schematic.

Results
-------

Every figure meets its limit at all six crossings. Each buffer's phase margin is the lower of its two
loads. The ``drive`` bench takes path 1 through slots 0 to 2 behind its level shifters and hands the
transmitters from tap 3 to tap 4 at the second edge; its tap figures count from the start of the
control line's edge, and the two CMFB phases' figures count from one phase's fall to the other's rise,
for the NMOS and the PMOS gates. The share figures count in the same way from TRACK's break to SHARE's
make on one edge. The drive rows come from a later run of the drive bench alone at the same six
crossings, with the wire estimates of the front end's floorplan on every line it drives. The
offset bench ran one sample without mismatch, so offset_lsb is the systematic threshold offset
(path_lsb the drawn path's share of it) and lsb_x_uv the LSB at node X in microvolts; the offset row's
limit of 16 LSB applies to the sigma under mismatch at the CI corners, not to these figures. The drawn
path's systematic offset of 1.0 to 2.2 LSB is discussed in the design notes. The offset and drive rows
were made again at 4f3b554, with the floorplan's wire estimates, both test settings and the stiffer
mid taps in, by the same command for those two benches alone. By then the offset bench measured its
path and share gains, and lsb_loop_uv is the LSB at the preamplifier's input through them; lsb_x_uv
takes X's wire estimate and one sampling capacitor.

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
     - 94.0
     - 89.1
     - 90.6
     - 92.5
     - 91.3
     - 91.3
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
     - 2.27
     - 1.87
     - 1.82
     - 2.18
     - 2.52
     - 1.59
   * - samp_break_ns
     - >= 1
     - 3.60
     - 3.62
     - 3.22
     - 3.37
     - 4.11
     - 2.71
   * - tap_after_sample_ns
     - >= 3
     - 6.20
     - 4.22
     - 4.19
     - 6.08
     - 6.13
     - 4.22
   * - tap_overlap_ns
     - >= 1
     - 4.03
     - 2.77
     - 2.81
     - 4.53
     - 5.31
     - 2.34
   * - tap_done_ns
     - <= 17.5
     - 14.63
     - 11.39
     - 10.98
     - 14.67
     - 16.40
     - 9.91
   * - cm1_make_n_ns / _p_ns
     - > 0
     - 0.64 / 0.63
     - 0.63 / 0.63
     - 0.66 / 0.66
     - 0.49 / 0.49
     - 0.71 / 0.73
     - 0.47 / 0.47
   * - cm2_make_n_ns / _p_ns
     - > 0
     - 0.65 / 0.63
     - 0.63 / 0.63
     - 0.66 / 0.66
     - 0.49 / 0.49
     - 0.71 / 0.72
     - 0.47 / 0.47
   * - share_make_n_ns / _p_ns
     - > 0
     - 0.50 / 0.51
     - 0.56 / 0.58
     - 0.52 / 0.54
     - 0.42 / 0.43
     - 0.59 / 0.61
     - 0.39 / 0.40
   * - offset_lsb
     - none
     - 1.04
     - 2.22
     - 1.92
     - 1.17
     - 1.33
     - 1.80
   * - path_lsb
     - none
     - 1.05
     - 2.24
     - 1.94
     - 1.18
     - 1.35
     - 1.82
   * - lsb_x_uv
     - none
     - 85.98
     - 74.08
     - 74.06
     - 85.99
     - 86.02
     - 74.04
   * - lsb_loop_uv
     - none
     - 119.80
     - 98.94
     - 101.20
     - 119.62
     - 119.87
     - 100.11
