=========================================
efs_bias: replica bias for the MCML cells
=========================================

1. Circuit
==========

efs_bias turns a reference current of 50 uA, sunk at IREF, into the two bias
voltages of the MCML cells. VBN sets the tail current of every cell, and VRFP
sets the load gates so that every output swings by VDD/3. One efs_bias serves
up to 64 drive-1 tails. The schematic is ``cells/efs_bias.sp``, and the netlist
``cdl/efs_bias.cdl`` is written from it by ``build/efsteer cdl efs_bias``.

The cell contains five parts.

* Mirror. IREF flows through two rhigh segments in parallel (XRF1, XRF2) into
  the diode-connected device XNM, which has the size of a cell tail. Its gate
  is VBN. The segments only separate the IREF pin from VBN, and they lift the
  IREF pin 0.14 to 0.25 V above VBN (section 4).
* Replica. XNS, XN0, XN1, XP1 and XP3 copy one half of a two-level cell at
  full steering: a tail on VBN, a lower and an upper pair device with their
  gates at VDD, and one load, XP1 on VRFP in parallel with XP3 whose gate is
  at VSS. The replica output is the net ``rep``.
* Reference. Six equal rhigh segments (XR1 to XR6) divide VDD. The tap between
  the second and the third segment from VDD gives VREF = 2/3 VDD, so the
  target swing is VDD/3. The segments are 1 um wide, so the divider draws
  about twice the 24 uA of the first revision.
* Amplifier. A symmetrical current-mirror OTA with an NMOS input pair (XNI1,
  XNI2) and a tail on VBN (XNA) drives VRFP. Its output stage (XPO2, XNO)
  sinks current with VRFP near its low end. The PMOS mirror XPD2 to XPO2 and
  the NMOS mirror XND to XNO are 1:1.
* Decoupling. XCP is a PMOS capacitor from VRFP to VDD, and XCN is an NMOS
  capacitor from VBN to VSS.

The feedback sense is set by the replica. When the replica output rises above
VREF, the swing is too small, so VRFP must rise to weaken the load. The
replica output therefore drives the non-inverting input (XNI2), and VREF drives
the inverting input (XNI1). The loop has one high-impedance node, VRFP, which
carries the dominant pole. XCP sets that pole together with the load gates of
the cells connected to VRFP, and it makes the load gate-source voltage follow
VDD. The next poles are those of the replica output and of the OTA mirrors.
VBN is set by the diode and is not part of the loop.

At power-up VRFP starts near VDD, because XCP couples it to the rising supply.
The replica output then lies far below VREF, and the OTA sinks its full output
current from VRFP until the loop takes over. Started from VSS instead, VRFP is
raised by the OTA in the same way, so the loop converges from either rail.
Without IREF every tail is off and every cell output sits at VDD.

2. Ports
========

The ports are listed below in the order of the subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Port
     - Direction
     - Function
   * - IREF
     - input
     - Reference current, 50 uA sunk from the pin. The pin sits between
       0.459 V (tt, 125 C) and 0.689 V (ss, -40 C) over both signoff corners
       and the temperatures and supplies of row bias_vrfp, on the schematic
       and on the extracted netlist (``signoff sim signoff/efsteer.toml
       bias_dc`` at commit 432b2dd).
   * - VBN
     - output, bias
     - Tail gate voltage for every cell.
   * - VRFP
     - output, bias
     - Load gate voltage for every cell.
   * - VDD
     - power
     - Supply, 1.08 to 1.32 V.
   * - VSS
     - ground
     - Ground.

3. Devices
==========

The device sizes below are the defaults of ``cells/efs_bias.sp``, written by
``efsteer size efs_bias`` (doc/sizing.rst) except the mirror feed, the
divider length and XCN, which the search does not move. W is the total width,
and every finger width is a multiple of 10 nm that fits its row of the
template. The replica's devices take the sizes of the matching devices of
efs_buf_1, and a unit test holds the two schematics to one value.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 10 10 8 10

   * - Instance
     - Part
     - Device
     - W (um)
     - L (um)
     - ng
     - Row
   * - XRF1, XRF2
     - mirror feed
     - rhigh
     - 0.5
     - 2.0
     -
     - res
   * - XNM
     - mirror diode
     - sg13_lv_nmos
     - 20
     - 1
     - 25
     - tail
   * - XNS
     - replica tail
     - sg13_lv_nmos
     - 20
     - 1
     - 25
     - tail
   * - XN0
     - replica lower device
     - sg13_lv_nmos
     - 6
     - 0.13
     - 12
     - lower
   * - XN1
     - replica upper device
     - sg13_lv_nmos
     - 3
     - 0.13
     - 6
     - upper
   * - XP1
     - replica load on VRFP
     - sg13_lv_pmos
     - 2
     - 0.5
     - 4
     - load
   * - XP3
     - replica load, gate at VSS
     - sg13_lv_pmos
     - 1
     - 1
     - 2
     - load
   * - XR1 to XR6
     - divider
     - rhigh
     - 1
     - 2.7
     -
     - res
   * - XNA
     - OTA tail
     - sg13_lv_nmos
     - 2
     - 0.5
     - 4
     - tail
   * - XNI1, XNI2
     - OTA input pair
     - sg13_lv_nmos
     - 6
     - 1
     - 12
     - lower
   * - XPD1, XPD2
     - OTA PMOS diodes
     - sg13_lv_pmos
     - 2
     - 0.5
     - 4
     - load
   * - XPO1
     - OTA PMOS mirror to XND
     - sg13_lv_pmos
     - 2
     - 0.5
     - 4
     - load
   * - XPO2
     - OTA output, pull-up
     - sg13_lv_pmos
     - 2
     - 0.5
     - 4
     - load
   * - XND
     - OTA NMOS diode
     - sg13_lv_nmos
     - 4
     - 2
     - 5
     - tail
   * - XNO
     - OTA output, pull-down
     - sg13_lv_nmos
     - 4
     - 2
     - 5
     - tail
   * - XCP
     - VRFP capacitor
     - sg13_lv_pmos
     - 24
     - 4
     - 30
     - load
   * - XCN
     - VBN capacitor
     - sg13_lv_nmos
     - 4
     - 2
     - 5
     - tail

The OTA's output mirrors are 1:1 (XPO2 as XPD2, XNO as XND), so the output
sources or sinks up to the OTA tail current. By the device ratios the OTA
tail carries about 1/10 of IREF (W/L 4 against 20); this follows from the
widths and was not simulated. The cell draws 113.0 uA at tt and 106.2 uA at
ss without IREF (row bias_supply).

.. note::

   Sections 4 to 8 give the figures of the first revision of the cell, with a
   single PMOS load and the smaller amplifier (commits d301947 and 8942ebb).
   The figures of the re-sized cell are in section 10.

4. Operating point
==================

The bench ``benches/bias_dc.sp`` feeds IREF with an ideal 50 uA source from VDD
and reads the cell supply through a separate source, so the supply current
excludes IREF. The figures below were made for both corners at commit d301947
by ``signoff sim signoff/efsteer.toml bias_dc -j 4`` on the extracted netlists
and by the same command with ``--schematic``, which gave the same figures to
the digits of the table. The slow corner takes the worst-case resistor and
capacitor models (``wcs``), which raise the IREF pin and lower the supply
current against the typical models.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 12 14 14

   * - Corner
     - Temp (C)
     - VDD (V)
     - VBN (V)
     - VRFP (V)
     - Supply (uA)
     - IREF pin (V)
   * - tt
     - 25
     - 1.20
     - 0.422
     - 0.363
     - 83.9
     - 0.593
   * - tt
     - -40
     - 1.08
     - 0.446
     - 0.244
     - 74.2
     - 0.644
   * - tt
     - -40
     - 1.32
     - 0.446
     - 0.471
     - 84.3
     - 0.644
   * - tt
     - 125
     - 1.08
     - 0.382
     - 0.272
     - 86.4
     - 0.517
   * - tt
     - 125
     - 1.32
     - 0.382
     - 0.503
     - 97.1
     - 0.517
   * - ss
     - 125
     - 1.08
     - 0.438
     - 0.198
     - 78.0
     - 0.605
   * - ss
     - -40
     - 1.08
     - 0.501
     - 0.181
     - 67.0
     - 0.746
   * - ss
     - -40
     - 1.32
     - 0.501
     - 0.407
     - 76.5
     - 0.746
   * - ss
     - 125
     - 1.32
     - 0.438
     - 0.427
     - 87.8
     - 0.605

The limits are 0.35 to 0.65 V for VBN, 0.12 to 0.70 V for VRFP and 200 uA for
the supply current. All are met with the least margin on VRFP at ss, -40 C and
1.08 V (0.181 V against 0.12 V).

5. Loop stability
=================

The loop gain T is found without opening the cell. The bench
``benches/bias_ac.sp`` holds two copies of efs_bias, each with its own load of
``tails`` drive-1 cells (one efs_buf_1 instance with ``m={tails}``), and drives
each VRFP with a 1 V AC source through 1 F. In the second copy the replica
output (net ``rep``) is held at AC ground through 1 F, which opens the loop at
the OTA input. The admittance into VRFP of the working copy (Y_dut) and of
the opened copy (Y_open) then obey Y_dut = Y_open (1 + T). The phase margin
is 180 degrees plus the phase of T where the magnitude of T falls through 1.

The load of 64 tails is one efs_buf_1 instance with the multiplier 64, which
puts 64 tails on VBN and 128 load gates on VRFP. The table also gives the
capacitance on VRFP of the opened copy at 10 MHz (``vrfp_pf``). The figures
below were made for both corners by
``signoff sim signoff/efsteer.toml bias_ac --schematic -j 2``.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 10 12 18 18

   * - Corner
     - Tails
     - Temp (C)
     - VDD (V)
     - VRFP (pF)
     - Unity gain (MHz)
     - Phase margin (deg)
   * - tt
     - 1
     - -40
     - 1.08
     - 0.40
     - 50.6
     - 81.7
   * - tt
     - 1
     - -40
     - 1.32
     - 0.40
     - 71.4
     - 77.2
   * - tt
     - 1
     - 125
     - 1.08
     - 0.38
     - 24.6
     - 86.4
   * - tt
     - 1
     - 125
     - 1.32
     - 0.38
     - 36.8
     - 83.1
   * - tt
     - 64
     - -40
     - 1.08
     - 0.78
     - 25.6
     - 85.4
   * - tt
     - 64
     - -40
     - 1.32
     - 0.82
     - 34.2
     - 83.1
   * - tt
     - 64
     - 125
     - 1.08
     - 0.68
     - 13.6
     - 87.8
   * - tt
     - 64
     - 125
     - 1.32
     - 0.72
     - 19.1
     - 85.4
   * - ss
     - 1
     - -40
     - 1.08
     - 0.39
     - 46.5
     - 82.1
   * - ss
     - 1
     - -40
     - 1.32
     - 0.39
     - 65.6
     - 78.0
   * - ss
     - 1
     - 125
     - 1.08
     - 0.37
     - 23.2
     - 86.9
   * - ss
     - 1
     - 125
     - 1.32
     - 0.37
     - 34.3
     - 83.6
   * - ss
     - 64
     - -40
     - 1.08
     - 0.76
     - 23.5
     - 85.7
   * - ss
     - 64
     - -40
     - 1.32
     - 0.80
     - 31.5
     - 83.7
   * - ss
     - 64
     - 125
     - 1.08
     - 0.67
     - 12.8
     - 88.3
   * - ss
     - 64
     - 125
     - 1.32
     - 0.70
     - 17.9
     - 86.0

The limit is 60 degrees. The least margin is 77.2 degrees, at tt, -40 C and
1.32 V with one tail, where the replica gain is highest and VRFP carries the
least capacitance. At the same point the former input pair gave 99.1 MHz and
66.6 degrees in this bench.

6. Settling
===========

The bench ``benches/bias_tran.sp`` ramps VDD and the load cell inputs from zero
in 1 ns, with IREF on from the start, and runs for 1 us with time steps of at
most 1 ns. Two copies of efs_bias
are simulated, each with its own load. The first starts with VRFP free, so it
rises with VDD and settles from the upper rail. The second holds VRFP at VSS
through a switch until 20 ns, so it settles from the lower rail after release.
The settling time is the last moment at which VRFP is more than 1% away from
its settled value, counted from the start of the ramp for the first copy and
from the release at 20.1 ns for the second. Both times are printed as
``settle_ns``. The settled value is the operating point of the same deck,
whose sources carry their final values as DC values with the hold released.
The value at 1 us is printed against it as ``end_error_pct``, and the row
bias_settle_end of ``signoff/efsteer.toml`` holds it within 1 %, so that a
slow drift cannot pass as settled. Before commit 8942ebb the settled value was
the value at 1 us, and the figures of this section and of section 8 were made
that way. On the extracted netlists at commit 8942ebb, ``signoff sim
signoff/efsteer.toml bias_tran -j 4`` with the operating point gives a worst settling time of
174.6 ns (ss, 64 tails, -40 C, 1.08 V), against 174.6 ns before, and every
end error lies within 0.0003 %. The figures below were made for both corners by
``signoff sim signoff/efsteer.toml bias_tran --schematic -j 2``.

.. list-table::
   :header-rows: 1
   :widths: 12 10 10 10 20 20

   * - Corner
     - Tails
     - Temp (C)
     - VDD (V)
     - From upper rail (ns)
     - From lower rail (ns)
   * - tt
     - 1
     - -40
     - 1.08
     - 74.2
     - 37.9
   * - tt
     - 1
     - -40
     - 1.32
     - 60.4
     - 56.2
   * - tt
     - 1
     - 125
     - 1.08
     - 73.4
     - 60.4
   * - tt
     - 1
     - 125
     - 1.32
     - 58.5
     - 69.1
   * - tt
     - 64
     - -40
     - 1.08
     - 115.4
     - 61.9
   * - tt
     - 64
     - -40
     - 1.32
     - 90.9
     - 88.3
   * - tt
     - 64
     - 125
     - 1.08
     - 110.0
     - 97.2
   * - tt
     - 64
     - 125
     - 1.32
     - 84.2
     - 108.6
   * - ss
     - 1
     - -40
     - 1.08
     - 92.7
     - 33.1
   * - ss
     - 1
     - -40
     - 1.32
     - 73.7
     - 53.7
   * - ss
     - 1
     - 125
     - 1.08
     - 89.7
     - 51.8
   * - ss
     - 1
     - 125
     - 1.32
     - 70.2
     - 63.5
   * - ss
     - 64
     - -40
     - 1.08
     - 148.1
     - 55.4
   * - ss
     - 64
     - -40
     - 1.32
     - 113.1
     - 85.0
   * - ss
     - 64
     - 125
     - 1.08
     - 138.2
     - 85.1
   * - ss
     - 64
     - 125
     - 1.32
     - 102.7
     - 100.7

The limit is 200 ns. The longest time is 148.1 ns, at ss, -40 C and 1.08 V with
64 tails, where VRFP has the furthest to fall and the OTA output current
limits the slope.

7. Start-up
===========

The bench ``benches/bias_startup.sp`` starts efs_bias from a dead supply. VDD
rises linearly from 0 V to its corner value in 100 ns, and IREF rises from 0 to
50 uA over the same 100 ns. One or 64 drive-1 tails (efs_buf_1 with ``m``)
load VBN and VRFP, and their inputs rise with VDD to their high and low
levels. The transient starts with every node at 0 V and lasts 600 ns with
time steps of at most 2 ns.

Each source also carries its final value as its DC value, so the operating
point of the same deck gives the settled state of the cell. Settling is
judged against that operating point and not against the end of the run, so
a slow drift cannot pass as settled. The bench prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``vbn_startup_v``, ``vrfp_startup_v``
     - VBN and VRFP at 600 ns
   * - ``vbn_end_error_pct``, ``vrfp_end_error_pct``
     - the same against the operating point
   * - ``vbn_settle_ns``, ``vrfp_settle_ns``
     - last time, from the start of the ramp, at which each is more than 1 %
       from the operating point
   * - ``startup_ns``
     - the later of the two, counted from the end of the ramp, and 0 where
       both settle before the ramp ends
   * - ``feed_v``, ``upper_v``, ``lower_v``, ``rhigh_body_v``
     - rhigh voltages at 600 ns (section 7.1)

The rows of ``signoff/efsteer.toml`` hold VBN and VRFP at 600 ns to the ranges
of bias_vbn and bias_vrfp, both end errors within 1 %, and ``startup_ns`` to
the 200 ns of bias_settle, which counts from power-up in the same way. Each
row runs with 1 and 64 tails at -40, 25 and 125 C at both signoff corners,
with the corner's own supply and resistor models, which makes 12 runs of the
bench a corner.

The figures below were made on the extracted netlists of the committed cells
by ``signoff sim signoff/efsteer.toml bias_startup -j 4`` at commit d301947.
Every end error lies within 0.0003 %, and every row is met.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 10 10 14 14 14

   * - Corner
     - Temp (C)
     - Tails
     - VBN (V)
     - VRFP (V)
     - VBN settles (ns)
     - VRFP settles (ns)
     - ``startup_ns``
   * - tt
     - -40
     - 1
     - 0.446
     - 0.357
     - 93.9
     - 138.2
     - 38.2
   * - tt
     - 25
     - 1
     - 0.422
     - 0.363
     - 95.1
     - 134.3
     - 34.3
   * - tt
     - 125
     - 1
     - 0.382
     - 0.387
     - 96.4
     - 130.1
     - 30.1
   * - tt
     - -40
     - 64
     - 0.446
     - 0.357
     - 189.9
     - 197.3
     - 97.3
   * - tt
     - 25
     - 64
     - 0.422
     - 0.363
     - 184.8
     - 192.2
     - 92.2
   * - tt
     - 125
     - 64
     - 0.382
     - 0.387
     - 177.4
     - 172.6
     - 77.4
   * - ss
     - -40
     - 1
     - 0.501
     - 0.181
     - 93.4
     - 172.4
     - 72.4
   * - ss
     - 25
     - 1
     - 0.478
     - 0.182
     - 94.6
     - 167.0
     - 67.0
   * - ss
     - 125
     - 1
     - 0.438
     - 0.198
     - 96.2
     - 162.7
     - 62.7
   * - ss
     - -40
     - 64
     - 0.501
     - 0.181
     - 97.4
     - 252.0
     - 152.0
   * - ss
     - 25
     - 64
     - 0.478
     - 0.182
     - 228.9
     - 240.1
     - 140.1
   * - ss
     - 125
     - 64
     - 0.438
     - 0.198
     - 214.6
     - 229.2
     - 129.2

The longest start-up is 152.0 ns after the ramp, at ss, -40 C and 1.08 V
with 64 tails. With one tail, VBN is within 1 % shortly before the ramp ends,
since it follows IREF through the diode. With 64 tails the 64 tail gates slow
VBN, and it settles up to 129 ns after the ramp (ss, 25 C), except at ss and
-40 C, where it is within 1 % before the ramp ends. VRFP first rises
with VDD through XCP and is then pulled down by the OTA after the ramp, as in
section 6.

The ideal IREF source drives its current whatever VDD is, so the IREF pin and
VBN lie above VDD early in the ramp, up to about 40 ns at ss and -40 C. A
reference that is supplied from VDD cannot do so, and its own start-up is not
part of this bench.

7.1 Voltage on the rhigh segments
---------------------------------

The kit's rhigh subcircuit in ``resistors_mod.lib`` uses the r3_cmc model
(``rmod_rhigh``). The model compares the voltage from each terminal to the
control node, which is the body terminal and lies at VSS in efs_bias, with its
parameter vmax. Where the voltage is larger, it prints ``WARNING: V(i1,c)
voltage is greater than specified by vmax`` (or ``V(i2,c)`` for the other
terminal). The kit's model card does not set vmax, so the default of the
r3_cmc source, 9.9e9 V, applies. The process specification of the kit
(``libs.doc/doc/SG13G2_os_process_spec.pdf``, section 2.9) rates rhigh only by
current density, 0.6 mA/um for 11 years at 105 C, and gives no voltage
rating. The warning therefore marks no physical limit.

The warning is printed during the operating point analysis of bias_dc. The
first Newton attempt starts with every node at 0 V, where XNM is off, so the
50 uA into IREF finds almost no conductance to VSS. In that attempt the
terminals of XRF1 and XRF2 pass 9.9e9 V against VSS, and both segments print
the warning. The attempt fails, and ngspice continues with dynamic gmin
stepping, which converges without a warning. With
the option ``noopiter`` added to the deck, ngspice skips the first attempt and
starts with gmin stepping. The warning then does not appear, and the operating
point is the same. The runs of
``signoff sim signoff/efsteer.toml bias_dc --schematic --at temp=-40,25,125 --at vdd=1.08,1.2,1.32 -j 2``
at commit 7f429af print the warning at ss, 25 C, 1.08 and 1.32 V and at tt,
-40 C, 1.20 and 1.32 V. On the extracted netlists the same command without
``--schematic`` prints it at ss, 25 C, 1.20 and 1.32 V and at tt, -40 C at
every supply, where it names divider segments as well. At ss, -40 C and
1.08 V, the first attempt ends on a singular matrix at node iref on both
netlists, and no vmax warning is printed. The noopiter run was made on the
extracted deck of tt, -40 C and 1.32 V.

The start-up bench prints the voltage at 600 ns end to end of the feed
segments (``feed_v``, for XRF1 and XRF2 in parallel) and of the divider
segments above and below VREF (``upper_v`` for XR1 and XR2, ``lower_v`` for
XR3 to XR6). The divider taps other than VREF carry no label in the layout, so
each group is read as a whole and its voltage is shared by its equal segments
in series. The largest voltage of a segment terminal against VSS, which is the
voltage that the model compares with vmax, is printed as ``rhigh_body_v``. No
start-up run printed the warning, on either netlist.

The table below gives the feed voltage and the largest segment voltage at
three supplies. It was made at commit 7f429af, with the bench of that commit,
by ``signoff sim signoff/efsteer.toml bias_startup --at temp=-40,25,125 --at
vdd=1.08,1.2,1.32 -j 2`` on the schematic (``--schematic``) and on the
extracted netlists, which agree to the digits of the table. The cells have
not changed since, and the runs at the signoff supplies of commit d301947
(section 7) give the same feed voltages. The feed voltage does not depend on
VDD. Both divider groups carry VDD/6 a segment, which is 0.180, 0.200 and
0.220 V at the three supplies, at every corner and temperature on both
netlists.

.. list-table::
   :header-rows: 1
   :widths: 12 12 16 20 20 20

   * - Corner
     - Temp (C)
     - XRF1, XRF2 (V)
     - Largest at 1.08 V (V)
     - Largest at 1.20 V (V)
     - Largest at 1.32 V (V)
   * - tt
     - -40
     - 0.198
     - 0.198
     - 0.200
     - 0.220
   * - tt
     - 25
     - 0.171
     - 0.180
     - 0.200
     - 0.220
   * - tt
     - 125
     - 0.135
     - 0.180
     - 0.200
     - 0.220
   * - ss
     - -40
     - 0.245
     - 0.245
     - 0.245
     - 0.245
   * - ss
     - 25
     - 0.211
     - 0.211
     - 0.211
     - 0.220
   * - ss
     - 125
     - 0.167
     - 0.180
     - 0.200
     - 0.220

The largest segment voltage is 0.245 V, on XRF1 and XRF2 at ss and -40 C,
where the worst-case rhigh sheet resistance and the negative temperature
coefficient meet. ``rhigh_body_v`` equals VDD in every run, at the VDD end of
XR1. Since the kit gives no voltage rating for rhigh, no row holds these
figures, and they are printed for the record. The rating that the kit does
give is a current density. XRF1 and XRF2 share IREF, so each carries 25 uA in
a width of 0.5 um (0.05 mA/um), and the divider carries about 24 uA at
1.20 V. Both lie about twelve times below 0.6 mA/um. That rating is stated
for 105 C, and the slow corner runs at 125 C, where no rating is given.

8. Extracted netlists
=====================

The benches were also run on the netlists extracted from the committed layouts
of efs_bias and efs_buf_1. The command
``signoff sim signoff/efsteer.toml bias_dc -j 2`` gives the same operating
point as the schematic to the digits of the table in section 4, for both
corners and every temperature and supply of that table. The loop and
settling figures below were made for both corners by
``signoff sim signoff/efsteer.toml bias_ac -j 2`` and
``signoff sim signoff/efsteer.toml bias_tran -j 2``.

.. list-table::
   :header-rows: 1
   :widths: 8 7 8 8 10 13 13 15 15

   * - Corner
     - Tails
     - Temp (C)
     - VDD (V)
     - VRFP (pF)
     - Unity gain (MHz)
     - Phase margin (deg)
     - Settling from upper rail (ns)
     - Settling from lower rail (ns)
   * - tt
     - 1
     - -40
     - 1.08
     - 0.41
     - 48.2
     - 78.8
     - 76.4
     - 39.2
   * - tt
     - 1
     - -40
     - 1.32
     - 0.42
     - 67.7
     - 73.0
     - 62.4
     - 58.3
   * - tt
     - 1
     - 125
     - 1.08
     - 0.40
     - 23.4
     - 85.0
     - 75.0
     - 62.7
   * - tt
     - 1
     - 125
     - 1.32
     - 0.40
     - 35.1
     - 80.6
     - 59.1
     - 71.8
   * - tt
     - 64
     - -40
     - 1.08
     - 0.91
     - 21.7
     - 84.0
     - 132.6
     - 70.4
   * - tt
     - 64
     - -40
     - 1.32
     - 0.96
     - 28.5
     - 81.4
     - 115.9
     - 100.8
   * - tt
     - 64
     - 125
     - 1.08
     - 0.80
     - 11.5
     - 86.8
     - 119.9
     - 111.7
   * - tt
     - 64
     - 125
     - 1.32
     - 0.85
     - 16.0
     - 83.7
     - 108.2
     - 124.7
   * - ss
     - 1
     - -40
     - 1.08
     - 0.40
     - 44.3
     - 79.3
     - 96.3
     - 34.2
   * - ss
     - 1
     - -40
     - 1.32
     - 0.40
     - 62.2
     - 73.9
     - 76.6
     - 55.8
   * - ss
     - 1
     - 125
     - 1.08
     - 0.39
     - 22.2
     - 85.3
     - 92.5
     - 53.8
   * - ss
     - 1
     - 125
     - 1.32
     - 0.39
     - 32.6
     - 81.2
     - 71.3
     - 66.0
   * - ss
     - 64
     - -40
     - 1.08
     - 0.90
     - 19.8
     - 84.5
     - 174.7
     - 63.6
   * - ss
     - 64
     - -40
     - 1.32
     - 0.95
     - 26.1
     - 82.1
     - 140.0
     - 97.7
   * - ss
     - 64
     - 125
     - 1.08
     - 0.79
     - 10.8
     - 87.4
     - 156.1
     - 98.6
   * - ss
     - 64
     - 125
     - 1.32
     - 0.84
     - 14.9
     - 84.6
     - 115.5
     - 116.6

The least phase margin is 73.0 degrees, at tt, -40 C and 1.32 V with one tail,
which is 4.1 degrees below the schematic. The longest settling time is
174.7 ns, at ss, -40 C and 1.08 V with 64 tails, against 148.1 ns on the
schematic. VRFP carries 0.12 to 0.15 pF more than on the schematic with 64
tails and 0.02 pF more with one tail, so the limited OTA output current takes
longer to pull VRFP down from the upper rail. Both rows are met with the
limits of 60 degrees and 200 ns.

9. Open points
==============

Every row of the specification that applies to efs_bias is met on the
schematic and on the extracted netlist at both signoff corners. The points
below remain open.

* The fast corner (ff, 1.32 V, -40 C), where the replica gain is highest, is
  not a signoff corner, and the benches do not run there.
* The replica error (replica output against VREF) is not a row of the
  specification. It shows in the swing rows of the cells that efs_bias biases.
* The divider taps other than VREF carry no label in the layout, so the
  start-up bench reads the divider of the extracted netlist in two groups
  (section 7.1) and cannot show one segment on its own.

10. Re-sized cell
=================

The figures below come from ``signoff run signoff/efsteer.toml`` at commit
a5dcd6b on this machine, on the extracted netlists, over tt_1p20V_25C and
ss_1p08V_125C and each row's sweep.

.. list-table::
   :header-rows: 1
   :widths: 26 18 36 20

   * - Row
     - Worst
     - Where
     - Limit
   * - bias_vbn
     - 0.367 V
     - tt
     - 0.35 to 0.65 V
   * - bias_vrfp
     - 0.191 and 0.652 V
     - ss, 125 C, 1.08 V; tt, -40 C, 1.32 V
     - 0.12 to 0.70 V
   * - bias_supply
     - 113.0 uA
     - tt
     - 200 uA or less
   * - bias_phase_margin
     - 60.38 degrees
     - ss, one tail, -40 C, 1.08 V
     - 60 degrees or more
   * - bias_settle
     - 367.0 ns
     - ss, 64 tails, -40 C, 1.32 V
     - 200 ns or less (not met)
   * - bias_settle_end
     - 0.0002 %
     - ss, one tail, 125 C, 1.08 V
     - -1 to 1 %
   * - bias_startup_vbn
     - 0.324 V
     - tt, 64 tails, 125 C
     - 0.35 to 0.65 V (not met)
   * - bias_startup_vrfp
     - 0.191 and 0.497 V
     - ss, one tail, 125 C; tt, 64 tails, -40 C
     - 0.12 to 0.70 V
   * - bias_startup_settle
     - 347.2 ns
     - ss, 64 tails, 125 C
     - 200 ns or less (not met)

Settling with 64 tails is slower than before, because the trimmed loads are
larger (2 by 0.5 um against 1 by 0.13 um) and load VRFP more, and because the
loop has the least gain where the trimmed loads carry the least current.
VBN at 125 C falls below 0.35 V because of the wider tail. The three rows
stand in ``signoff/pending`` (doc/sizing.rst sections 5 and 7).

