.. written by scarpad/studies/kit_rclamp.py (make study), not by hand
.. ---------------------------------------------------------------------------
.. study_rclamp_kit.rst    rclamp beside the kit's 3.3 V supply pad clamp
.. ---------------------------------------------------------------------------

==============================================
rclamp beside the Kit's 3.3 V Supply Pad Clamp
==============================================

The figures below were made by ``make study`` on 2026-12-20, which took 7.9 minutes of
wall time for this study.

1. Comparison
=============

The project's rail clamp ``rclamp`` is compared with the rail clamp of the kit's 3.3 V
supply pad ``sg13g2_IOPadIOVdd``. Both are RC-triggered: a resistor from the supply
charges a trigger node, an inverter drives the gate of a wide NMOS from the supply to
ground, and the NMOS conducts until the trigger node has followed the supply. The two
are built as given in the following table.

==========  ======================================  ==============================================================
part        rclamp                                  sg13g2_IOPadIOVdd
==========  ======================================  ==============================================================
resistor    1 rppd, 385 squares                     ``sg13g2_RCClampResistor``, 26 rppd of 1 µm by 20 µm in series
capacitor   4 cap_cmim units, 3333 µm² in all       NMOS gate of 126 µm by 9.5 µm in ``sg13g2_RCClampInverter``
inverter    80 µm PMOS and 20 µm NMOS, L = 0.45 µm  350 µm PMOS and 108 µm NMOS, L = 0.5 µm
clamp NMOS  1000 µm, L = 0.45 µm                    ``sg13g2_Clamp_N43N43D4R``, 756.8 µm, L = 0.6 µm
==========  ======================================  ==============================================================

The trigger of rclamp, read from its extracted netlist, has R = 100.1 kΩ, C = 5.000 pF
and τ = 0.500 µs by the rppd sheet resistance and MIM capacitance of the rule table, and
R = 97.8 kΩ, C = 5.018 pF and τ = 0.491 µs by an ngspice run of the same instances with
the kit's models at tt. ``tests/test_hand_models.py`` holds each pair within a factor of
√2.

The kit's three cells are wired as in the pad: the resistor from the supply to the
trigger node, the inverter from the trigger node to the clamp gate, and the clamp from
the supply to ground. The kit cells are taken from the netlists that ``signoff extract``
writes with ``signoff/kit_io.toml``. rclamp is run twice: with resistance and
capacitance, as ``signoff extract`` writes it with ``signoff/scarpad.toml`` and as the
library is signed off, and with capacitance only, through ``signoff/kit_io.toml`` with
``-D rclamp_parasitics=c``. The kit's clamp cell carries capacitance only (section 2),
so rclamp with capacitance only beside the kit clamp is the like-for-like pair of every
table. Every bench runs through ``signoff sim``, so that the models and corner sections
are those of ``signoff``. The corners are tt (3.3 V, 25 °C) and ss (3.0 V, 125 °C).

2. Extraction
=============

The kit cells were extracted by ``signoff extract signoff/kit_io.toml`` with the results
given in the following table.

==========================  ===============================================  ==========================  =======
cell                        schematic                                        wiring                      result
==========================  ===============================================  ==========================  =======
``sg13g2_Clamp_N43N43D4R``  ``schematics/kit/sg13g2_Clamp_N43N43D4R.spice``  capacitance                 written
``sg13g2_RCClampResistor``  ``schematics/kit/sg13g2_RCClampResistor.spice``  resistance and capacitance  written
``sg13g2_RCClampInverter``  the kit's CDL                                    resistance and capacitance  written
==========================  ===============================================  ==========================  =======

Two cells need a schematic of the project's own, written from the kit's CDL. The CDL
names the clamp's ground port ``tie``, while the layout labels it ``iovss``, so the
match finds no label for ``tie``. The CDL gives the resistor as ``res_rppd`` devices,
which the match does not take for the rppd that the layout extracts, and it lists 30 of
them, where the layout draws 26. The clamp is extracted with wiring capacitance only,
because Magic's resistance extraction of it stops on signal 11.

In the tables below the column extraction gives rc for a netlist with resistance and
capacitance, c for capacitance only, and c and rc for the kit clamp, whose clamp cell
has capacitance only and whose resistor and inverter cells have both.

3. Edge, Ramp and Leakage
=========================

The edge bench drives the supply from 0 V to the corner's supply in 10 ns through 10 Ω,
and the clamp current is the current into the supply pin at 10 ns. The ramp bench drives
the supply from 0 V to the corner's supply in 1 ms through 10 Ω, and the peak is the
largest supply current over the ramp, the charging current of the trigger capacitance
included. The leakage is read 10 µs after the edge and 0.1 ms after the ramp. The
figures are given in the following table.

======  =========  ==========  =========  ================  ==============  =======================  =======================
corner  clamp      extraction  edge (mA)  VDD at 10 ns (V)  ramp peak (µA)  leakage after edge (nA)  leakage after ramp (nA)
======  =========  ==========  =========  ================  ==============  =======================  =======================
tt      rclamp     rc          154.33     1.757             0.0204          0.05513                  0.07516
tt      rclamp     c           155.57     1.744             0.0204          0.07032                  0.07347
tt      kit clamp  c and rc    128.71     2.013             0.0211          0.2078                   0.04188
ss      rclamp     rc          117.66     1.823             0.0261          7.063                    7.077
ss      rclamp     c           118.41     1.816             0.0261          7.081                    7.076
ss      kit clamp  c and rc    92.42      2.076             0.0263          7.864                    7.603
======  =========  ==========  =========  ================  ==============  =======================  =======================

Both edge currents are set mostly by the 10 Ω source. VDD at the cell, the supply less
10 Ω times the current, is where each clamp holds the rail at that current, so the edge
figure ranks the clamps by the voltage that they hold, not by the current that they
could carry.

The leakage 0.1 ms after the ramp is the DC leakage at the supply. The kit clamp's
leakage 10 µs after the edge lies above it, because its trigger node settles more slowly
than that of rclamp, and the clamp still conducts slightly at that time.

4. Held Voltage at a Forced Current
===================================

The hold bench forces a current into the supply pin, ramped from 0 to its value in 10 ns
and held, with ground at 0 V, and reads the supply at the cell at 100 ns. Each clamp
then carries the whole current, so the figure ranks the clamps by the voltage that they
hold at a given current. The voltages are given in the following table.

======  =========  ==========  =========  ==========  ==========  ==========
corner  clamp      extraction  50 mA (V)  100 mA (V)  200 mA (V)  400 mA (V)
======  =========  ==========  =========  ==========  ==========  ==========
tt      rclamp     rc          1.217      1.483       1.926       2.733
tt      rclamp     c           1.212      1.475       1.910       2.700
tt      kit clamp  c and rc    1.439      1.815       2.457       3.679
ss      rclamp     rc          1.356      1.689       2.234       3.209
ss      rclamp     c           1.352      1.681       2.218       3.176
ss      kit clamp  c and rc    1.643      2.139       2.990       4.637
======  =========  ==========  =========  ==========  ==========  ==========

The difference between the two rows of rclamp at one current is the drop across its
supply wiring, which the kit clamp's rows leave out. The row ``rclamp_hold_v`` of
``signoff/scarpad.toml`` binds the rc figure at 200 mA to at most 2.6 V at every corner.

5. Area and Current Density
===========================

The area of rclamp is its LEF size, guard rings included. The kit clamp's area is the
sum of the bounding boxes of its three cells in the kit's GDS
(``sg13g2_Clamp_N43N43D4R`` 81.24 × 25.66 µm, ``sg13g2_RCClampResistor`` 42.65 × 21.22
µm, ``sg13g2_RCClampInverter`` 80.36 × 36.25 µm). In the pad the three cells lie within
81.24 × 95.69 µm (7774 µm²), the gaps between them included, and the pad's supply buses
run over them. The figures are given in the following table.

======  =========  ==========  ==========  =========  =============
corner  clamp      extraction  area (µm²)  edge (mA)  edge (µA/µm²)
======  =========  ==========  ==========  =========  =============
tt      rclamp     rc          4048.3      154.33     38.12
tt      rclamp     c           4048.3      155.57     38.43
tt      kit clamp  c and rc    5902.7      128.71     21.80
ss      rclamp     rc          4048.3      117.66     29.06
ss      rclamp     c           4048.3      118.41     29.25
ss      kit clamp  c and rc    5902.7      92.42      15.66
======  =========  ==========  ==========  =========  =============

rclamp takes 0.69 times the area of the kit clamp.

6. rclamp on the Edge
=====================

rclamp (rc) is run under the edge bench's conditions at tt from 0 to 20 ns on a 0.1 ns
grid. The clamp current, the trigger node and the supply at the cell are in
``doc/study_rclamp_edge.csv`` and are plotted below. The current at 10 ns agrees with
the edge bench within 0.5 %.

.. image:: study_rclamp_edge.png
   :alt: rclamp clamp current, trigger node and supply against time on the 10 ns edge

7. Limits of the Comparison
===========================

In the kit edge bench gmin is raised from 1 pS to 10 µS. The kit's antenna diode on the
clamp gate changes its current abruptly at −3 n Vt, where ngspice passes from the
forward to the breakdown branch of its model, and when the inverter pulls the gate back
to 0 V after the edge the transient stops there ("Timestep too small"). Lower values of
gmin stop in the same way. ngspice adds gmin across each diode junction. The kit's MOS
model uses a fixed one of its own and its rppd model has no junction, so only the
antenna diode takes it, and the added current is at most gmin times the gate voltage.
That bound is given in the following table as a share of the figure that it touches. The
kit's hold bench raises gmin to 10 µS as well, because with the default its transient
made no progress in 5 minutes at tt, and the share of its forced current is the largest
over the four currents. The ramp bench runs with the default gmin.

======  =================  =====================  =================  ===========================  =======================
corner  gate at 10 ns (V)  share of edge current  gate at 10 µs (V)  share of leakage after edge  share of forced current
======  =================  =====================  =================  ===========================  =======================
tt      1.999              1.55e-04               2.28e-09           1.10e-04                     2.87e-04
ss      2.060              2.23e-04               1.34e-07           1.70e-04                     3.28e-04
======  =================  =====================  =================  ===========================  =======================

The substrate under ``sg13g2_RCClampResistor`` has no tap in that cell, so its extracted
netlist gives the rppd bodies and the wiring capacitance to the substrate a node of
their own, where the pad ties them to ``iovss``. The kit clamp's area leaves out the
pad's buses and the space between the cells, while rclamp's area includes its guard
rings. The configuration ``signoff/kit_io.toml`` names the planned fast corner because
its kind needs a second extreme, and the study does not run it.
