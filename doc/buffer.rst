=====================
efs_buf_1 MCML buffer
=====================

1. Circuit
==========

efs_buf_1 is a two-level MCML buffer. The tail device XNS sinks the unit tail
current of 50 uA, set by VBN from efs_bias. XN0 has its gate at VDD and is
always on. It sits between the tail and the common source of the input pair,
so the tail sees the same VDS as the tail of the two-level replica in efs_bias
and of every two-level gate. The pair XN1 (gate A, drain ZN) and XN2 (gate AN,
drain Z) steers the tail current into one of the two loads. Z follows A.

Each load is two sg13_lv_pmos devices in parallel: XP1 (XP2) with its gate at
VRFP, which the replica loop trims, and XP3 (XP4) with its gate at VSS, a
fixed part in deep triode. The fixed part makes the load's current rise with
its drop, so a tail current that differs from the replica's moves the swing
less than with a load near saturation (doc/design_review.rst L1). The branch
that carries no current sits at VDD, and the other sits at VDD minus the
swing. The replica loop in efs_bias sets VRFP so that the swing is VDD/3
(0.40 V at 1.20 V, 0.36 V at 1.08 V).

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Use
   * - A, AN
     - input
     - differential data input, MCML levels
   * - Z, ZN
     - output
     - differential output, Z follows A
   * - VBN
     - input
     - tail bias from efs_bias
   * - VRFP
     - input
     - load bias from efs_bias
   * - VDD, VSS
     - inout
     - supply and ground

2. Sizes
========

The size defaults of cells/efs_buf_1.sp are written by
``efsteer size efs_bias``, which sizes the half cell that every cell shares
together with the bias cell (doc/sizing.rst). They are the best point of
that search, in which no point met every target. The sizes are given in the
table below. XN1 and XN2 have an even number of fingers because each is split
in two halves for the common-centroid placement.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 12 12 10 24

   * - Device
     - Row
     - Type
     - W (um)
     - L (um)
     - ng
     - Finger width (um)
   * - XNS
     - tail
     - sg13_lv_nmos
     - 20
     - 1
     - 25
     - 0.80
   * - XN0
     - lower
     - sg13_lv_nmos
     - 6
     - 0.13
     - 12
     - 0.50
   * - XN1, XN2
     - upper
     - sg13_lv_nmos
     - 3
     - 0.13
     - 6
     - 0.50
   * - XP1, XP2
     - load
     - sg13_lv_pmos
     - 2
     - 0.5
     - 4
     - 0.50
   * - XP3, XP4
     - load
     - sg13_lv_pmos
     - 1
     - 1
     - 2
     - 0.50

The drawn cell is 75 sites wide (36.00 um, 272.16 um2), against 22 sites
(79.8 um2) before re-sizing; the tail takes most of the width
(doc/cells.rst section 5).

3. Benches
==========

Both benches instantiate efs_bias fed by an ideal IREF of 50 uA into its IREF
pin, and drive the cell from a chain of efs_buf_1 cells, so the input levels
are those of a two-level cell. The figures of ``benches/buf_dc.sp`` are
defined below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - ``swing_error_pct``
     - Swing of each output pin (high level minus low level over the two input
       states) against VDD/3. The pin with the larger error is printed.
   * - ``swing_error_offset_pct``
     - As ``swing_error_pct``, with the cell VDD 5 mV below and the cell VSS
       5 mV above the rails of efs_bias, which are at VDD and 0 V.
   * - ``swing_error_vss_pct``, ``swing_error_vdd_pct``
     - As ``swing_error_pct``, with the cell VSS 10 mV above 0 V, and then
       with the cell VDD 10 mV below VDD. No row judges them
       (doc/design_review.rst A6).
   * - ``gain_a``
     - Slope of the differential DC transfer (Z minus ZN against A minus AN)
       where the output difference crosses zero, at the common mode of the
       input levels.
   * - ``vsr``
     - Current in the on branch over the tail current, at the input levels of
       a two-level cell, the smaller of the two input states. The off-branch
       current is the sink current at the off output that restores its
       measured level while the input is fully steered, so no device current
       is probed.
   * - ``nm_v``
     - Smaller of the high and low noise margins on the differential signal.
       The unity-gain points of the differential transfer give VIL and VIH,
       and the differential output levels of the cell give VOL and VOH.
   * - ``tail_error_pct``
     - Tail current (current out of the cell VSS) against IREF, the larger
       error of the two input states. The value at the switching point is
       printed as ``tail_error_mid_pct``.
   * - ``headroom_mv``
     - Tail VDS minus the VDSAT of the model, least over both input states and
       the switching point. VDSAT is read from a separate copy of the tail
       device biased at the measured tail gate and drain voltages, because the
       extracted netlist renumbers the devices. The copy's size is set by
       ``.param copy_w copy_l copy_ng``, which ``efsteer size`` writes with
       the tail's size. The copy follows the tail
       gate and drain through two voltage-controlled sources, so it is read in
       the same operating point.

The differential transfer is read on a 0.5 mV grid from -1.5 to 1.5 times the
input swing. A sweep on every 32nd grid point finds the zero crossing and the
two unity-gain points, and the grid itself is swept only within 8 mV of each,
so ``gain_a`` and ``nm_v`` are read from the same grid points as in a sweep
of the whole range. The off-branch current is read on a 10 nA grid from -1 to
25 uA in the same way: a 1 uA sweep finds the level, and the grid is swept
within 100 nA of it. A current outside this range is read as the nearer end.

The figures of ``benches/buf_tran.sp`` are defined below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Definition
   * - ``delay_fo4_ps``
     - Delay from the zero crossing of A minus AN to the zero crossing of Z
       minus ZN, the larger of the rising and falling edges. Each stage of the
       chain, and the cell, drives four efs_buf_1 inputs.
   * - ``transition_fo4_ps``
     - 10 to 90 % time of Z minus ZN against its DC level, the larger of the
       rising and falling edges, from the same run, whose time step is at
       most 10 ps.
   * - ``toggle_ghz``
     - Highest frequency of a differential sine input at the full two-level
       swing at which both output pins still reach 80 % of their DC swing,
       with four loads. It is found by 12 bisection steps on a log scale
       between 0.05 and 64 GHz. Each step simulates ten periods from the
       operating point, with time steps of at most 1/50 of a period, and
       judges the last three. The sizing step sets ``toggle_search`` to 0,
       which skips the bisection and this figure.

Each figure that is the worst of several is printed with its parts, so that
the log shows which part was taken. The parts are listed below. The suffix
``a1`` stands for A high, ``a0`` for A low and ``mid`` for the switching
point.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Parts
   * - ``swing_error_pct``
     - ``swing_error_z_pct``, ``swing_error_zn_pct``
   * - ``swing_error_offset_pct``
     - ``swing_error_offset_z_pct``, ``swing_error_offset_zn_pct``
   * - ``vsr``
     - ``vsr_a1``, ``vsr_a0``
   * - ``nm_v``
     - ``nm_high_v``, ``nm_low_v``, printed only where the transfer has
       unity-gain points
   * - ``tail_error_pct``
     - ``tail_error_a1_pct``, ``tail_error_a0_pct``
   * - ``headroom_mv``
     - ``headroom_a1_mv``, ``headroom_a0_mv``, ``headroom_mid_mv``
   * - ``delay_fo4_ps``
     - ``delay_rise_ps``, ``delay_fall_ps``
   * - ``transition_fo4_ps``
     - ``transition_rise_ps``, ``transition_fall_ps``

The picks, the search limits and the toggle bisection are tested in
``tests/unit/test_benches.cpp`` on stand-in netlists whose figures are known
in closed form.

4. Results
==========

The figures below come from ``signoff run signoff/efsteer.toml`` at commit
a5dcd6b on this machine, on the extracted netlists of the drawn cells, with
the efs_bias of the same commit as the bias cell. The schematic column is
the sizing report's worst value over tt and ss (doc/sizing/efs_bias.txt).

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - Schematic, worst
     - Limit
   * - ``swing_error_pct`` (%)
     - -1.02
     - 0.23
     - -1.02
     - -10 to 10
   * - ``swing_error_offset_pct`` (%)
     - -12.30
     - -7.56
     - -12.3
     - -15 to 15
   * - ``swing_error_vss_pct`` (%)
     - -26.69
     - -18.29
     - not run
     - none
   * - ``swing_error_vdd_pct`` (%)
     - 8.12
     - 7.58
     - not run
     - none
   * - ``gain_a``
     - 1.662
     - 1.529
     - 1.529
     - 1.0 or more
   * - ``vsr``
     - 0.9996
     - 0.9967
     - 0.9967
     - 0.95 or more
   * - ``nm_v`` (V)
     - 0.182
     - 0.157
     - 0.157
     - 0.1 or more
   * - ``tail_error_pct`` (%)
     - 4.93
     - -1.00
     - 4.93
     - -10 to 10
   * - ``headroom_mv`` (mV)
     - 238.9
     - 89.9
     - 89.9
     - 50 or more
   * - ``delay_fo4_ps`` (ps)
     - 234.2
     - 240.8
     - 156.7
     - 200 or less (100, stretch)
   * - ``transition_fo4_ps`` (ps)
     - 1045.5
     - 1043.8
     - not judged
     - none
   * - ``toggle_ghz`` (GHz)
     - 0.423
     - 0.426
     - not run
     - 5 or more (stretch)

Over the 30 mismatch samples of buf_swing_mismatch at tt, the swing error on
the extracted netlist ranges from -13.6 to +15.94 %, with a sigma of 7.37 %,
and one sample lies outside 15 %. The first layout, with a single PMOS load,
gave -28 to +66.1 % with 17 samples outside.

5. Limits not met
=================

The rows below are not met, and each stands in ``signoff/pending`` with its
reason.

* buf_swing_mismatch: one of 30 samples at +15.94 % (doc/sizing.rst
  section 7).
* buf_delay_bound: 234.2 ps at tt and 240.8 ps at ss, 1.5 times the
  schematic's; the sizing pass with this layout's capacitors is not yet run
  (doc/sizing.rst section 6).
* The stretch rows buf_delay (100 ps) and buf_toggle (5 GHz). The output
  settles slowly near its final level, which sets the 10 to 90 % transition
  of about 1 ns and the toggle rate.
