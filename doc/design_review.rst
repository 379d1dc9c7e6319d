.. ---------------------------------------------------------------------------
.. design_review.rst    failing cases of the plan and their fixes
.. ---------------------------------------------------------------------------

===============
Design Review
===============

1. Cases
========

Each case below is a way in which the design, as first planned, fails. Rows 1
to 8 come from the review of the plan before any design work. Rows 9 to 13 come
from a second review of the plan, and each was run in the shortest simulation
that shows it where the part exists. Rows 14 to 16 come from the review of the
plan as revised after the first landing. Rows 17 and 18 were found while
``odrv`` was signed off, row 19 while ``hdff_x1`` was characterised, and rows
20 to 23 while ``odrv`` was characterised, row 24 while ``rclamp`` was
compared with the kit's clamp, rows 25 and 26 while the row cells were
completed and ``chain`` was routed, and rows 27 to 29 while the supply wiring
of ``rclamp`` was repaired. Rows 30 and 31 were found when the disable arcs of
``odrv`` were simulated a second time, rows 38 to 42 while the pad noise margin
of ``odrv_dmin`` was compared with its hand model, and rows 43 to 48 while the
block cells were put on the row grid and ``chain`` was routed with its own
driver; rows 43 and 44 carry cases 14 and 13 of the third review of the plan.
Rows 49 and 50 were found while characterisation was brought within its share
of the CI budget.
Rows 51 to 54 were found while the bond pad, the seal ring and PAD on
TopMetal2 were drawn and judged, and row 55 is the die-configuration case of
the third review of the plan. The
table gives the failing case, its
severity, the fix or the reason for none, and the test or run that covers it.
A row whose part is not built yet names the part and its row in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 34 24

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - An ``htap`` that pulls its layers back on its outer half leaves an
       abutted ``hinv_x2`` with no NWell (NW.e1) and no ThickGateOx (TGO.a)
       beyond its ntap1 bar, and as a two-site end cap cannot meet NW.e1 and
       Cnt.c at once.
     - high
     - Every row cell, ``htap`` included, runs NWell, pSD, ThickGateOx, rails
       and bars to both side edges. A separate end cap ``hend`` sets back only
       its bar Activ on the outer side (0.62 µm for ntap1, 0.27 µm for ptap1),
       and the set-backs are rule-table entries.
     - signoff ``drc`` of each cell between end caps and signoff ``abutment``
       of ``hinv_x2``, ``htap`` and ``hend`` in every pair and flip, both
       passing since the first run of 2026-12-19.
   * - 2
     - On two cores, pooled ngspice and DRC stages take four times their
       eight-core wall time, and the first plan's 52 minutes become about
       166.
     - high
     - Pooled stages are budgeted in core-minutes (80 in all since the
       revision, row 16). ``.ci/run`` prints each stage's wall and CPU time
       and the projected two-core total.
     - ``tools/stage_report`` at the end of every ``.ci/run``, which shows
       the extraction and characterisation stages since ``hinv_x2`` was
       characterised. The block stages come with their issues.
   * - 3
     - A ptap1 bar whose pSD equals its Activ is 0.30 µm wide (pSD.a),
       encloses the Activ by 0 (pSD.c1) and the contact by 0.07 µm (Cnt.g2),
       in every row cell.
     - medium
     - The bar pSD spans y −0.18 to 0.18 µm. The NMOS Activ at 0.58 µm and
       the PMOS-region pSD edge at 4.86 µm then meet pSD.j1, pSD.i1 and
       pSD.d1 exactly.
     - signoff ``drc`` and ``abutment``, passing.
   * - 4
     - A loader that takes rule names from the kit's documentation tables
       refuses NW.c1, NW.e1, Pad.eR and the per-layer Pad.fR and Seal.a
       names, so the template itself cannot load.
     - medium
     - Accepted names are the ones that the kit's KLayout decks report, the
       maximal deck included, with Ruby-built names (M#{n}.a) taken as
       patterns. A recommended rule that no deck checks carries
       ``checked: false``. The loader never compares values with minimums.
     - ``tests/test_rules.py`` (the real table loads, NW.e1, Pad.fR_TM1,
       M2.a, ``nokit`` refused) and the ``rule_below`` fault, caught by
       signoff ``drc`` (Gat.a3).
   * - 5
     - With ``odrv_dmin`` tristated, the reverse channel carries over half the
       current at every height of the noise sweep, so a junction-only hand
       model holds at no height. The overshoot started at 3.3 V where ss is
       3.0 V.
     - high
     - Two-path hand model (drain junction and reverse channel) in series with
       the extracted drain resistance and 50 Ω. Overshoot starts at the
       corner's supply. Misses are listed.
     - Not built yet (``plan:study:noise_margin``, ``plan:study:hand_models``).
   * - 6
     - ``odrv`` was sized with currents at L = 0.45 and 0.40 µm while drawn at
       0.60 µm, so the PMOS sources 77 % of the sink and the ss sink misses
       20 mA at 3.0 V.
     - high
     - Currents per µm at both lengths and supplies. The PMOS has twice the
       fingers at 1.55 W, giving 80 and 248 µm. The current bench feeds 3.3 V
       at both corners.
     - The drawn widths of all three variants: signoff ``lvs`` against
       schematics written from the finger count and width, and the
       ``finger_short`` fault, caught by lvs. The currents are not built yet
       (``plan:study:odrv_datasheet``).
   * - 7
     - A block holding both the ring and the chain oscillates through every
       transient, and 96 clock cycles cost about 19 core-minutes.
     - high
     - Two blocks, ``chain`` and ``ring``. The pattern test runs 48 bits on
       the chain alone.
     - Not built yet (``plan:block:chain``, ``plan:block:ring``,
       ``plan:study:chain_pattern``).
   * - 8
     - Subtracting the load's C·V² from every transition makes a falling
       ``hinv_x2`` entry about −300 fJ at 30 fF.
     - medium
     - C·V² is subtracted only where the supply charges the load (rising
       output, ``odrv`` enabled high). Leakage is subtracted on both edges.
     - The ``arcs`` check of signoff compares the sum of the rise and fall
       energy of ``hinv_x2`` with ngspice at both corners, passing on
       2026-12-19. ``tests/test_hand_energy.py`` compares the rise and fall
       entries at 0.05 ns and 30 fF (tt) with a hand sum of the wiring,
       junction and overlap capacitances and the simulated charge of the
       device that turns off (ratios 1.08 and 1.22 against a band of a
       factor of 1.41), and shows that a doubled, halved or negated entry,
       C·V² left in on the rise or subtracted on the fall each fail it. The
       fall entry is negative at fast inputs (−25 fJ), which is physical: the
       rising input returns the PMOS gate charge to VDD.
   * - 9
     - The die's wiring between the blocks, ``odrv``, pads and supplies is
       checked by no schematic, so an open OE or a swapped pin passes every
       row. The ``ring`` block is outside every LVS.
     - high
     - A die schematic with a pad list, written apart from the die generator,
       and LVS of the whole die, ``ring`` included, binding in the die
       sign-off. No simulation was run, because no die exists.
     - Not built yet (``plan:review:die_lvs``).
   * - 10
     - An input clamp of 1 µm and 0.5 µm meets the delay and leakage rows
       and clamps nothing. In a schematic run at tt with a −3 V, 2 µs pulse
       from 50 Ω, PAD reaches −2.93 V and CORE −2.84 V with 0.94 mA in the
       PAD clamp (not the 40 mA of the case). A 200 µm and 20 µm clamp holds
       CORE at −1.09 V. Leakage of the small clamp at ss is 15.8 pA at PAD.
     - high
     - ``igg`` gets a binding row for CORE voltage and PAD clamp current under
       that pulse, and a minimum width for both NMOS, because positive
       clamping rests on snapback that the models lack.
     - ``benches/review`` decks and the schematic study of review cases 2
       and 5; spec rows ``igg_core_v`` (binding) and ``igg_pad_ma`` (stretch)
       at both corners, met in ``signoff run signoff/scarpad.toml`` on
       2026-12-20 (rows 33 and 34).
   * - 11
     - A two-site ``hend`` can hold its ntap1 contact only 0.19 µm from its
       inner side, off the site grid. Where a row is cut, the next row shares
       the bar and puts its contact 0.24 µm from the same line, and the two
       merge into one oblong contact. The rectangular ``chain`` never shows
       it, and neither does the abutment array of ``signoff``, which ends
       every row with end caps at the same x.
     - high
     - ``hend`` is three sites wide and keeps only bar contacts on the site
       grid.
     - ``tests/test_row_cut.py`` (``make row-cut``): a cut row between two
       full rows of ``hinv_x2``, run through the kit's main and maximal decks,
       is clean. It stands in for ``signoff``, whose abutment array places no
       cut, under the pending row ``plan:tool:row_cut``. The planted fault
       ``hend_off_grid`` moves the inner ntap1 contact of ``hend`` 0.05 µm off
       the grid. On 2026-12-19 ``signoff run --only drc,abutment`` on a copy
       with that patch passed (drc 3 of 3, abutment 1 of 1), and the
       row-cut test failed on CntB.a1, which the ``faults`` check of
       ``signoff run signoff/scarpad.toml`` repeats on every landing.
   * - 12
     - No kit cell is run through the project's benches, so the datasheet
       cannot say whether ``odrv`` is faster or smaller than the kit's
       sg13g2_io driver.
     - medium
     - The matching kit I/O and standard cells run through the same benches,
       loads and corners, with area, delay and power beside the project's.
       No simulation was run, because no driver exists yet.
     - The kit comparisons of ``make study`` (``doc/study_odrv_kit.rst``,
       ``doc/study_rclamp_kit.rst``, ``doc/study_igg_kit.rst``).
       ``hinv_x2`` beside ``sg13g2_inv_2`` is not built yet
       (``plan:review:kit_comparison``).
   * - 13
     - The ring has no enable and shares VDD with the clamps. A 31-stage ring
       of ``hinv_x2`` runs at 300 MHz and draws 0.553 mA (schematic run, tt),
       while a 1000 µm clamp NMOS leaks 70 pA, so the ring hides the leakage
       by a factor of about 8 million.
     - medium
     - The ring gets its own VDD pad, apart from the supply of the clamps
       under test, or an enable through a gating row cell.
     - ``benches/review`` decks and the schematic study of review cases 2
       and 5. The part is not built yet (``plan:review:ring_supply``).
   * - 14
     - The die generator puts ``odrv_d5u`` in the slot that the pad list gives
       ``odrv_d1u``, and the reverse. The two variants differ only in drain
       area and perimeter, and LVS compares a MOS by W and L alone, so die
       LVS matches and the silicon results of d = 1 µm and d = 5 µm are filed
       under the wrong variant.
     - high
     - A pad-trace check of the project's own, ``scarpad check pads``,
       follows each bond pad's net through the die's hierarchy to the PAD, A
       and OE pins of the odrv instance, by cell name, that the pad list
       names. Its pending row starts with 'tool:'.
     - The ``variant_swap`` fault, which must fail the pad-trace check while
       die LVS passes. Not built yet (``plan:check:pad_trace``,
       ``plan:fault:variant_swap``, ``plan:die``).
   * - 15
     - The kit comparison prints unlike quantities side by side. The kit's
       io Liberty measures transitions from 10 % to 90 % with no derate,
       the project's from 20 % to 80 % scaled, so one edge reads 1.05 to 1.25
       times slower in the project's file. Loads of 6 and 30 pF lie beyond
       the kit pad's max_capacitance, the ss igg bench forward-biases the
       kit's diode to VDD, and the 3.3 V supply pad was misnamed.
     - medium
     - The drivers are compared on one ngspice bench with one transition
       definition, on the extracted output stages. The kit's Liberty is
       quoted only at 2 pF, kit leakage is taken with PAD at the corner's
       supply, and the rail clamp row names sg13g2_IOPadIOVdd. Kit rows gate
       nothing and run in ``make study``.
     - The kit comparison reports of ``make study``, named in the datasheet;
       the igg report takes the kit's leakage with PAD at the corner's
       supply. ``hinv_x2`` beside ``sg13g2_inv_2`` is not built yet
       (``plan:study:kit_comparison``).
   * - 16
     - After the revision the CI budget added up to exactly 60 minutes on two
       cores, with die LVS, the igg clamp bench, the row-cut case and the kit
       comparison added and nothing removed, so any overrun fails a landing.
     - medium
     - The kit comparison and the fine sweeps leave CI for ``make study``, die
       LVS and the pad trace get 4 core-minutes of their own, and the pooled
       budget is 80 core-minutes, which closes at 54 minutes on two cores
       with 6 in reserve.
     - The stage times that ``.ci/run`` prints on every landing, with the
       projected two-core total.
   * - 17
     - signoff's lvs takes a tap as a wire. With the strap of each ring of
       ``odrv_dmin`` cut in turn, lvs failed only for the PMOS inner ring and
       passed the NMOS inner, NMOS outer and PMOS outer rings unstrapped, so
       an open or floating guard ring can be signed off.
     - high
     - The ring check ``scarpad check rings`` reads the GDS and requires, for
       each of the four rings, one closed ring of the right tap around the
       device, contacts along the whole loop, Metal1 over the loop and a via
       path to its own supply only. It stands in under
       ``plan:tool:ring_lvs``.
     - ``make rings`` in every ``make test``, passing on all twelve rings;
       the ``ring_gap`` fault, caught by it; the cut-strap probe of
       2026-12-19, in which it caught all four cuts.
   * - 18
     - signoff's logic check pulls a floating output through a conductance
       that moves about 0.1 pF in its window, while the PAD of ``odrv``
       holds 0.14 to 1.8 pF, so every floating step of PAD fails although
       the driver floats.
     - medium
     - None in the design, whose PAD capacitance is its drain junction. The
       items stand open with a reason that starts with 'tool:', and the bench
       ``odrv_float`` pulls PAD through 10 kΩ for 200 ns to each rail with
       OE low and both levels of A.
     - Spec rows ``odrv_*_float_up`` and ``odrv_*_float_down`` at both
       corners, met with more than 99.99 % in ``signoff run
       signoff/scarpad.toml`` on 2026-12-19.
   * - 19
     - ``hdff_x1`` takes Q from the slave latch node: the slave's forward
       inverter (W 0.7 and 0.5 µm, L 0.45 µm) drives the load, and Q is also
       the input of the slave's clocked feedback inverter. Into 300 fF at a 0.15 ns clock slew, clock-to-Q rise is
       3.80 ns and fall 2.33 ns at tt, against 0.80 and 0.60 ns into 30 fF.
     - low
     - None in this cell: an output inverter pair would add its area and
       its delay at the light loads of a row. A buffered flip-flop is a new
       drive, not a change to this one. Setup, hold and pulse width are
       taken into 8 fF, as the Liberty header states.
     - The clock-to-Q tables up to 300 fF in the committed Liberty files of
       ``scarpad characterise`` of 2026-12-19, simulated again by the
       ``arcs`` check of ``signoff run signoff/scarpad.toml`` on that day.
   * - 20
     - The first odrv characterisation capped the time step by the input
       ramp alone (a fifth of it, 20 to 200 ps). At 0.64 ns into 2 pF the
       step was 128 ps against a PAD edge of about 0.35 ns, and the Liberty
       transitions came out 6 to 7 % above ngspice.
     - medium
     - The largest step follows the load, 4 ps per pF from 10 to 100 ps,
       because the straight input ramps need no resolution of their own
       between breakpoints. At 0.64 ns into 2 pF the transition moved from
       351 to 331 ps, 1 % from a 5 ps run.
     - The ``arcs`` check of ``signoff run --only liberty,arcs,rebuilt`` on
       2026-12-20: three items failed before the fix (+6.1 to +6.9 %) and
       136 of 136 passed after it. ``tests/test_three_state.py`` holds the
       step at each limit.
   * - 21
     - A three-state disable arc with delay tables only drew six OpenSTA
       warnings (missing rise_transition and fall_transition) in the
       ``liberty`` check, and a disable from a driven PAD has no PAD edge
       to time, because PAD then holds its level on the load.
     - low
     - The disable is timed from OE at 50 % to the gate of the output
       device that held PAD at 50 %, where that device stops driving, and
       its transition is that gate's 20 to 80 % edge over the derate. A
       disable from low is the rise table and from high the fall table.
       The Liberty header states the definition.
     - ``liberty`` passed 63 of 63 items in the same run of 2026-12-20;
       ``tests/test_three_state.py`` holds the table senses with unequal
       values in both orders.
   * - 22
     - Magic names the pieces of a net differently on each resistance
       extraction, and the leakage of ``odrv`` at tt, a few picoamperes, lies
       near ngspice's current resolution on that netlist (branch currents
       step by about 0.1 pA). Two extractions of ``odrv_dmin`` gave 16.36
       and 15.78 pW with A high and OE low, which the ``rebuilt`` check of a
       CI run on 2026-12-20 failed (1 % allowed), and a third gave 9.53
       against 8.78 pW with both inputs low. Tighter current tolerances did
       not converge with the kit's models.
     - medium
     - Leakage is a DC figure whose picoamperes drop nothing across the
       wiring, so it is taken from a capacitance-only extraction of the
       drivers (``signoff/scarpad_dc.toml``), whose node order came out the
       same in repeated extractions. With OE low, PAD is swept by a source
       to find its own level, where that source delivers nothing
       (``three_state.floating_level``), and is held there for the
       operating point, whose power counts both sources.
     - ``tests/test_three_state.py`` (the crossing in both senses, no
       crossing, a garbled sweep, the leakage runs on the capacitance-only
       netlist); the runs of 2026-12-20 named here.
   * - 23
     - The disables were first timed inside the enable run, whose step
       follows PAD's edge, up to 100 ps at 30 pF, while the gate that lets
       PAD go switches in about 0.3 ns. The disable transition of
       ``odrv_d5u`` at 0.1 ns and 30 pF came out 0.361 and 0.358 ns from two
       extractions, against 0.324 ns with a 10 ps step.
     - medium
     - Each grid point has a short disable run of its own, two copies of
       the cell with A low and high, starting from the operating point with
       OE high, at a 10 ps step. Both extractions then give 0.3239 ns.
     - ``rebuilt`` of the CI run on 2026-12-20 failed on that entry before
       the fix; the runs of ``scarpad characterise`` on 2026-12-20 named
       here.
   * - 24
     - The edge bench of ``rclamp`` feeds VDD through 10 Ω, and at 10 ns
       both ``rclamp`` and the kit's clamp hold VDD near 2.0 to 2.1 V, so
       the current is about the supply less that voltage over 10 Ω. The
       50 mA row then ranks clamps by the voltage that they hold at that
       current more than by the current that they could carry.
     - low
     - None in the bench, whose source, edge and limit are the
       specification's. The held voltage is printed beside the current in
       the kit comparison (``VDD at 10 ns``), and the datasheet says what
       the figure measures.
     - ``make study`` of 2026-12-20 (``doc/study_rclamp_kit.rst``); spec
       row ``rclamp_edge_ma`` in ``signoff run signoff/scarpad.toml``.
   * - 25
     - The D and Q pads of ``hdff_x1`` (0.29 × 0.32 µm) were crossed by the
       LEF obstructions of the route bars that start at their centres, so
       no Via1 site with its end caps stayed clear, and the router would
       patch Metal1 at those pins, as the trial route showed breaking M1.d
       and M1.b.
     - medium
     - The obstruction of a bar that ends at a pad stops at the pad's edge;
       the drawn Metal1 is unchanged.
     - ``tests/test_row_cells.py`` (the pin rule, a listed miss until the
       fix), ``tests/test_route_hdff.py`` (the clipping at both ends);
       ``signoff run --only routed,lef,rebuilt`` on 2026-12-20 after the
       fix.
   * - 26
     - Timing-driven global placement in OpenROAD-flow-scripts starts by
       removing every buffer of the netlist, and took out the clock buffer
       ``hbuf_x4`` of the structural ``chain`` netlist.
     - low
     - ``chain`` sets ``GPL_TIMING_DRIVEN = 0``; the datasheet tells users of
       structural netlists to do the same.
     - ``make chain`` and the routed check of 2026-12-20, in which the clock
       buffer stays and clock-tree synthesis adds three ``hbuf_x4`` below it.
   * - 27
     - Magic puts the VDD port of ``rclamp`` at its label, which the layout
       writer places at the centre of the pin's first shape, the 1.5 µm
       Metal3 strap along the bottom edge. The clamp current ran about 19 µm
       along that strap, through a small Via2 field and 14 µm up a 1 µm
       Metal2 strap before it reached the drain bus. The nodal solver gave
       4.20 Ω from the VDD port to the 50 clamp drains tied together, against
       0.075 Ω on VSS, and with 400 mA forced into VDD at tt the port stood at
       4.30 V while the drains sat at 2.58 to 2.65 V.
     - high
     - The drain half of the clamp fingers lies next to the bottom edge, and
       VDD is one Metal3 bus under Metal4 from the bottom edge over the drain
       half, across the whole block. VSS is a Metal3 bus under Metal4 over
       the source half, columns of both metals up the block clear of the
       trigger wiring, and a bus along the top edge, all tied by Via4 fields
       to the VSS plates of the MIM. No metal is wider than 30 µm. The
       trigger, inverter, clamp NMOS, rings and the block's size are
       unchanged. The solver gives 0.070 Ω (VDD) and 0.048 Ω (VSS) from the
       labels, and VDD held at 200 mA drops from 2.709 to 1.926 V at tt.
     - ``tests/test_hand_models.py``, which holds both figures below 0.5 Ω
       and within √2 of a hand sum of cuts, strips and bus squares; spec row
       ``rclamp_hold_v`` (at most 2.6 V at 200 mA) in ``signoff run
       signoff/scarpad.toml``.
   * - 28
     - The kit comparison set ``rclamp`` extracted with resistance beside the
       kit's clamp cell, which Magic extracts with capacitance only, so the
       edge and area figures compared rclamp with its wiring against the kit
       clamp without its own. The odrv comparison does the same for sink
       current, because the kit's NMOS cell has capacitance only.
     - medium
     - ``make study`` runs rclamp twice, as signed off and with capacitance
       only (``-D rclamp_parasitics=c`` of ``signoff/kit_io.toml``), runs the
       hold bench on both clamps, and names the extraction of every row, so
       that rclamp with capacitance only beside the kit clamp is the
       like-for-like pair. The odrv report prices the wiring on the kit's
       PMOS cell, whose source current it gives both ways with the
       resistance of its iovdd and pad wiring.
     - ``doc/study_rclamp_kit.rst`` and ``doc/study_odrv_kit.rst`` of ``make
       study``.
   * - 29
     - The extraction judges a supply pin from its label alone, while a die
       or a user may connect anywhere on the pin. In the first layout a
       label moved onto the drain bus gave 0.076 Ω from VDD and hid the
       strap, and the VSS strap along the top edge lay 7.1 to 9.6 Ω from the
       clamp sources, which no check saw (probe of 2026-12-20 with the labels
       moved and the cell extracted again).
     - medium
     - The feed study of ``make study`` moves each supply label to every
       corner of every shape of its pin in turn, extracts the copy with
       ``signoff/rclamp_feeds.toml`` and solves it, so that each piece of a
       pin is priced.
     - ``doc/study_rclamp_feeds.rst`` of ``make study``;
       ``tests/test_rclamp_feeds.py`` for the feed points and the moved
       labels.
   * - 30
     - The Liberty timed a disable from OE at 50 % to the gate of the output
       device at 50 %. With the threshold near 0.7 V the device then still has
       about 0.9 V of overdrive and carries most of its current. The bench
       ``odrv_disable`` timed the same disables of ``odrv_dmin`` to the drain
       current at 10 % of its value, and the gate-timed tables read early by
       12 to 16 % from low and 38 to 56 % from high, up to 0.19 ns at ss. At
       0.64 ns and tt the rise table (0.515 ns) lay within 5 % of the drain
       current's disable from high (0.492 ns), so a swapped edge passed the
       pair, which failed at all eight points.
     - medium
     - The Liberty keeps the drain-current definition, because it times the
       moment at which the driver has let go of PAD, which is what a check of
       two drivers on one wire needs, and it reads no inner node, so a driver
       with another pre-driver is timed alike. The transition stays the gate's
       edge, since PAD has none. The three variants were characterised again
       and their disable entries moved later by 0.06 to 0.26 ns.
     - The pair in ``tests/test_hand_models.py`` after ``signoff sim
       signoff/scarpad.toml odrv_disable`` in ``make test`` (eight points
       within 0.2 % on 2026-12-20, row 31 for the set-up);
       ``tests/test_three_state.py`` (the current's crossing, a current that
       stays above 10 % or falls before OE, no current).
   * - 31
     - The disable was first simulated with PAD on the grid load against a
       1 kΩ pull to the other rail, reading the current at PAD. Once the
       device lets go, PAD rises on the pull and the current still charges
       the drain junction, a share Cj / (Cj + CL) of the pull's current: 13 %
       for ``odrv_d1u`` and 36 % for ``odrv_d5u`` at 2 pF. The
       characterisation of 2026-12-20 with that set-up stopped on
       ``odrv_d1u`` at 0.1 ns and 2 pF, whose current stayed at 12 %. The
       figure also followed the pull, by −4 to −9 % at 330 Ω and +5 to +13 %
       at 3.3 kΩ for ``odrv_dmin`` at tt.
     - low
     - PAD is held by a source at 10 % of the supply from its rail, the edge
       of a valid level, in both the characterisation and the bench. PAD does
       not move, so no junction current is read and the load has no part, and
       the disable tables repeat one value across their loads. Holding at 5 %
       and 20 % moved the figures by +3 to +7 % and −3 to −12 % at tt.
     - The runs of ``scarpad characterise`` and ``signoff sim`` of 2026-12-20
       named here; the disable tables of the committed Liberty files.
   * - 33
     - The planted fault ``series_shorted`` covers the series rppd of ``igg``
       with Metal1 and was to fail the CORE row. ``signoff`` refuses to
       extract a layout whose ports PAD and CORE are shorted, so the row
       gives no value. With the rppd replaced by 1 mΩ in the extracted
       netlist, CORE still reaches only −1.097 V (tt) and −1.096 V (ss),
       because the 300 µm PAD clamp keeps PAD at −1.155 V by itself, so the
       −1.2 V row does not bind the series resistor at these widths.
     - medium
     - None in the design: narrowing the PAD clamp until PAD falls below
       −1.2 V would give up the margin that the row needs. The fault stays
       as a listed miss, the same patch is planted again for lvs, and the
       hand pair holds the extracted series resistance.
     - The ``faults`` check of ``signoff run signoff/scarpad.toml`` on
       2026-12-20 (``series_shorted`` open in ``signoff/pending``,
       ``series_shorted_lvs`` caught); the ngspice run of the clamp deck with
       the rppd at 1 mΩ on that day; the series-resistance pair of
       ``tests/test_hand_models.py``.
   * - 34
     - The plan sized ``igg`` from a schematic run with the PAD clamp as one
       device of 20 gates, while Magic extracts one device per finger, and the
       model's bulk and junction resistances scale with each device's gates
       and width. The same deck gave −1.085 V on CORE with one device and
       −0.988 V with 20, so the plan's margins were read on another circuit.
     - low
     - The widths were chosen on the extracted cell: 300 µm and 40 µm give
       −0.875 V (tt) and −0.841 V (ss), a margin of at least 0.32 V, with
       2.06 nA of leakage at ss against 10 nA.
     - Spec rows ``igg_core_v`` and ``igg_leak_na`` at both corners in
       ``signoff run signoff/scarpad.toml`` on 2026-12-20; the review case
       decks of ``benches/review`` for the two schematic figures.
   * - 35
     - The kit's input protection is modelled by ``dantenna`` and
       ``dpantenna``, made for the reverse direction, whose series resistance
       (219 kΩ·µm² in the area part) holds ``sg13g2_DCNDiode`` to 0.82 mA on
       the −3 V pulse. The kit's CORE then reaches −2.93 V, which describes
       the model, not the pad, and could be read as a verdict on the kit.
     - medium
     - None in the study's benches, which are the specification's. The report
       and the datasheet state the model's limit beside the figure, and kit
       rows gate nothing.
     - ``make study`` of 2026-12-20 (``doc/study_igg_kit.rst``, section 4).
   * - 36
     - At the default gmin the kit's transients stall as CORE leaves 0 V: the
       small dantenna of the secondary protection couples a 0.7 µs transit
       time with soft breakdown, and its step falls below 1e-20 s. 10 nS is
       enough on the pulse, but the pass deck at ss needs 1 µS, across 18
       junctions.
     - low
     - gmin is raised in the kit's transient decks only (1 µS pass, 10 nS
       clamp), the leakage is taken in an operating point at the default
       gmin, and the study refuses a run in which gmin can make up more than
       1 % of the delay or 0.1 % of a clamp figure.
     - ``make study`` of 2026-12-20, whose bound table gives 0.71 % on the
       delay, 0.09 % on the PAD current and 0.008 % on CORE;
       ``tests/test_kit_igg.py`` holds the bound at its limit.
   * - 37
     - The ring check chose the ring family from the cell's name. In a
       random-draw probe of 2026-12-20, twenty drivers drawn as ``draw_NN``
       passed drc, lvs and lef while none of their rings could be checked,
       and in a block with two NMOS of one kind, such as ``igg``, a check by
       kind finds each kind of ring twice.
     - high
     - The generator writes ``CELL.rings.json`` beside each block's GDS, with
       each device's Activ box and the tap, layers and supply of both its
       rings, and the check reads it. A description with a ring missing or a
       layer misnamed is refused with one line.
     - ``tests/test_rings.py`` (a driver drawn as ``draw_07`` checked, damaged
       descriptions refused), ``tests/test_igg.py`` and ``make rings``, which
       passes on the four rings of ``igg`` and the twelve of the drivers.
   * - 38
     - The extracted ``odrv_dmin`` joins VDD at its label on the bottom strap.
       The PMOS source bus, the other VDD pin shape, and the PMOS body taps
       reach it only through the Metal2 strap on the right, 6.6 Ω shared by
       both, against 0.49 Ω of drain resistance. Every bench feeds the PMOS
       through it: the hand model with the drain resistance alone missed the
       overshoot clamp level by 0.31 V at 5 V (tt and ss), and the same drop
       lies in the path of the source current.
     - medium
     - The hand model takes the wiring from the rail pin to the devices' far
       side and body taps from the extracted netlist, as a T of a shared part
       and one part per path, so that it follows whatever layout is built.
       The layout is not changed here. The strap that joins the two VDD pin
       shapes should come down to the drain side's 0.5 Ω when ``odrv`` is
       redrawn on the row grid (plan step 8), because a die that connects VDD
       to the bottom strap alone sees the 6.6 Ω in every PMOS current.
     - ``signoff sim signoff/scarpad.toml odrv_noise`` at tt and ss on
       2026-12-20 with the model first built (worst level error 0.311 and
       0.315 V) and with the wiring (0.052 and 0.044 V); spec rows
       ``odrv_noise_current_error`` and ``odrv_noise_level_error``;
       ``tests/test_noise_hand.py`` (the T on a case netlist).
   * - 39
     - A 5 V pulse from 50 Ω leaves the tristated PAD 2.1 V above VDD or
       2.5 to 2.7 V below VSS, so PAD stands 5.4 V above the NMOS gate and
       5.8 V below the PMOS gate, where the devices are specified for 3.3 V.
       The kit's models do not judge the gate oxide, so no bench fails.
     - medium
     - None in ``odrv``, whose output devices are sized for current, not as a
       pad clamp. The datasheet gives the clamp levels against height and
       says that a pad that must take such pulses needs a clamp of its own,
       and no ESD level is claimed.
     - Bench ``odrv_noise`` and the sweep of ``make study`` on 2026-12-20
       (``doc/study_noise_margin.rst``).
   * - 40
     - ngspice caps its time step at the print step when no maximum is
       given. With a 1 ns print step the 30 µs deck of ``odrv_noise`` ran for
       275 s at tt, so both corners would take 9 core-minutes against the
       bench's 4.
     - low
     - A 50 ns print step, the pulses' corners being breakpoints: about 10 s
       a corner when run one bench at a time (``make study``, 2026-12-20),
       with every level at tt within 0.1 mV of the 1 ns run.
     - ``signoff sim`` at tt with both steps on 2026-12-20; the bench times
       that ``make test`` prints (``scarpad bench-times``).
   * - 41
     - The square law fitted at one DC point 1.5 V beyond the rail gives the
       PMOS an effective threshold of −0.11 V (tt), so near threshold the
       model overstates the channel: 0.92 against 0.02 mA at the 0.4 V
       overshoot, 2.56 against 1.64 mA at 0.8 V (tt).
     - low
     - Heights are judged only where the bench or the model carries at least
       20 % of the source's short-circuit current, where the current is no
       longer a small difference of two levels. The heights below stay in the
       tables of the study, marked as not judged.
     - ``tests/test_noise_hand.py`` (the share just either side of 20 %);
       the judged column of ``doc/study_noise_margin.rst``.
   * - 42
     - The plan expected the reverse channel to carry most of the clamp
       current at every height, from a schematic run of one device. On the
       extracted ``odrv_dmin`` the drain junctions carry 45 to 83 % at the
       5 V height and about half or more from 1.6 V up, and the channel
       leads only at the lower heights. The card puts 500 Ω (NMOS) and 258 Ω
       (PMOS) of bulk resistance behind each finger's junction, so the
       junction conducts from about 0.9 V beyond the rail at tt but then
       grows as a resistance.
     - low
     - None in the design. The hand model keeps both paths with the card's
       bulk resistances, and the study prints each path's share.
     - ``tests/test_hand_models.py`` (junction path against the body current
       of a schematic run, within 1 % at 0.8 and 3 V, both corners); the
       shares in ``doc/study_noise_margin.rst``.
   * - 43
     - The built ``odrv_dmin`` started its NWell 0.38 µm inside its bottom
       edge and ended its ptap1 ring 1.00 µm inside its top edge. A VSS row
       edge puts ptap1 Activ 0.15 µm beyond it and a VDD row edge NWell
       0.77 µm, so with its bottom on a VSS rail the NWell stood 0.23 µm
       from the bar (NW.f1 needs 0.62), and likewise at the top on a VDD
       rail. Rounding to whole rows put both edges on one rail type, so one
       row parity always failed.
     - medium
     - Edge margins built from the row template are rule-table entries
       (datasheet section 8.2), which ``scarpad.blocks.outline`` keeps for
       every block: the nearest NWell exactly 0.77 µm inside a top or bottom
       edge, where it meets a VDD row's NWell, other NWell edges, ptap1 and
       n+ Activ 1.39 µm or more inside.
     - ``tests/test_row_cut.py`` (every block between full rows, upright and
       mirrored, kit main and maximal decks, no marker on 2026-12-20);
       ``tests/test_outline.py`` (the margins from the template, each just
       inside and 5 nm past, the three variants and the ends of the odrv
       range).
   * - 44
     - A driver whose supply pins the grid never reached passed signoff's
       ``routed`` check, because the row's NWell met the driver's and LVS
       takes a tap as a wire. Planted again as ``strap_open`` on 2026-12-20
       (the grid's Via3 onto the driver's VDD pins removed), ``routed``
       passed. The flow's own IR drop step stops on it (PSM-0069) only where
       ``PWR_NETS_VOLTAGES`` is set.
     - high
     - The overlay's grid joins every block cell's supply pins to its
       stripes, and ``scarpad check pads`` traces each supply pin shape of
       each block-cell component by metal alone, under the pending row
       ``plan:tool:supply_trace``.
     - ``make supplies`` in every ``make test`` (four of four pin shapes of
       the driver on 2026-12-20); the ``strap_open`` fault, caught on both
       VDD pin shapes while ``routed`` passed; ``tests/test_supplies.py``.
       ``lvs`` of ``chain`` as a block cell also failed the fault, through
       the PMOS sources that the well then fed.
   * - 45
     - The kit's platform places macros with a 40 µm halo, and the macro
       placer refused the fixed driver of ``chain`` because macro and halo
       (109 × 135 µm) did not fit the 72 × 76 µm core (MPL-0006). With the
       halo gone, the tap script still ran the rows on into the driver. Once
       PAD was raised to TopMetal2, global routing overflowed on the
       driver's A and OE (GRT-0116) with the driver 40 sites from the core's
       edge, and routed with it 50 sites in; the cause inside the global
       router was not found.
     - medium
     - The overlay sets ``MACRO_PLACE_HALO`` to ``0 0``, and its tap script
       cuts the rows at every block before the end caps are placed, so that
       each row piece ends on ``hend`` against the block. ``chain`` fixes
       its driver 50 sites in.
     - ``make chain`` on 2026-12-20 (26 row pieces, 52 end caps) and signoff
       ``routed`` on it; ``tests/test_overlay.py`` (the cut before the end
       caps, the macro grid, a block 5 nm off the grid refused).
   * - 46
     - On the row grid with its edge margins ``odrv_dmin`` needed 0.80 µm
       more than eleven rows: 0.02 µm it had over them and 0.39 µm at each
       edge. A twelfth row would have added 9 % to its area.
     - low
     - The pre-driver stands NW.f1 (0.62 µm) from the NMOS NWell and the
       PMOS's outer ring NW.f1 from the pre-driver's NWell, where a part
       space of 1.00 µm stood, and every inner guard ring lies 0.45 µm from
       its device (0.43 µm is pSD.i1 with pSD.d1). The driver keeps eleven
       rows with 0.19 µm to spare, and the right margin beside the Metal2
       straps makes it three sites narrower than the rounded width.
     - ``tests/test_outline.py`` (61 × 11 sites); signoff ``drc``, ``lvs``
       and ``lef`` of the three variants, ``rclamp`` and ``igg`` in ``make
       test`` on 2026-12-20; ``make rings`` (all eighteen rings of the four
       block types).
   * - 47
     - The NW.b margins at the block's sides and beside a VDD row's NWell
       hold only for NWells of one supply. In a row-cut arrangement with no
       metal between the rails, the NWells of a cut row's end cap and of the
       block count as two nets, for which NW.b1 asks 1.80 µm.
     - low
     - The row-cut case joins every VDD rail and the block's VDD by Metal2
       spines and a Metal3 link, as the routed grid joins them, and the
       datasheet states that a block on a supply of its own is not provided
       for.
     - ``tests/test_row_cut.py`` with its supply spines, clean on
       2026-12-20.
   * - 48
     - The supply trace first took the supply labels after flattening the
       routed block, so the driver's own VDD label, cut off by
       ``strap_open``, made it stop with the VDD labels on two nets instead
       of naming the open pin shapes.
     - low
     - Only the routed block's own labels, read before flattening, name its
       supplies.
     - ``tests/test_supplies.py``, whose block carries labels of its own;
       the ``strap_open`` run of 2026-12-20.
   * - 49
     - Characterisation took 32.8 core-minutes in a CI run of d02ebe5, against
       its share of 20 in the plan's budget (section 12), which then leaves no
       reserve for the ring, igg, noise and die stages. The runs' own records
       of a build of d02ebe5 put 31 % of it in the ``hdff_x1`` searches, 51 %
       in the ``odrv`` runs and 18 % in the row-cell grids, and most of it was
       spent where nothing moved: a row grid run let its output settle for 10
       ns after each edge at steps down to 1 ps even into 2 fF, a clock-to-Q
       run settled for 6 ns and 150 ns/pF, every search step ran from 0 to 6 ns
       after the clock at 20 ps steps with up to 11.5 ns of quiet before its
       first edge, every deck parsed the low-voltage MOS and bipolar model
       sections, which no cell uses, and the default solver spent two fifths of
       each ``odrv`` transient factoring the RC netlist.
     - high
     - Decks load only the sections of the device families in the cells.
       ``odrv`` runs use KLU, with the same time points, and PAD settles for
       1.5 ns and 0.5 ns/pF below 12.5 pF. A disable run holds PAD with a
       source and has no load in it (row 31), so one run at each slew serves
       all four loads. Row grid runs settle for 1 ns and 25 ns/pF, clock-to-Q
       runs for 2 ns and 120 ns/pF with the old step rule; in the runs of
       d02ebe5 the outputs of the row cells came within 0.1 % of their rails in
       at most 0.77 of these, and PAD within 1 % in at most 0.80 of its new
       line. A search step after its reference ends twice the reference's
       settling time and 0.5 ns after its last input ramp, and its edges move
       earlier by whole 20 ps steps to start within one step of 1 ns. Both
       leave the step's waveform as it was, to rounding, up to the new end (a
       shorter run keeps its time points, a move by whole steps keeps them in
       phase with the edges), and a replay of all 84 searches of d02ebe5 with
       the shorter windows changed no decision. Side by side on one machine
       (``scarpad characterise --jobs 2`` of d02ebe5 and of this change on the
       same netlists, each stage started together, load average 1 to 20 on 8
       cores from other work), the two corners took 32.1 and 16.8 core-minutes,
       a factor of 1.91; a pair before the shared disable runs gave 28.6 and
       17.2. With the disable arcs of d02ebe5, 163 of about 2,200 Liberty
       values moved, by at most 0.20 % (``hinv_x2`` rise energy at ss), and
       every setup, hold and pulse entry is unchanged; against the files of
       main, with the disable of rows 30 and 31, 393 moved by at most 0.20 %.
       The high-pulse searches gain little, because Q dips by 2 % when the long
       reference pulse ends, which sets their settling time to the pulse's end.
     - ``signoff run --only liberty,arcs,rebuilt`` on 2026-12-20 against the
       Liberty of d02ebe5 and again against that of main (rebuilt 32 and 34
       items, liberty 102, arcs 154, all passed);
       ``tests/test_run_lengths.py``, ``tests/test_search_steps.py``,
       ``tests/test_shared_runs.py`` and ``tests/test_model_families.py`` (each
       rule at its limit and both orders of its least or greatest);
       ``tools/stage_report``, which marks a stage over its share, with
       ``tests/test_stage_budget.py``.
   * - 50
     - ngspice's ``alterparam`` takes one assignment and drops the rest of
       the line without a warning. A search step that set the clock and data
       times in one command ran with the data edge at its default time: the
       hold of falling D on ``hdff_x1`` at ss (0.05 ns slews) came out
       −0.8 ps against +0.8 ps and its reference clock-to-Q 920 ps against
       821 ps, with no error.
     - medium
     - Every parameter of a step has its own ``alterparam``
       (``sequential.step_commands``).
     - ``tests/test_search_steps.py`` (the commands of a two-parameter step,
       and an ngspice session in which both parameters take effect); the
       setup, hold and pulse tables of the side-by-side runs of row 49, all
       unchanged.
   * - 51
     - ``signoff``'s drc lays every cell of a configuration into one layout,
       60 µm apart, and runs the kit's decks once over it. The seal ring's
       EdgeSeal boundary then leaves the bond pad beside it outside the
       boundary, and the kit's Seal.l marks all 6291 shapes of the pad. A die
       that holds its own seal ring, listed beside ``sealring``, would also
       put two seal rings into one layout (Seal.m) and the other cells outside
       the die's boundary.
     - medium
     - None in the design: a seal ring cell carries its boundary, as the
       kit's own seal ring does, so that Seal.l judges the die that places
       it. The item stands open with a reason that starts with 'tool:', and
       the kit's seal ring table runs on the pad alone. The die configuration
       cannot list the assembled die beside ``sealring``, which the die
       issue has to settle.
     - ``signoff run signoff/die.toml`` of 2026-12-20 (Seal.l on the pad
       only, no other rule on either cell); ``tests/test_bondpad.py``, where
       the table passes the pad alone and marks Seal.l on the pad beside a
       200 µm seal ring.
   * - 52
     - Pad.gR puts the TopVia2 row 1.40 µm inside the pad edge, so it runs
       from 1.40 to 2.30 µm. With the Passiv opening at the Pas.c minimum of
       2.10 µm, the opening covers 0.20 µm of every TopVia2, which Pad.kR is
       meant to forbid, while its deck marks only a TopVia2 wholly under the
       opening.
     - low
     - The Passiv enclosure is 2.30 µm, a rule-table entry that cites Pas.c
       with its reason.
     - ``tests/test_bondpad.py`` (every TopVia2 outside the opening, 1.40 µm
       from both ring edges); signoff ``drc`` of ``bondpad``.
   * - 53
     - In the analog kind ``signoff``'s lvs refuses a schematic with no device,
       its lef wants at least one pin, and its spec wants at least one row, so
       neither the bond pad nor the seal ring can pass lvs, and the seal ring
       not lef. Magic takes the seal ring's contacts and vias as no
       connection, so the ring extracts as separate pieces in each layer.
     - medium
     - None in the design, which holds no device by rule (Pad.jR). ``scarpad
       check device-free`` stands in: the ports of the schematic, of the
       extraction and of the LEF agree, neither netlist holds a device, and a
       cell with ports has no piece of metal outside them. The lvs and pin
       items stand open as 'tool:' rows, and ``die:spec`` until the die
       brings its rows.
     - ``make pad-cells`` in every ``make test``; ``tests/test_device_free.py``
       (a device, a lost label, loose metal, a pin on the ring, ports swapped,
       garbled and missing files).
   * - 54
     - PAD on TopMetal2 over the Metal3 link adds 10.5 fF to PAD of
       ``odrv_dmin`` (69.8 to 80.3 fF of extracted wiring), which moves the
       Liberty's PAD capacitance by more than the 1 % of ``rebuilt``. The stack
       also runs beside the link and lowers the PMOS drain resistance from
       0.490 to 0.336 Ω, which the hand model of the Metal3 link alone missed
       by a factor of 1.45, outside its band of √2.
     - medium
     - The drivers are characterised again on the new extraction, and the
       hand model takes the stack as a path beside the Metal3 link: the via
       fields up to TopMetal1 over each bus and the four upper metals side by
       side along the link, from the sheet and via resistances of the SG13G2
       Process Specification (sections 2.13 and 2.14).
     - ``rebuilt`` of the Liberty files; ``tests/test_hand_models.py`` (PMOS
       0.327 Ω by hand against 0.336 Ω extracted, and the stack lowering only
       the PMOS path).
   * - 55
     - A die configuration of kind analog that includes the library's locked
       limits stops with "kind is already set, to another value, by an
       included file", and one with the tt and ss corners alone stops because
       the analog kind needs a typical corner and two different extremes.
     - medium
     - The lock holds ``signoff/die.limits.toml`` (kind analog, corners tt, ss
       and ff), which ``signoff/die.toml`` includes.
     - ``signoff run signoff/die.toml`` in every ``make test``, whose lock
       check passes (2 of 2 items on 2026-12-20).
