=============================
efsteer cell characterisation
=============================

1. Method
=========

``efsteer characterise`` writes one Liberty library per signoff corner
(``lib/efsteer_CORNER.lib``) and one Verilog model per cell
(``verilog/CELL.v``). It simulates the netlists that ``signoff extract``
writes to ``build/extracted``, with ngspice and the kit's device models, and
it reads everything else from the project's files.

The inputs of the command are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - File
     - Use
   * - ``signoff/efsteer.toml`` and the limits file it includes
     - corners (name, process, vdd, temp), kit, and for each cell its
       ``legal`` expression, ``bias``, ``fixture`` and pin ``levels``
   * - ``cells/CELL.toml``
     - ports in order, pin directions and uses, Liberty functions on the true
       pins, complement pins
   * - ``build/extracted/CELL.spice``
     - the cell's netlist, and those of the cells its fixture instantiates
   * - ``lef/CELL.lef``
     - cell area, from ``SIZE w BY h``
   * - ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice``
     - ``cornerMOSlv.lib`` (section ``mos_tt`` or ``mos_ss``), ``cornerRES.lib``
       and ``cornerCAP.lib`` (the corner's ``res`` and ``cap``: ``typ`` at
       tt_1p20V_25C, ``wcs`` at ss_1p08V_125C), and the kit's ``.spiceinit``

The options of the command are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Option
     - Meaning
   * - ``CELL ...``
     - cells to simulate (default: all of ``cells/*.toml``)
   * - ``--corner NAME ...``
     - corners of the configuration (default: all)
   * - ``--jobs N``
     - ngspice processes at once (default: the core count)
   * - ``--points N``
     - slews and loads of each table, 2 to 9 (default: 5)
   * - ``--extracted DIR``
     - folder of the extracted netlists (default: ``build/extracted``)
   * - ``--config FILE``
     - signoff configuration (default: ``signoff/efsteer.toml``)
   * - ``--lib-dir DIR``, ``--verilog-dir DIR``
     - folders written (default: ``lib`` and ``verilog``)
   * - ``--max-step T``
     - largest ngspice time step, for accuracy checks

A missing file, corner, cell description, netlist, LEF or ngspice stops the
command with the missing item named. The kit named in the configuration must
be ``ihp-sg13g2``.

Each cell is simulated in a rig that places the cell behind a 0 V source on
each port. Power and ground ports are held at the corner's vdd and at 0 V.
Ports that the configuration's ``bias`` sets to ``open`` are driven only by
the fixture, which is the fixture text of the configuration. The rig sets
``.param vdd`` to the corner's supply, so a fixture line may use ``{vdd}``.
For the logic cells the fixture is the extracted ``efs_bias`` fed by an ideal
IREF of 50 uA, and both the bias cell and IREF draw from a second source at
``{vdd}`` (node ``VDDB``), not from the cell's VDD source. The fixture of
``efs_bias`` itself is the same text without the ``efs_bias`` instance.

The bias cell has its own source in every rig because ``signoff run`` takes
a cell's leakage and switching energy from all the sources of its rig. One
efs_bias serves up to 64 tails in a block, so its 160 uW or so belongs to no
single cell. On the cell's VDD source it was counted in every logic cell's
leakage and failed the arcs check (222.3 uW against the cell's own 61.5 uW
at tt, in ``signoff run signoff/efsteer.toml`` on commit a6fffa6). On a source of its own, the cell's source carries the cell's current
only, and the Liberty figures and signoff's rig measure the same quantity.
The bias cell's own supply current is a row of its own (``bias_supply``).

Output loads are capacitors to ground, and both outputs of a pair carry the
table's load.

Inputs switch as differential pairs. A true pin (one named in a function) and
its complement ramp in opposite directions at the same time, between the
levels that the configuration gives for each pin (``vdd - vdd/3`` to ``vdd``
for the present cells). The ramp is straight, and lasts the table slew
divided by the slew thresholds' span (0.6). The other true pins stand at one
legal combination of levels, the side state.

One ngspice deck covers one true pin and one side state. It holds all slew
and load points of the table, and before each transient it changes the PWL
sources and the load capacitors with ``alter``, so the start-up of ngspice and
the reading of the models are paid once per deck. Each point runs two
transients, one for the rising and one for the falling input, and each starts
from the DC operating point of the state before its edge. The simulator
options are ``method=gear reltol=1e-4 chgtol=1e-16 trtol=0.5``, with the time
step bounded by a twentieth of the settle time of section 3. A side state in
which no output switches is run at the lightest load only, for the energy of
the input pin.

Two further decks run per cell and corner. The first takes the DC operating
point of each legal input state and prints the static power and the output
levels. The second runs a small-signal analysis at 10 MHz for each input pin
that does not switch as a pair (the bias pins of the logic cells and the IREF
pin of ``efs_bias``).

2. Thresholds and levels
========================

The library states the thresholds below, which apply to rising and falling
edges alike.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Threshold
     - Value
     - Taken on
   * - ``input_threshold_pct``
     - 50
     - the input pin's configured levels
   * - ``output_threshold_pct``
     - 50
     - the output's level before and after the edge
   * - ``slew_lower_threshold_pct``, ``slew_upper_threshold_pct``
     - 20, 80
     - the same levels as the pin's delay threshold
   * - ``slew_derate_from_library``
     - 1
     -

An input threshold is a share of the input's configured swing. At tt the
input crosses its 50 % point at 1.0 V, halfway through its ramp. An output's
levels are those it holds before the edge (the operating point) and at the
end of its window, so the 50 % point of an output that swings from 1.2 V to
0.8 V is 1.0 V. Delay runs from the input's crossing to the output's last
crossing of its 50 % point. Transition is the time between the last crossings
of the 20 % and 80 % points.

These definitions follow the way ``signoff run`` simulates arcs again. Its
rig takes an input pin's rails from the configured ``levels`` and applies the
library's thresholds to them. For an output with configured levels, it takes
the first and last sample of its run as the levels. It also measures on the
full supply (0 V to vdd), whose 50 % point an MCML output does not reach, so
that measure yields nothing. With no driver waveform
in the library it drives a straight ramp whose slew between the library's
slew thresholds is the table index, centred on the input threshold. The
configured output levels (highest 0, lowest 1) are bounds for the logic check
and are not used as thresholds.

In the rig the complement pin ramps against its true pin and crosses its
50 % point at the same instant, so its arcs take the tables of the true pin
with the opposite sense. This holds only with a 50 % input threshold. Behind a
real driver the two pins cross apart, because an MCML output rises faster
than it falls. A timer that takes the arcs of both pins then places late paths
later and early paths earlier than the cells switch.

3. Table indices
================

The tables are indexed by input slew and output load, in geometric steps
rounded to two digits. The default grid is 5 by 5, and ``--points N`` (2 to
9) sets another.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Points
     - Slew (ps)
     - Load (fF)
   * - 5
     - 10, 28, 80, 230, 640
     - 2, 4.8, 11, 27, 64
   * - 3
     - 10, 80, 640
     - 2, 11, 64
   * - 2
     - 10, 640
     - 2, 64

The slews cover the transitions that the cells produce up to about 27 fF,
from 35 ps (rising, 2 fF) to 750 ps (falling, 27 fF). At 64 fF the falling
transition reaches 1.65 ns, beyond the last slew, where a timer extrapolates.
The falling edge ends on a slow tail, since the load device is in saturation
at the low level. One input of an MCML cell is about 6 fF, so the loads span
one input to about ten inputs with wiring. ``max_capacitance`` is the largest
load.

Each edge is given a settle time of 2 ns plus 0.5 ns for each fF of load. The
measurement fails if the output moves by less than a quarter of the input
swing, if it does not cross a threshold, if it goes against its function, or
if it still moves by more than 0.5 % of its swing in the last fifth of its
window. The largest late movement seen on the stand-in of section 6 was
0.05 %, at 640 ps and 4.8 fF, where the output still drifts slowly after the
edge.

Where a pin switches an output in several side states, each table entry takes
the slowest of them, and the arc is ``non_unate`` if the senses differ.

4. Capacitance, energy and static power
=======================================

The figures other than timing are defined as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``capacitance`` of a switching input
     - charge that the pin's source delivers over the edge, less its current
       at the end of the window, over the pin's configured swing; the mean of
       all points and edges, with ``rise_capacitance`` and
       ``fall_capacitance`` the means of each edge of the pin
   * - ``capacitance`` of another input
     - imaginary part of the pin's small-signal admittance at 10 MHz over
       2 pi f, at the operating point of the first legal state
   * - output ``internal_power``
     - energy that the fixed supplies deliver over the edge, less their
       current at the end of the window, shared evenly among the outputs that
       switch, less 0.5 C vdd squared for the load on that output
   * - input ``internal_power``
     - the supplies' energy for an edge that switches no output, with the
       side state as its ``when``
   * - ``leakage_power``
     - sum over the cell's ports of port voltage times the current into the
       port, at the operating point of each legal state, with the state as its
       ``when``; ``cell_leakage_power`` is their mean

The supplies' energy is that of the cell's own VDD and VSS sources. The
fixture draws from its own source (section 1), so its current stays out of
the cell's energy, as in the rig of ``signoff run``.
An MCML cell draws an almost constant current, so the supplies deliver little
energy beyond it (0.04 fJ per edge on the stand-in ``efs_buf_1`` at 10 ps and
2 fF). A power tool adds 0.5 C vdd squared per output edge, so the output's
internal power is negative, and the sum that the tool forms equals the energy
that the supplies deliver.

The static power of an MCML cell is its tail current times vdd (61.5 uW for
``efs_buf_1`` at tt on the extracted netlist). Only the cell's ports count,
the bias ports included, and the fixture does not.

5. Library form
===============

Each library holds all cells of ``cells/*.toml`` in the units below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Unit
   * - time
     - 1 ns
   * - capacitance
     - 1 fF
   * - energy
     - 1 fF times 1 V squared (1 fJ)
   * - static power
     - 1 nW

The header states ``nom_voltage``, ``nom_temperature``, one operating
condition named after the corner, the thresholds of section 2 and a
``voltage_map`` for each power and ground port. Power and ground ports are
``pg_pin`` groups, and each other port is a ``pin`` with the direction of
its cell description. All cells are marked ``dont_use``, since the cells take
complementary inputs that synthesis does not provide.

``efs_bias`` has no function. Its library entry holds its area, its static
power, the pins ``IREF`` (input, with its small-signal capacitance), ``VBN``
and ``VRFP`` (outputs) and its ``pg_pin`` groups, and no timing or power
group. OpenSTA and Yosys read this form with no warning. The unit test
``an RC cell characterises to its closed forms`` runs ``sta`` and ``yosys -p
"read_liberty -lib FILE"`` on a library of that form and fails on any
complaint.

A cell whose extracted netlist holds nothing but capacitors, such as a
filler, is not simulated. Its library entry holds its area, ``dont_use``,
``dont_touch``, ``is_filler_cell`` and its ``pg_pin`` groups. Its bias ports
are not in the library, and its signoff entry gives them as ``open``. A cell
with a Liberty function and no device in its netlist stops the run.

The Verilog model of a logic cell assigns each output its Liberty function of
the true pins while each pair is complementary, and ``x`` otherwise. Its
``specify`` block gives each arc the entry at the middle slew and the middle
load of the typical corner's tables, rounded to 1 ps. ``efs_bias`` and the
fillers are modules with their ports and no logic. Each generated file names its generator in its
first line.

6. Pool and core-seconds
========================

The decks of all chosen cells and corners go to one pool. Its size is the
core count, or ``--jobs``. Each worker runs one ngspice process at a time
(``ngspice -b``, with ``OMP_NUM_THREADS=1`` and ``set num_threads=1``) in the
folder ``build/characterise/WORKER``, into which the kit's ``.spiceinit`` is
copied. Results of each cell and corner are kept in
``build/characterise/results``, so that a run of some cells writes libraries
that hold the others too. A result whose inputs have changed is refused.

The command prints the core-seconds (user and system time of the ngspice
processes, from ``wait4``) of each cell and corner, and the wall time. The
figures below were measured on the extracted netlists of the committed
layouts at commit 222c76b, with ``build/efsteer characterise --jobs 2
--points N`` for N of 2, 3 and 5, one run after another on two cores of an
otherwise busy machine. The figures vary by about 15 % from run to run.

.. list-table::
   :header-rows: 1
   :widths: 16 22 20 20 22

   * - Points
     - Corner
     - efs_bias (s)
     - efs_buf_1 (s)
     - Wall, 2 workers (s)
   * - 5 by 5
     - tt_1p20V_25C
     - 1.2
     - 45.5
     - 46.2 for both corners
   * - 5 by 5
     - ss_1p08V_125C
     - 1.3
     - 43.5
     -
   * - 3 by 3
     - tt_1p20V_25C
     - 1.0
     - 17.5
     - 18.5 for both corners
   * - 3 by 3
     - ss_1p08V_125C
     - 1.1
     - 16.9
     -
   * - 2 by 2
     - tt_1p20V_25C
     - 1.0
     - 8.6
     - 13.4 for both corners
   * - 2 by 2
     - ss_1p08V_125C
     - 1.1
     - 8.7
     -

The 5 by 5 run took 91.5 core-seconds in all. One cell of this kind costs
under a core-minute for both corners, so CI keeps the 5 by 5 tables on 2
cores.

7. Accuracy and hand comparison
===============================

The unit test ``an RC cell characterises to its closed forms`` runs the whole
command, with the same rig, decks, parser and measures, on the cells of
``tests/cases/characterise`` at ``--points 2``. Their figures have closed
forms, which the test compares as listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Figure
     - Closed form
     - Bound
   * - delay and transition of ``efs_rc_test``
     - a straight ramp into one RC section (10 kOhm into 5 fF plus the load
       for Z, 20 kOhm into 3 fF plus the load for ZN)
     - 1 %
   * - delay and transition of ``efs_rc_and2``
     - a step into 10 kOhm and 5 fF plus the load, 0.693 and 1.386 time
       constants, when the other input is high
     - 2 %
   * - capacitance of A and AN
     - 9 fF and 7 fF plus the load
     - 1 %
   * - output energy
     - plus or minus 2 fF times 0.4 V times vdd from the capacitor between
       VDD and Z, halved, less 0.5 C vdd squared
     - 0.01 fJ
   * - input energy of ``efs_rc_and2``
     - plus or minus 1 fF times 0.4 V times vdd when B is low
     - 0.005 fJ
   * - static power
     - vdd squared over 100 kOhm; for ``efs_rc_bias`` the two dividers plus
       20 uA into 10 kOhm
     - 0.1 %
   * - small-signal capacitance
     - 3 fF, 5 fF and 30 fF across the bias pins
     - 0.1 %

The delays and transitions of ``efs_rc_test`` came within 0.5 % of the closed
form. The ideal AND2 stage switches within a few picoseconds, which the
default time step resolves to about 1.1 %. With ``--max-step 0.5p`` the same
cell came within 0.55 %, the remainder being the width of its switching
function. A second test (``an output that moves against its function fails``)
describes the RC cell with its outputs exchanged and must fail.

On the extracted ``efs_buf_1`` at commit 222c76b, the tables of
``build/efsteer characterise --corner tt_1p20V_25C --jobs 1 --points 3`` were
compared with those of the same command with ``--max-step 1p``, which took
755 core-seconds against 20. The largest differences over both arcs and both
outputs are listed below, with the largest share taken over entries of 20 ps
or more.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Table
     - Largest difference
     - Largest share
   * - ``cell_rise``
     - 0.5 ps
     - 1.0 %
   * - ``rise_transition``
     - 1.5 ps
     - 0.3 %
   * - ``cell_fall``
     - 1.9 ps
     - 0.3 %
   * - ``fall_transition``
     - 3.7 ps of 1.70 ns
     - 0.2 %

The static power of ``efs_buf_1`` is its tail current times the supply, and
the bench ``buf_dc`` measures that current on its own (``tail_error_pct``). On
the extracted netlist at ss_1p08V_125C the bench gives a tail current 4.04 %
below 50 uA, which is 51.82 uW at 1.08 V; the Liberty figure is 51.82 uW
(``lib/efsteer_ss_1p08V_125C.lib``). Both come from ``.ci/run`` on a clean
clone of commit c4481c4, the bench figure from its ``signoff run`` and the
Liberty figure from its ``efsteer characterise``, which rebuilt the committed
library. The two agree within 0.1 %, where a factor of two or a wrong supply
would show at once.

8. Not done
===========

The items below are not done or not met. The libraries and Verilog models in
``lib`` and ``verilog`` are written from the extracted netlists of the
committed layouts, and the figures of sections 6 and 7 that say so were run on
them.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - State
   * - ff_1p32V_m40C
     - not characterised; it is a release 2 corner and is not in the
       configuration
   * - sequential cells
     - a function that names anything but input pins stops the command, so
       ``efs_latch_1`` and ``efs_dff_1`` have no setup, hold or minimum pulse
       width yet
   * - small-signal capacitance of ``IREF``
     - ``IREF`` feeds a resistor and a large capacitor, so its figure depends
       on the frequency; it is stated at 10 MHz
   * - when-conditioned arcs
     - a pin that switches an output in several side states gets one arc with
       the slowest entries, and no arc per side state
