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
drain Z) steers the tail current into one of the two sg13_lv_pmos loads XP1
and XP2, whose gates are at VRFP. Z follows A.

The branch that carries no current sits at VDD, and the other sits at VDD
minus the swing. The replica loop in efs_bias sets VRFP so that the swing is
VDD/3 (0.40 V at 1.20 V, 0.36 V at 1.08 V).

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

All devices are sg13_lv_nmos and sg13_lv_pmos from cells/efs_buf_1.sp. The
sizes are given in the table below. XN1 and XN2 have an even number of fingers
because each is split in two halves for the common-centroid placement.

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
     - 8
     - 0.5
     - 10
     - 0.80
   * - XN0
     - lower
     - sg13_lv_nmos
     - 4
     - 0.13
     - 8
     - 0.50
   * - XN1, XN2
     - upper
     - sg13_lv_nmos
     - 4
     - 0.13
     - 8
     - 0.50
   * - XP1, XP2
     - load
     - sg13_lv_pmos
     - 1
     - 0.13
     - 2
     - 0.50

The sizes meet the sizing targets with margin (section 4), and no size was
changed. The subcircuit parameters of the pair and the loads are named
``wpair``, ``lpair``, ``ngpair``, ``wload``, ``lload`` and ``ngload``, as in
efs_bias. The earlier name ``ln`` for the pair length was refused by ngspice,
which reads it as the natural logarithm function.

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
       extracted netlist renumbers the devices. The copy follows the tail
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
       judges the last three.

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

The results below were obtained on the schematic netlist, with the efs_bias
schematic of this revision as the bias cell. The figures on the extracted
netlists are given in section 6. The DC figures at tt_1p20V_25C and
ss_1p08V_125C come from the first command below, and the column at -40 C
comes from the second.

::

    signoff sim signoff/efsteer.toml buf_dc --schematic --samples 0 -j 2
    signoff sim signoff/efsteer.toml buf_dc --schematic \
        --corner ss_1p08V_125C --at temp=-40 --samples 0 -j 2

The DC figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 14 24

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - ss, 1.08 V, -40 C
     - Limit
   * - ``swing_error_pct`` (%)
     - 0.04
     - 3.24
     - 4.33
     - -10 to 10
   * - ``swing_error_offset_pct`` (%)
     - -11.25
     - -4.47
     - -10.15
     - -15 to 15
   * - ``gain_a`` (V/V)
     - 1.64
     - 1.55
     - 1.79
     - 1.0 or more (sizing target 1.4)
   * - ``vsr``
     - 0.9998
     - 0.9983
     - 1.0000
     - 0.95 or more (sizing target 0.97)
   * - ``nm_v`` (V)
     - 0.190
     - 0.166
     - 0.194
     - 0.1 or more
   * - ``tail_error_pct`` (%)
     - 2.57
     - -4.04
     - -10.65
     - -10 to 10
   * - ``tail_error_mid_pct`` (%)
     - -1.12
     - -7.06
     - -15.19
     - none
   * - ``headroom_mv`` (mV)
     - 234.9
     - 84.4
     - 93.2
     - 50 or more
   * - Swing of Z (V)
     - 0.400
     - 0.372
     - 0.376
     - none
   * - VRFP (V)
     - 0.363
     - 0.198
     - 0.181
     - none

The transient figures come from the command below.

::

    signoff sim signoff/efsteer.toml buf_tran --schematic -j 2

They are given in the table below. The rows buf_delay and buf_toggle are
stretch rows, and neither is met.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 26

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - Limit
   * - ``delay_fo4_ps`` (ps)
     - 159.6
     - 158.5
     - 100 or less
   * - ``transition_fo4_ps`` (ps)
     - 752
     - 712
     - none
   * - ``toggle_ghz`` (GHz)
     - 0.518
     - 0.583
     - 5 or more

5. Mismatch
===========

The row buf_swing_mismatch holds ``swing_error_pct`` within -15 to 15 % in
each of 30 mismatch samples at tt_1p20V_25C. The samples on the schematic
come from the command below, and every device of the cell, of its drivers and
of efs_bias takes its own mismatch.

::

    signoff sim signoff/efsteer.toml buf_dc --schematic \
        --corner tt_1p20V_25C --samples 30 -j 2

The result is summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Worst sample
     - 68.0 % (sample 1)
   * - Least value
     - -32.6 %
   * - Standard deviation
     - 25.2 %
   * - Samples outside -15 to 15 %
     - 22 of 30

The row is not met. In the worst sample the swing of Z is 0.672 V and the swing
of ZN is 0.465 V, with the tail current 3.3 % above IREF. The load runs at the
edge of triode, so its VSD at the tail current follows its threshold voltage
and the tail current with a large gain. Local threshold mismatch of the 1 um by
0.13 um load, mismatch of the tail against the mirror in efs_bias, and mismatch
of the replica load in efs_bias all appear in the swing amplified. A swing
above VDD/3 also pushes the load deeper into saturation, which makes the
positive errors the largest.

6. Extracted netlists
=====================

The benches were also run on the netlists extracted from the committed layouts
of efs_buf_1 and efs_bias. The DC figures of the two commands below are the
same as those of the schematic in section 4 to the digits of its table, at both
signoff corners and at ss, 1.08 V and -40 C.

::

    signoff sim signoff/efsteer.toml buf_dc --samples 0 -j 2
    signoff sim signoff/efsteer.toml buf_dc \
        --corner ss_1p08V_125C --at temp=-40 --samples 0 -j 2

The transient figures come from the command below, with one run per corner.

::

    signoff sim signoff/efsteer.toml buf_tran -j 2

They are given in the table below. The delay and the transition time are
nearly twice those of the schematic, and the toggle rate is about half.

.. list-table::
   :header-rows: 1
   :widths: 34 20 20 26

   * - Figure
     - tt, 1.20 V, 25 C
     - ss, 1.08 V, 125 C
     - Limit
   * - ``delay_fo4_ps`` (ps)
     - 289.6
     - 297.2
     - 100 or less
   * - ``transition_fo4_ps`` (ps)
     - 1465
     - 1408
     - none
   * - ``toggle_ghz`` (GHz)
     - 0.253
     - 0.288
     - 5 or more

The mismatch samples on the extracted netlists come from the command below.

::

    signoff sim signoff/efsteer.toml buf_dc --corner tt_1p20V_25C \
        --samples 30 -j 2

The result is summarised in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Quantity
     - Value
   * - Worst sample
     - 66.1 % (sample 14)
   * - Least value
     - -27.8 %
   * - Standard deviation
     - 22.6 %
   * - Samples outside -15 to 15 %
     - 17 of 30

The row is not met. In the worst sample the swing of Z is 0.574 V and the
swing of ZN is 0.664 V, with the tail current 5.0 % above IREF.

7. Limits not met
=================

The rows below are not met by the design as sized. The table gives the figures
of sections 4 to 6.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Row
     - Schematic
     - Extracted
     - Limit
   * - buf_swing_mismatch
     - 68.0 % worst of 30, 22 samples outside
     - 66.1 % worst of 30, 17 samples outside
     - -15 to 15 % in every sample
   * - buf_delay (stretch)
     - 159.6 ps at tt, 158.5 ps at ss
     - 289.6 ps at tt, 297.2 ps at ss
     - 100 ps or less
   * - buf_toggle (stretch)
     - 0.518 GHz at tt, 0.583 GHz at ss
     - 0.253 GHz at tt, 0.288 GHz at ss
     - 5 GHz or more

The tail current at ss and -40 C is 10.6 % below IREF on the schematic and on
the extracted netlists, outside the -10 to 10 % of buf_tail. This temperature
is not a signoff corner, so the row is met at the signoff corners. The mirror
device in efs_bias runs at a VDS equal to its VGS, while the tail of the cell
runs at the lower VDS of the two-level stack. The replica tail in efs_bias sees
the same VDS as the cell, so the swing is not affected.

The swing under the 10 mV rail offset is 11.3 % low at tt on the schematic and
on the extracted netlists, within the 15 % limit. A rail offset lowers the tail
VGS, and the load amplifies the current change as in section 5.
