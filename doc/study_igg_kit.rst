.. written by scarpad/studies/kit_igg.py (make study), not by hand
.. ---------------------------------------------------------------------------
.. study_igg_kit.rst    igg beside the input protection of sg13g2_IOPadIn
.. ---------------------------------------------------------------------------

=================================================
igg beside the Input Protection of sg13g2_IOPadIn
=================================================

The figures below were made by ``make study`` on 2026-12-20, which took 1.6 minutes of
wall time for this study.

1. Comparison
=============

The project's input clamp ``igg`` is compared with the input protection of the kit's
input pad ``sg13g2_IOPadIn``. Both put a primary clamp on PAD, a series resistor from
PAD to the core node and a secondary clamp on the core node. They are built as given in
the following table.

===============  =======================================  ==================================================================================================================
part             igg                                      sg13g2_IOPadIn
===============  =======================================  ==================================================================================================================
primary clamp    grounded-gate NMOS, 300 µm, L = 0.45 µm  ``sg13g2_DCNDiode`` (two dantenna of 35 µm², to iovss) and ``sg13g2_DCPDiode`` (two dpantenna of 35 µm², to iovdd)
series resistor  rppd of 200 Ω                            rppd of 1 µm by 2 µm in ``sg13g2_SecondaryProtection``, 590 Ω by the rule table
secondary clamp  grounded-gate NMOS, 40 µm, L = 0.45 µm   a dantenna to iovss and a dpantenna to iovdd in ``sg13g2_SecondaryProtection``
===============  =======================================  ==================================================================================================================

The kit's cells are wired as in the pad: ``sg13g2_DCNDiode`` from iovss to PAD,
``sg13g2_DCPDiode`` from PAD to iovdd, and the secondary protection from PAD to the core
node, which feeds the level shifter's input in the pad and carries the same 100 fF as
igg's CORE here. iovdd is the corner's supply. igg is taken from the netlist that
``signoff extract`` writes with ``signoff/scarpad.toml`` and the kit cells from those
that it writes with ``signoff/kit_io.toml``. Every bench runs through ``signoff sim``,
so that the models and corner sections are those of ``signoff``. The corners are tt (3.3
V, 25 °C) and ss (3.0 V, 125 °C).

2. Extraction
=============

The kit cells were extracted by ``signoff extract signoff/kit_io.toml`` with the results
given in the following table.

==============================  ===================================================  ==========================  =======
cell                            schematic                                            wiring                      result
==============================  ===================================================  ==========================  =======
``sg13g2_DCNDiode``             the kit's CDL                                        capacitance                 written
``sg13g2_DCPDiode``             the kit's CDL                                        resistance and capacitance  written
``sg13g2_SecondaryProtection``  ``schematics/kit/sg13g2_SecondaryProtection.spice``  capacitance                 written
==============================  ===================================================  ==========================  =======

The diodes' pad side comes in two labelled pieces in each diode cell, which the pad
joins, so the configuration lists it as joined. The secondary protection needs a
schematic of the project's own, written from the kit's CDL, because the CDL names its
ports minus and plus where the layout labels iovss and iovdd, and gives the resistor as
a res_rppd device, which the match does not take for the rppd that the layout extracts.
Magic's resistance extraction of ``sg13g2_DCNDiode`` and of the secondary protection
stops on signal 11, so their wiring carries capacitance only.

3. Pass and Leakage
===================

The pass bench drives PAD from 50 Ω with a 50 MHz square wave from 0 V to the corner's
supply, with 0.1 ns edges, and the delay is the slower of the rise and the fall from the
source's 50 % crossing to CORE's on the second period. The leakage is the current into
PAD held at the corner's supply, which is also the kit's iovdd, so that no kit diode is
biased forward. The figures are given in the following table, beside the limits of igg's
spec rows.

======  ==============  ==========  ==========  ============  ==========
corner  protection      delay (ns)  limit (ns)  leakage (nA)  limit (nA)
======  ==============  ==========  ==========  ============  ==========
tt      igg             0.0367      1           0.02393       10
tt      kit protection  0.0545      1           1.386         10
ss      igg             0.0386      1           2.06          10
ss      kit protection  0.0583      1           6.411         10
======  ==============  ==========  ==========  ============  ==========

4. Clamp
========

The clamp bench drives PAD from 50 Ω with a pulse from 0 V to -3 V, 2 µs long with 10 ns
edges. CORE and PAD are the lowest voltages over the pulse, and the PAD current is the
current out of PAD at the pulse's middle, that of every part of the protection together.
The figures are given in the following table, with igg's limit of −1.2 V on CORE.

======  ==============  ========  ==========  =======  ================
corner  protection      CORE (V)  margin (V)  PAD (V)  PAD current (mA)
======  ==============  ========  ==========  =======  ================
tt      igg             -0.875    0.325       -1.155   36.897
tt      kit protection  -2.931    -1.731      -2.957   0.867
ss      igg             -0.841    0.359       -1.159   36.821
ss      kit protection  -2.926    -1.726      -2.955   0.911
======  ==============  ========  ==========  =======  ================

Of the kit's PAD current, ``sg13g2_DCNDiode`` carries 0.823 mA at tt and 0.865 mA at ss,
and the secondary protection 0.0437 mA at tt and 0.0457 mA at ss.

The kit's protection leaves CORE near the pulse in these runs, because its diodes are
modelled by the kit's dantenna and dpantenna, whose model file states that they are made
for the reverse direction. Their forward current is held back by series resistances of
219 kΩ·µm² in the area part alone, about 6 kΩ for each 35 µm² diode of
``sg13g2_DCNDiode``, so the pad's primary clamp carries under 1 mA. Diodes of that size
in silicon carry far more, and the kit's CORE figure describes its model, not its pad.
igg's clamp conducts through the NMOS channel in reverse and its drain junction, which
the PSP model covers in both directions.

5. Area
=======

The area of igg is its LEF size, guard rings included. The kit protection's area is the
sum of the bounding boxes of its three cells in the kit's GDS (``sg13g2_DCNDiode`` 37.62
× 14.82 µm, ``sg13g2_DCPDiode`` 36.74 × 13.94 µm, ``sg13g2_SecondaryProtection`` 7.86 ×
9.28 µm). In the pad the three cells lie within 47.60 × 143.89 µm (6850 µm²), the
secondary protection inside the level shifter, the gaps between them included. The
figures are given in the following table.

==============  ==========  =====================
protection      area (µm²)  span in the pad (µm²)
==============  ==========  =====================
igg             945.3
kit protection  1142.6      6850
==============  ==========  =====================

igg takes 0.83 times the summed area of the kit's cells.

6. igg and the Kit over the Pulse
=================================

Both are run side by side under the clamp bench's conditions at tt, on a 5 ns grid. PAD,
CORE and the current out of PAD of both are in ``doc/study_igg_clamp.csv`` and are
plotted below. The lowest CORE voltage of each agrees with its clamp bench within 0.5 %.

.. image:: study_igg_clamp.png
   :alt: igg and the kit's input protection over the pulse

7. Limits of the Comparison
===========================

In the kit's pass deck gmin is raised from 1 pS to 1 µS, and in its clamp deck to 10 nS.
The kit's dantenna couples a transit time of 0.7 µs with soft breakdown, and at lower
values the step of the small diode in the secondary protection falls below 1e-20 s as
CORE leaves 0 V, so the transient stops or does not end. ngspice adds gmin across each
diode junction, and each kit diode is three junctions in its model file, 12 on PAD and 6
on CORE. The extra current is at most gmin times that count and the largest voltage
across a junction. It is bounded against the current that charges each node at its 50 %
crossing for the delay (limit 1 %), against the PAD current, and through the secondary
resistor against the CORE voltage (limit 0.1 %), as given in the following table. The
leakage runs in an operating point at the default gmin, and igg's netlist holds no diode
instance, so its benches keep the default.

======  ========  ===========  ============
corner  delay     PAD current  CORE voltage
======  ========  ===========  ============
tt      7.08e-03  8.72e-04     7.61e-05
ss      7.08e-03  7.90e-04     7.26e-05
======  ========  ===========  ============

The models hold no snapback and no second breakdown, so positive pulses and
human-body-model levels are not compared. The kit protection's area leaves out the pad's
buses and the space between the cells, while igg's area includes its guard rings. The
configuration ``signoff/kit_io.toml`` names the planned fast corner because its kind
needs a second extreme, and the study does not run it.
