=====================================
efsteer design review: findings table
=====================================

1. Plan review, revision 1
==========================

The findings below come from the design review of revision 1 of the plan
against the requirements, and revision 2 carries their fixes. The table below keeps every finding with its failing case,
its severity, the fix or the reason for none, and the test or run that covers
it in this repository. A finding whose part is not built yet names the row of
``signoff/pending`` that keeps it open. Check names are those of
``signoff run signoff/efsteer.toml``, and spec rows are those of
``signoff/efsteer.limits.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - efs_and2_1 with A = B = 1: the conducting lower device has VDS of
       75 to 83 mV against a VDSAT of 0.26 V, so a saturation rule on the
       lower pair fails by 0.23 V.
     - serious
     - Both stack levels take the same input levels. The lower pair is judged
       by mid-swing gain and VSR, and only the tail keeps a headroom rule.
       Pairs 4 um, tail 8 um by 0.5 um.
     - For efs_buf_1, the spec rows buf_gain_a, buf_vsr and buf_headroom at
       tt_1p20V_25C and ss_1p08V_125C. The AND2 rows stay open with the cell
       (``efsteer:spec:and2_*``, ``library:cell:efs_and2_1``).
   * - R2
     - efs_and2_1 at ss swings 15% below the buffer and a one-level replica,
       because its tail sees a lower VDS. AND2 driving AND2 gives VSR 0.937.
     - serious
     - The replica in efs_bias is a two-level half cell, and efs_buf_1 has an
       always-on lower device (XN0), so every tail sees the replica's VDS.
     - Spec rows buf_swing and buf_vsr (VSR with the input at a two-level
       cell's levels). AND2 rows open with the cell.
   * - R3
     - The 1 um by 0.13 um load is near the triode edge, so a local supply
       drop moves the low level. No load size meets both the tt swing and the
       ss VRFP floor.
     - serious
     - Stated as a property of the design. The grid bounds the rail drop, a
       bench holds swing under a 10 mV rail offset, and the OTA reaches
       0.10 V with a VRFP floor of 0.12 V.
     - Spec rows buf_swing_rail_offset and bias_vrfp (at -40 C and 125 C,
       1.08 V and 1.32 V).
   * - R4
     - The replica loop gain is 3.6 at ss and 8.2 at ff and -40 C, so a loop
       set for 60 degrees at ss keeps about 27 degrees cold and fast.
     - serious
     - Decoupling sized for the cold, fast case. The bias benches sweep
       temperature and supply at each corner. The extracted layout first
       kept 57.45 degrees (tt, one tail, -40 C, 1.32 V), because wiring on
       the replica output added phase. A smaller OTA input pair (0.7 um by
       0.5 um) lowers the OTA's gm and the load on that node.
     - Spec rows bias_phase_margin and bias_settle at 1 and 64 tails over the
       sweep. The ff corner itself is open (``library:corner:ff``).
   * - R5
     - Template of revision 1: gate contacts off the tracks, ring pSD 0.27
       from a tail gate, PMOS pSD enclosure 0.18, no room for the PMOS gate
       contact.
     - serious
     - Rows re-derived from one contact stack. efsteer derives them from the
       deck at run time and refuses a deck that no longer fits.
     - signoff drc of every cell; unit tests ``template rows follow from the
       deck`` and ``a deck value just past the frame's room fails``.
   * - R6
     - A routed block below full utilisation leaves VDD, VBN and VRFP
       continuous only by abutment, so gaps open the routed LVS.
     - serious
     - The flow's power step draws rails and bias tracks along every row and
       straps them on Metal4 through the bands of T13.
     - Not built. ``efsteer:routed`` and ``library:block:routed`` stay on the
       pending list.
   * - R7
     - 64 drive-1 tails in one row fed from the row ends drop 55 mV on VDD
       and 35 mV on VSS mid-row.
     - serious
     - Metal4 straps every 24 sites keep a row segment under 0.3 mA and
       1 mV.
     - The hand calculation waits for the flow's strap pitch
       (``library:block:routed``). The buf_swing_rail_offset row covers the
       cell side.
   * - R8
     - Characterisation at 5 by 5 points over 12 cells needs about
       89 core-minutes, beyond the CI budget on 2 cores.
     - serious
     - One deck per input pin and side state with every point in it, scalar
       constraints first, budget in core-minutes, tables shrink first on
       2 cores.
     - ``efsteer characterise`` prints core-seconds per cell and corner
       (doc/characterisation.rst); CI time of each landing.
   * - R9
     - z3 routing of the demonstrator as one grid-flow problem has about
       865,000 Booleans and gave no answer for 12 nets in 60 s.
     - serious
     - Cells route by track assignment under a resource count. The
       demonstrator routes net by net.
     - ``efsteer cells`` prints the rlimit used by each placement and
       routing (doc/cells.rst); unit test ``two nets that land on one spot
       are unroutable and fail naming the clash``. Demonstrator not built
       (``library:demo:compressor``).
   * - R10
     - The z3 spacing fault can pass unseen, since Act.b binds only between
       separate diffusions in one row.
     - minor
     - The fault loosens Act.b, and a unit test shows that the patched
       placement differs.
     - The ``[[fault]]`` entry of tests/faults/z3_spacing_loosened.patch
       (must fail drc) and unit test ``the planted spacing fault changes the
       placement of efs_buf_1``.
   * - R11
     - A two-level tree of A, B and C alone cannot form MAJ3 for efs_fa_1.
     - minor
     - The adder is three two-level stages.
     - Not built (``library:cell:efs_fa_1``).
   * - R12
     - Verilog written by two steps made a clean rebuild depend on step
       order.
     - minor
     - Only ``efsteer characterise`` writes Verilog.
     - signoff rebuilt check on verilog/*.v.
   * - R13
     - Starting VBN values were too low (0.47 V gives 42.8 uA).
     - minor
     - VBN comes from the mirror and is never typed in.
     - Spec row bias_vbn.
   * - R14
     - A router with Metal1 and Metal2 only could not reach pins behind the
       LEF obstruction.
     - minor
     - Each pin's Metal2 track is free to the top or bottom of the cell and
       open in the LEF (T11).
     - The router's free-column constraint and the signoff lef check. The
       demonstrator build is open (``library:demo:compressor``).
   * - R15
     - A 60 kOhm rppd divider fixes the bias cell's width.
     - minor
     - rhigh divider, with pSD allowed over resistor bodies.
     - signoff drc and lvs of efs_bias.
   * - R16
     - The 71 ps AND2 delay of the plan was the B to Z arc.
     - minor
     - Delay figures removed until measured on extracted cells.
     - Stretch row buf_delay; AND2 rows open with the cell.
   * - R17
     - The AND2 tail had 47 mV of headroom at ss.
     - minor
     - Tail widened to 8 um by 0.5 um.
     - Spec row buf_headroom.

2. Second review of the plan
============================

A second reading of the plan and the specification raised the cases below.
Each was checked against the design as built. The table gives the outcome.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 48

   * - No.
     - Case
     - Outcome
     - Fix, or where it stays open
   * - 1
     - Cells placed one site apart leave the rings' Activ 0.18 apart, below
       Act.b (0.21), and nothing fills the gap.
     - open
     - The case holds for the frame as drawn. The rule (abut, or leave two
       sites or more) is written in doc/template.rst section 4. A filler
       cell and a routed block with a one-site gap are not built, and the
       case stays under ``library:block:routed``.
   * - 2
     - The two VSS rails cannot be joined by metal inside a cell without
       crossing VDD or entering a rail band of T13.
     - fixed
     - T3 now joins the rails inside a cell through the ptap ring's side
       segments, and leaves the metal link to the block's Metal4 straps.
       The signoff configuration declares VSS as joined by the level above.
       No in-cell link exists for a VDD strap to land on.
   * - 3
     - Swing mismatch over 30 samples is first checked after every cell is
       drawn, and the load is small enough that it may fail.
     - open
     - The case holds. The spec row buf_swing_mismatch runs 30 mismatch
       samples of efs_buf_1 with its efs_bias fixture on every signoff run,
       and it fails (figure in section 4). The load sits near saturation, so
       the swing multiplies load and tail mismatch. A load with a
       diode-connected PMOS beside each VRFP device, 0.8 um tails and a
       1.4 um by 0.26 um load met the row on the schematic (worst sample
       -11.35 %, ``signoff sim signoff/efsteer.toml buf_dc --schematic
       --samples 30``), but the diode cuts the replica loop gain when hot,
       and bias_settle then reached 474 ns against 200 ns (``signoff sim
       signoff/efsteer.toml bias_tran --schematic``). That load waits for a
       bias loop that settles with it. The row stands in ``signoff/pending``,
       and a sizing target in ``efsteer size`` is not built
       (``library:sizing:efsteer_size``).

3. Review of the amended template and routing
==============================================

The template of doc/template.rst and the generator of doc/cells.rst change
plan sections 3 and 4.2 to 4.4. They went through a second design review
whose only input was the requirements and the plan with those two pages. The
cases and their outcome are listed below, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 33 9 53

   * - No.
     - Case
     - Severity
     - Outcome and covering test or run
   * - A1
     - Gates tied to VDD and resistor ends on VDD or VSS have no stated route,
       since the pages named no landing for the rails.
     - serious
     - Already handled in the generator, now stated in doc/cells.rst: rail
       nets route through the source columns tied to their rail. Covered by
       signoff lvs of efs_buf_1 (XN0 gate) and efs_bias (replica gates,
       divider ends).
   * - A2
     - The rail bands of T13 were 5 nm too narrow: a strap's via pad on a rail
       lies 0.205 from in-cell Metal2 allowed at the band edge, below Mn.b.
     - serious
     - Fixed. The bands are derived from the rails grown by Mn.b (y < 0.45,
       6.36 < y < 7.08, y > 7.11). Unit test ``template rows follow from the
       deck``; the cells were rebuilt with the new bands.
   * - A3
     - Rows flipped in Y put the NWells 0.84 apart, which meets NW.b only
       while both wells are one net.
     - serious
     - Open for the block. doc/template.rst section 4 states that every row's
       VDD must be joined in metal before DRC. ``library:block:routed``.
   * - A4
     - Two source nets in one lower or upper row would need two straps in a
       band that holds one.
     - serious
     - Already handled: each unit draws its strap only across its own span,
       and units of different source nets keep Act.b apart, so straps never
       nest. Signoff drc of efs_bias, whose lower row holds two source nets.
   * - A5
     - The rhigh body was not stated as an obstacle for placement or for
       stretched bars.
     - serious
     - Already handled and now stated in doc/template.rst section 5: the array
       occupies the three NMOS rows in placement with its SalBlock margin, and
       a stretched bar is Metal1 only and keeps M1.b from resistor heads.
       Signoff drc of efs_bias.
   * - A6
     - Pins sit half a pitch off the kit's Metal2 router tracks.
     - serious
     - Open for the block. doc/template.rst section 4 asks the flow for a
       Metal2 track offset of 0.24. ``library:block:routed``.
   * - A7
     - Risers, same-net stubs and trunks at the outermost track might escape
       the spacing rules; the landing cap can make a routable cell unsat.
     - minor
     - Already handled for risers (in every Metal2 and pin constraint),
       same-net stubs (Mn.b or overlap and a bridge) and trunk ends (Mn.b / 2
       from the sides). The unsat message now names the landing cap. Unit
       test ``two nets that land on one spot are unroutable and fail naming
       the clash``.
   * - A8
     - One-site gaps between cells break Act.b between rings.
     - minor
     - Open, the same as case 1 of section 2. ``library:block:routed``.
   * - A9
     - The VSS join through diffusion leaves LVS blind to a cut VSS rail in a
       block.
     - minor
     - Open for the block, stated in doc/template.rst section 4.
       ``library:block:routed``.
   * - A10
     - A stretched gate bar had no stated side margin.
     - minor
     - Already handled: landings lie on Metal2 tracks, so a bar ends 0.095
       from a side, above M1.b / 2, and GatPoly never stretches. Stated in
       T12.

The review also noted that the placement resource count was far above its
measured use. The default is now 2,000,000 against 79,707 used by efs_bias.

4. Figures of the last full run
===============================

The figures below are the worst values of ``signoff run signoff/efsteer.toml``
in ``.ci/run`` on a clean clone, on the extracted netlists of the committed
layouts, over tt_1p20V_25C and ss_1p08V_125C and each row's sweep.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst
     - Where
     - Limit
     - Status
   * - buf_swing
     - 3.24 %
     - ss
     - -10 to 10 %
     - met
   * - buf_swing_rail_offset
     - -11.26 %
     - tt
     - -15 to 15 %
     - met
   * - buf_gain_a
     - 1.55
     - ss
     - 1.0 or more
     - met
   * - buf_vsr
     - 0.998
     - ss
     - 0.95 or more
     - met
   * - buf_noise_margin
     - 0.166 V
     - ss
     - 0.1 V or more
     - met
   * - buf_tail
     - -4.04 %
     - ss
     - -10 to 10 %
     - met
   * - buf_headroom
     - 84.4 mV
     - ss
     - 50 mV or more
     - met
   * - buf_delay (stretch)
     - 297 ps
     - ss
     - 100 ps or less
     - missed
   * - buf_toggle (stretch)
     - 0.25 GHz
     - tt
     - 5 GHz or more
     - missed
   * - buf_swing_mismatch
     - 66.1 % (17 of 30 outside)
     - tt, sample 14
     - -15 to 15 %
     - missed, pending
   * - bias_vbn
     - 0.422 V
     - tt
     - 0.35 to 0.65 V
     - met
   * - bias_vrfp
     - 0.181 V
     - ss, -40 C, 1.08 V
     - 0.12 to 0.70 V
     - met
   * - bias_supply
     - 83.9 uA
     - tt
     - 200 uA or less
     - met
   * - bias_phase_margin
     - 73.1 degrees
     - tt, 1 tail, -40 C, 1.32 V
     - 60 degrees or more
     - met
   * - bias_settle
     - 174.6 ns
     - ss, 64 tails, -40 C, 1.08 V
     - 200 ns or less
     - met
