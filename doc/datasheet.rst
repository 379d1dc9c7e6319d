.. ---------------------------------------------------------------------------
.. datasheet.rst    scarpad_hv library datasheet
.. ---------------------------------------------------------------------------

======================
scarpad_hv Datasheet
======================

1. Library
==========

scarpad_hv is a 3.3 V cell library for IHP SG13G2. Every transistor is a
thick-oxide ``sg13_hv_nmos`` or ``sg13_hv_pmos``, the rail clamp adds an ``rppd``
resistor and ``cap_cmim`` capacitors, the input clamp an ``rppd`` series resistor,
and every dimension comes from the rule table
``rules/sg13g2.yaml``, in which each entry cites the rule of SG13G2 Layout Rules
that it satisfies. The row cells share one site, ``scarpad_hv``, and one row
template, and are placed by OpenROAD like any standard cell. Block cells are
delivered as LEF blocks with their wells tied inside. The output driver ``odrv``,
the rail clamp ``rclamp``, the input clamp ``igg``, the bond pad ``bondpad`` and
the seal ring ``sealring`` are drawn.

The library is judged by ``signoff``, which runs the kit's KLayout DRC decks (main
and maximal), Magic extraction with Netgen LVS, and the LEF, abutment and
originality checks. Only a last line of ``SIGNOFF PASS`` is signed off. Items not
met yet stand in ``signoff/pending``.

2. Corners
==========

The locked corners are given in the following table.

====== ======= ========= ================ ====== ====== ==================================
corner process VDD (V)   temperature (°C) res    cap    Liberty file
====== ======= ========= ================ ====== ====== ==================================
tt     tt      3.30      25               typ    typ    ``lib/scarpad_hv_tt_3p30V_25C.lib``
ss     ss      3.00      125              wcs    wcs    ``lib/scarpad_hv_ss_3p00V_125C.lib``
====== ======= ========= ================ ====== ====== ==================================

Both Liberty files hold ``hinv_x2``, ``hdff_x1`` and the three ``odrv``
variants. They are written by ``scarpad characterise`` from ngspice runs on the
netlists that ``signoff extract`` writes, with the model sections that
``signoff`` selects for each corner. Delays are taken at 50 % of the supply.
Slews are taken from 20 % to 80 % and scaled by the Liberty's
``slew_derate_from_library`` of 0.6, so that an input ramp of index s is a
straight full-swing ramp of length s. Internal energy is the supply energy of
the transition, less leakage over the same window, less the load's C·V² only
where the supply charges the load (an output that rises, and ``odrv`` enabled
to high). Pin capacitance is the charge that the input source delivers during
its ramp, and after it while the output settles, divided by the swing, at the
middle of the grid (0.4 ns and 30 fF for row cells, 0.64 ns and 14 pF for
``odrv``). Leakage is taken in each input state from an operating point.

A three-state enable of ``odrv`` starts with PAD at the other rail. A disable
is timed from OE at 50 % until the output device that held PAD has let go,
when its drain current has fallen to 10 % of its value before the edge. For
that run PAD is held by a source at 10 % of the supply from its rail, the edge
of a valid level, and the source reads the current. PAD does not move, so the
load has no part and each disable table repeats one value across its loads.
The transition of a disable is that device's gate edge from 20 to 80 % over
the derate, because PAD has no edge of its own. A disable from low is the rise
table and a disable from high the fall table (section 6.5). The PAD
capacitance is the charge drawn by an ideal 1 ns ramp on PAD with OE low,
divided by the swing.

3. Row Template
===============

Every row cell is a whole number of sites wide and exactly one site high. The
template is given in the following table, with y measured from the cell's bottom
edge at the centre of the VSS rail. Each value is an entry of the rule table,
or follows from entries as shown, and the rule named is the one it meets.

=============================== ====================================== ==================================
item                            value (µm)                             rule (SG13G2 Layout Rules)
=============================== ====================================== ==================================
site ``scarpad_hv``             0.48 × 5.04, CLASS CORE, SYMMETRY Y    Metal2 pitch 0.48 (M2.b), 12 Metal1 tracks of 0.42 (M1.b)
VSS rail, Metal1                y −0.24 to 0.24, full width            M1.a, 0.48 wide by choice
VDD rail, Metal1                y 4.80 to 5.28, full width             M1.a, 0.48 wide by choice
ptap1 bar, Activ                y −0.15 to 0.15, full width            Cnt.c (5.14)
ptap1 bar, pSD                  y −0.18 to 0.18, full width            pSD.c1 exactly, and pSD.a, Cnt.g2 (5.10, 5.14)
ntap1 bar, Activ in NWell       y 4.89 to 5.19, full width             Cnt.c (5.14)
bar contacts                    one per site at x = 0.24 + 0.48 k      Cnt.a, Cnt.b (5.14)
NMOS Activ                      y 0.58 to 1.62 (Wn = 1.04)             pSD.j1, 0.40 to the ptap1 pSD (5.10)
NWell lower edge                y 2.24                                 NW.d1, 0.62 above the NMOS (5.1)
PMOS Activ                      y 2.86 to 4.46 (Wp = 1.60)             NW.c1, 0.62 inside NWell (5.1)
pSD of the PMOS region          y 2.24 to 4.86, full width             pSD.i1 (0.40 over the gate) and pSD.d1 (0.03 to the ntap1 bar), both exactly (5.10)
NWell upper edge                y 5.81, full width                     NW.e1, 0.62 beyond the ntap1 bar (5.1)
ThickGateOx                     y −0.42 to 5.46, full width            TGO.a, 0.27 beyond both bars (5.7)
Activ to a side edge            0.105 at least                         half of Act.b (5.5)
gate                            L = 0.45, contacted pitch 0.96         Gat.a3 (5.8), Cnt.f (5.14)
gate end cap                    0.18                                   Gat.c (5.8)
signal pin                      0.29 wide, y 1.75 to 2.84              V1.c1, holds Via1 with end caps (5.19)
end cap, outer ntap1 set-back   0.62                                   NW.e1 (5.1)
end cap, outer ptap1 set-back   0.27                                   TGO.a (5.7)
=============================== ====================================== ==================================

The budget between the bars is 0.58 + Wn + 1.24 + Wp + 0.58 = 5.04 µm, so
Wn + Wp is at most 2.64 µm per finger. One straight poly line crosses both
devices, so both channel lengths are 0.45 µm in row cells. The DigiBnd layer is
not drawn, so the full analog NWell rules hold and row cells may sit beside
block cells.

NWell, both pSD regions, ThickGateOx, both rails and both bars run to both side
edges in every row cell, so that any two cells abut in either orientation and the
bars run unbroken along a row. Only Activ, poly, contacts and inner Metal1 stop
inside a cell. Bar contacts lie only on the site grid, so that the contacts of two
rows sharing a bar always coincide, also where one of the rows is cut.

4. Pins
=======

Every signal pin of the row cells is a Metal1 shape at least 0.29 µm wide,
centred on a Metal2 column (x = 0.48 k inside the cell). It holds a Via1 with
its end caps clear of every obstruction, so the router needs no Metal1 patch at
the pin. In ``hinv_x2``, ``hbuf_x4`` and ``htie`` the pins are 1.09 µm tall and
cover the Metal1 tracks at y = 2.10 and 2.52 µm; in ``hdff_x1`` they are pads of
0.29 × 0.32 µm (section 5). The LEF pins are these shapes and the two rails. All
other Metal1 of a cell (the source straps, the drain strap and its link to the
output pad, the tie strap of ``htap``, the routes of ``hdff_x1``) lies under LEF
obstructions, so the router never lands a via on a narrow wire. Where a route
of ``hdff_x1`` ends at a pad, its obstruction stops at the pad's edge.
``scarpad/checks/pins.py`` checks the rule in ``tests/test_row_cells.py``.

5. Row Cells
============

The row cells delivered are listed in the following table. Areas are the
``CELL.area_um2`` figures of ``signoff run signoff/scarpad.toml`` on 2026-12-20.

========= =================== ======= ============== ========== ==================================================
cell      function            sites   size (µm)      area (µm²) devices
========= =================== ======= ============== ========== ==================================================
hinv_x2   Y = !A              5       2.40 × 5.04    12.10      2 NMOS fingers (1.04/0.45), 2 PMOS fingers (1.60/0.45)
htap      ties                2       0.96 × 5.04    4.84       none, one column of four substrate-tie contacts
hend      row end cap         3       1.44 × 5.04    7.26       none, bars set back on the outer side
hdff_x1   Q = D on rising CLK 32      15.36 × 5.04   77.41      10 NMOS (0.50/0.45), 10 PMOS (0.70/0.45)
hbuf_x4   X = A               13      6.24 × 5.04    31.45      2 + 4 NMOS fingers (1.04/0.45), 2 + 4 PMOS fingers (1.60/0.45)
htie      HI = 1, LO = 0      4       1.92 × 5.04    9.68       1 NMOS (1.04/0.45), 1 PMOS (1.60/0.45), each gate tied through the other device
hfill_1   fill                1       0.48 × 5.04    2.42       none, rails, bars and wells only
hfill_2   fill                2       0.96 × 5.04    4.84       none, rails, bars and wells only
hfill_4   fill                4       1.92 × 5.04    9.68       none, rails, bars and wells only
========= =================== ======= ============== ========== ==================================================

``hbuf_x4`` is a first stage of two fingers, the size of ``hinv_x2``, driving a
second stage of four, with A on the Metal2 column at x = 0.48 µm and X at
3.84 µm. Its timing at an input slew of 0.15 ns into 100 fF, both grid points,
is given in the following table from the committed Liberty files of ``scarpad
characterise`` on 2026-12-20, which the ``arcs`` check of ``signoff run
signoff/scarpad.toml`` on the same day simulated again within its bounds.

====== ============ ============ ============ ============ ============ =============================
corner cell_rise    cell_fall    rise slew    fall slew    A (fF)       leakage, !A and A (pW)
       (ps)         (ps)         (ps)         (ps)
====== ============ ============ ============ ============ ============ =============================
tt     223.9        210.2        318.2        191.5        10.41        3.16 and 2.79
ss     331.6        299.2        501.1        283.4        9.96         401.4 and 281.6
====== ============ ============ ============ ============ ============ =============================

In ``htie`` the NMOS, gate on HI, pulls LO down, and the PMOS, gate on LO,
pulls HI up, so no gate connects straight to a rail. Its Liberty holds HI and
LO with the functions 1 and 0 and no timing arcs. The fill cells carry no
device, and their Liberty holds only their area. Characterising the five cells
at both corners took 1.13 core-minutes, and ``hinv_x2`` 0.47 core-minutes, in
the run of ``scarpad characterise --jobs 2`` on 2026-12-20 beside that of
d02ebe5 (design review row 49), at a load average of 1 to 20 on 8 cores from
other work. Its Liberty groups equal those of the committed files.

The pins of ``hinv_x2`` are A on the Metal2 column at x = 0.48 µm and Y at
x = 1.44 µm. The sources of both fingers sit at the side edges and are strapped
to the rails, and the shared drain is in the middle.

The timing of ``hinv_x2`` at an input slew of 0.15 ns into 30 fF is given in the
following table, with its pin capacitance and leakage. The figures are read from
the committed Liberty files, written by ``scarpad characterise`` on 2026-12-19,
and the ``arcs`` check of ``signoff run signoff/scarpad.toml`` on the same day
simulated them again and agreed within its bounds of 5 % or 2 ps (delay and
slew) and a factor of 1.35 (capacitance, leakage, energy).

====== ============ ============ ============ ============ ============ =============================
corner cell_rise    cell_fall    rise slew    fall slew    A (fF)       leakage, !A and A (pW)
       (ps)         (ps)         (ps)         (ps)
====== ============ ============ ============ ============ ============ =============================
tt     122.4        81.2         196.2        119.3        10.35        0.80 and 1.18
ss     173.2        109.3        308.8        163.0        9.89         53.9 and 173.7
====== ============ ============ ============ ============ ============ =============================

The fanout-of-four delay of ``hinv_x2`` at tt is 136.6 ps (rise 166.9 ps, fall
106.3 ps), found from the tt tables by ``scarpad.studies.fo4`` at a load of four
input capacitances (41.4 fF) and the stage's own output slew. A chain of
extracted inverters in ngspice gives 127.7 ps (``tests/test_fo4.py``, run on
2026-12-19). The kit's 1.2 V ``sg13g2_inv_2`` at its typical corner gives
58.7 ps by the same procedure on the kit's typical Liberty, as context only,
because it is a thin-oxide cell at a third of the supply.

One entry of each energy table (0.05 ns, 30 fF, tt) is compared with a hand sum
of the wiring, junction and overlap capacitances of node Y and the simulated
charge of the device that turns off, in ``tests/test_hand_energy.py``. The
Liberty gives 81.6 fJ for the rise and −25.1 fJ for the fall against 75.7 and
−20.6 fJ by hand (run of 2026-12-19).

The internal energy of the falling output is negative at fast inputs and small
loads (−25 fJ at 0.05 ns and 30 fF, tt), because the rising input returns to VDD
the charge held between A and VDD (the wiring capacitance to VDD and the gate
of the conducting PMOS, whose channel is tied to VDD). The rising output draws
that charge again, and the sum of the two edges, which
``signoff`` compares, is positive at every grid point.

``htap`` carries, besides its bar contacts, a column of four extra substrate-tie
contacts at x = 0.48 µm rising from the ptap1 bar to the top of the NMOS band.
The NWell side has no extra tie, because the PMOS-region pSD must run unbroken to
both side edges and leaves no room for an ntap1 between it and the bar.

``hdff_x1`` is a rising-edge master-slave flip-flop without reset. Transmission
gates pass D into the master while CLK is low and the master into the slave while
CLK is high, and a clocked inverter closes each latch in the other phase. Two
inverters make the inner phases CN and CP from CLK. Q is the slave latch node
itself, driven by the slave's forward inverter, so no output buffer adds area or
delay, and a heavy load on Q slows the cell (3.8 ns into 300 fF at tt). Every
gate is shared by its NMOS and PMOS, so the poly runs straight through both
devices. All inner wiring is Metal1 on the 0.42 µm track grid, with poly jumpers
in four Activ breaks where a net must pass under another. The routes were found
by ``tools/route_hdff.py``, whose output is committed in ``scarpad/rows/hdff.py``
and compared with it by ``tests/test_route_hdff.py``. The pins are Metal1 pads of
0.29 × 0.32 µm on Metal2 columns: CLK at x = 14.40 µm, D at 0.96 µm and Q at
10.08 µm.

The timing of ``hdff_x1`` is given in the following table at a clock slew of
0.15 ns into 30 fF (clock-to-Q) and at data and clock slews of 0.4 ns
(constraints), from the committed Liberty files of ``scarpad characterise`` on
2026-12-19. The ``arcs`` check of ``signoff run signoff/scarpad.toml`` on the
same day simulated the clock-to-Q tables again, and ran the cell at one grid
point of each constraint and pulse width and 30 % short of it, which it passed.

====== ========= ========= ========= ========= ========= ========= ========= =========
corner CLK to Q  CLK to Q  setup D   setup D   hold D    hold D    pulse     pulse
       rise (ps) fall (ps) rise (ps) fall (ps) rise (ps) fall (ps) high (ps) low (ps)
====== ========= ========= ========= ========= ========= ========= ========= =========
tt     797       598       −68       81        137       −19       269       383
ss     1233      896       −113      123       188       −10       387       512
====== ========= ========= ========= ========= ========= ========= ========= =========

Setup, hold and minimum pulse width are the least values at which clock-to-Q
stays within 10 % of its value with the data or the pulse far from the edge,
into 8 fF. Each is found by bisection in 12 halvings of an interval that grows
with the two slews, after one run at each end of it. The Liberty header states
the same. The pin capacitance is 3.04 fF on CLK and 10.6 fF on D (tt), the D
figure taken with CLK low, while the master follows D. Characterising
``hdff_x1`` at both corners took 8.2 core-minutes, 6.3 of them in the setup,
hold and pulse searches, in the run of ``scarpad characterise --jobs 2`` on
2026-12-20 beside that of d02ebe5 (design review row 49).

The kit's 1.2 V ``sg13g2_dfrbp_1`` is given here as context, from its typical
Liberty interpolated at the same points. Its area is 52.62 µm², its clock-to-Q
into 30 fF is 323 ps (rise) and 294 ps (fall), its setup at 0.4 ns slews is
171 and 157 ps and its hold −118 and −79 ps, for rising and falling D. It is a
thin-oxide cell at 1.2 V with a reset, so these are not like-for-like figures.

``hend`` is three sites wide, one more than first planned. On two sites its ntap1
bar, set back 0.62 µm on the outer side, leaves room for one contact only at
0.19 µm from the inner side, off the site grid, where a row that runs on past a
cut puts its own contact 0.24 µm from the same line. The two merge into one
oblong contact. On three sites the bar holds a contact on the grid, and the outer
contacts that cannot sit on the grid are left out.

The abutment array of ``signoff`` ends every row with end caps at the same x, so
it never places a cut row beside a row that runs on. ``tests/test_row_cut.py``
(``make row-cut``) stands in for that arrangement. It runs the kit's main and
maximal decks on a cut row between two full rows of ``hinv_x2``, and the item
stays open as ``plan:tool:row_cut`` in ``signoff/pending``. The planted fault
``hend_off_grid`` moves the inner ntap1 contact of ``hend`` 0.05 µm off the site
grid. ``signoff``'s ``drc`` and ``abutment`` pass it (``signoff run --only
drc,abutment`` on a patched copy, 2026-12-19), and the row-cut test fails it on
CntB.a1.

6. Output Driver odrv
=====================

``odrv`` is a three-state 3.3 V output slice in the guard-ringed finger style of
ESD protection for CMOS output buffers in scaled-down VLSI (section 3.2 and Fig.
6). A pre-driver forms the gate signals PG and NG from A and OE, so that PAD
follows A while OE is high and floats while OE is low. The output NMOS has
``fingers`` fingers of width W and the output PMOS twice as many of width 1.55 W,
both at L = 0.60 µm, with shared source and drain diffusions. d is the space from
each drain contact to its gate, and the source side stays at Cnt.f (0.11 µm).

6.1 Pins
--------

The pins are listed in the following table. All metal that is not a pin lies
under LEF obstructions, and Metal1 is obstructed over the whole block.

====== ======================= ============== ==========================================
pin    direction               layer          note
====== ======================= ============== ==========================================
A      input                   Metal2         track from the left edge into the pre-driver
OE     input                   Metal2         track from the left edge into the pre-driver
PAD    output, three-state     Metal3,        both drain buses and the link between them;
                               TopMetal2      TopMetal2 over the link, for a bond pad
VDD    supply                  Metal3         strap along the bottom edge, PMOS source bus
VSS    supply                  Metal3         NMOS source bus, strap along the top edge
====== ======================= ============== ==========================================

6.2 Floor Plan
--------------

From the bottom edge up, the block holds the VDD strap, the output NMOS in its
rings, the pre-driver, the output PMOS in its rings and the VSS strap. Over each
output device the source bus covers the half away from the pre-driver and the PAD
bus the half next to it, and a Metal3 link of at most 20 µm width joins the two
PAD buses over the pre-driver, so that no metal is wider than 30 µm (Slt.c) and
no slit is needed. Two vertical Metal2 straps on the right join the supply buses,
the edge straps and the pre-driver's rails. The whole block is ThickGateOx, and
its outline is a whole number of sites and rows with the edge margins of
section 8.2.

Over the whole Metal3 link, Metal4, Metal5, TopMetal1 and TopMetal2 are
stacked through full fields of Via3, Via4, TopVia1 and TopVia2, so that PAD is
also a TopMetal2 pin on which the wiring from a bond pad lands. The PAD label
stays on the Metal3 bus of the NMOS. Metal4, Metal5 and TopMetal1 over the link
are obstructions in the LEF.

Each output device sits in two guard rings. The NMOS has an inner ptap1 ring to
VSS and an outer ntap1 ring in an NWell annulus to VDD. The PMOS has an inner
ntap1 ring to VDD inside its own NWell and an outer ptap1 ring to VSS. Every ring
is a closed loop of tap Activ 0.50 µm wide with a contact on each corner and
contacts along its centre line at most 0.40 µm apart, covered in Metal1 over its
whole loop and strapped through Via1 and Via2 to its supply. The inner ring lies
0.45 µm from the device's Activ and gate poly, and the two rings are 1.24 µm apart
(NW.f1 plus NW.e1).

6.3 Variants
------------

The three delivered variants are given in the following table. Areas are the
``CELL.area_um2`` figures of ``signoff run signoff/scarpad.toml`` on 2026-12-20.

=========== ======= ====== ====== ========== ========== ================ ============
variant     fingers W (µm) d (µm) NMOS (µm)  PMOS (µm)  size (µm)        area (µm²)
=========== ======= ====== ====== ========== ========== ================ ============
odrv_dmin   8       10.0   0.11   80         248        29.28 × 55.44    1,623.3
odrv_d1u    8       10.0   1.0    80         248        40.32 × 55.44    2,235.3
odrv_d5u    8       10.0   5.0    80         248        104.16 × 55.44   5,774.6
=========== ======= ====== ====== ========== ========== ================ ============

The PSP model of the kit holds no diffusion resistance between the drain contact
and the gate, so d changes the drain junction's area and perimeter and the
wiring, not a modelled ballast resistance.

6.4 Output Current and Drain Resistance
---------------------------------------

The sink current is taken with A low, OE high and PAD held at 3.3 V, and the
source current with A high, OE high and PAD held at 0 V, so that Vgs = Vds =
3.3 V in magnitude. The bench ``odrv_iv`` feeds 3.3 V at both corners, as the
figure is defined, and the spec rows ``odrv_sink_ma`` and ``odrv_source_ma``
require at least 20 mA from every variant at tt and ss. The figures of ``signoff
run signoff/scarpad.toml`` in ``make test`` on 2026-12-20 are given in the following
table, with the PAD capacitance of the committed Liberty files (OE low) and the
current per unit area. The kit rows are the output stage of
``sg13g2_IOPadOut30mA`` (``sg13g2_Clamp_N15N15D`` and ``sg13g2_Clamp_P15N15D``,
66 µm and 199.8 µm at L = 0.6 µm) with its gates driven directly, on the same
conditions, from ``make study`` on 2026-12-20 (section 6.6). Its area is the sum
of the two cells' bounding boxes in the kit's GDS.

====== =========== ========== ========= =========== ============= =============== ==========
corner driver      area (µm²) sink (mA) source (mA) sink (µA/µm²) source (µA/µm²) PAD (pF)
====== =========== ========== ========= =========== ============= =============== ==========
tt     odrv_dmin   1,623.3    36.23     32.10       22.3          19.8            0.152
tt     odrv_d1u    2,235.3    36.22     31.94       16.2          14.3            0.324
tt     odrv_d5u    5,774.6    36.11     30.92       6.3           5.4             1.142
tt     kit stage   2,481.7    30.02     28.87       12.1          11.6
ss     odrv_dmin   1,623.3    25.54     23.93       15.7          14.7            0.157
ss     odrv_d1u    2,235.3    25.54     23.85       11.4          10.7            0.353
ss     odrv_d5u    5,774.6    25.48     23.30       4.4           4.0             1.277
ss     kit stage   2,481.7    21.02     20.88       8.5           8.4
====== =========== ========== ========= =========== ============= =============== ==========

At the drain currents per micrometre of the thick-oxide devices at L = 0.60 µm
and tt (0.459 mA/µm NMOS, 0.149 mA/µm PMOS, at Vgs = Vds = 3.3 V), 80 µm of
NMOS and 248 µm of PMOS give 36.7 mA sink and 37.0 mA source before wiring.
``odrv_dmin`` reaches 98.7 % of the first and 86.9 % of the second
(``tests/test_hand_models.py``, which holds each within a factor of 1.25). The
source loses more in the longer source buses of the 248 µm device. The drain
side matters little at Vds = 3.3 V, where the devices are saturated: with PAD
on TopMetal2 the PMOS drain resistance fell by a third, and every current of the
table stayed the same to 0.01 mA in ``signoff run --only spec`` of 2026-12-20.
The sink and source current of ``odrv_dmin`` against PAD voltage at tt
is plotted beside the kit stage in ``doc/study_odrv_kit_iv.png``, from the run
of ``make study`` on 2026-12-20 (``doc/study_odrv_kit_iv.csv``).

The drain resistance is the resistance of the extracted network from the PAD
pin to the output drains, with the devices removed (``scarpad
drain-resistance``). It is given in the following table for all drains of one
device tied together and for the worst single finger. Magic extracts one
netlist for both corners with the kit's typical sheet and cut resistances, so
the figures are typical. Run on the netlists of ``signoff extract`` on
2026-12-20, with PAD on TopMetal2.

=========== ============== ================= ============== =================
variant     NMOS, tied (Ω) NMOS, finger (Ω)  PMOS, tied (Ω) PMOS, finger (Ω)
=========== ============== ================= ============== =================
odrv_dmin   0.564          2.240             0.333          1.645
odrv_d1u    0.562          2.239             0.281          1.720
odrv_d5u    0.617          2.566             0.442          2.425
=========== ============== ================= ============== =================

Almost all of it lies in the contact and via cuts, at 17 Ω per contact and 9 Ω
per via, which Magic gives each cut. The TopMetal2 stack over the link runs
beside its Metal3 and took the PMOS figures down from 0.490, 0.361 and 0.501 Ω
tied when PAD was on Metal3 alone (design review row 54). For ``odrv_dmin`` the
sum of sheet resistance times squares and the cut resistances of the rule
table's electrical section, with the stack as a second path along the link,
gives 0.518 Ω (NMOS) and 0.323 Ω (PMOS) tied, within 9 % of the extracted
figures (``tests/test_hand_models.py``, band of a factor of √2).

6.5 Timing and Power
--------------------

The timing of each variant at an input slew of 0.1 ns is given in the following
table, read from the committed Liberty files written by ``scarpad characterise``
on 2026-12-20 with PAD on TopMetal2. The ``arcs`` check of ``signoff run
signoff/scarpad.toml`` on the same day simulated the A-to-PAD and enable tables
again and agreed within its bounds of 5 % or 2 ps. The disable tables, which that
check does not simulate, were written again by ``scarpad characterise`` on
2026-12-20 with the definition of section 2 and are held to a second simulation
below. Delay is from A at 50 % to PAD at 50 % with OE high, and transition is
PAD's 20 to 80 % edge over the derate of 0.6.

====== =========== ======= ======= ======= ============ ============ ============ ============
corner variant     load    rise    fall    rise         fall         enable       disable
                   (pF)    (ns)    (ns)    trans. (ns)  trans. (ns)  rise (ns)    fall (ns)
====== =========== ======= ======= ======= ============ ============ ============ ============
tt     odrv_dmin   6       0.560   0.558   0.822        0.699        0.554        0.372
tt     odrv_dmin   30      1.849   1.686   3.854        3.211        1.844        0.372
tt     odrv_d1u    6       0.573   0.572   0.845        0.720        0.566        0.376
tt     odrv_d1u    30      1.868   1.702   3.893        3.230        1.863        0.376
tt     odrv_d5u    6       0.654   0.650   0.975        0.827        0.643        0.420
tt     odrv_d5u    30      1.993   1.788   4.130        3.339        1.982        0.420
ss     odrv_dmin   6       0.818   0.843   1.202        1.086        0.813        0.527
ss     odrv_dmin   30      2.712   2.575   5.646        4.992        2.708        0.527
ss     odrv_d1u    6       0.837   0.865   1.238        1.120        0.832        0.532
ss     odrv_d1u    30      2.737   2.599   5.698        5.027        2.733        0.532
ss     odrv_d5u    6       0.953   0.983   1.433        1.293        0.942        0.582
ss     odrv_d5u    30      2.897   2.720   6.000        5.203        2.886        0.582
====== =========== ======= ======= ======= ============ ============ ============ ============

The enable column is OE to PAD rising with A high, and the disable column OE
until the PMOS that held PAD high has let go (section 2). The input capacitance is
0.164 pF on A and 0.106 pF on OE at tt, 0.157 and 0.101 pF at ss, from about 85
µm and 55 µm of pre-driver gate. Leakage of ``odrv_dmin`` at tt is 9.3 pW with A
and OE low and 32.2 pW with both high. It is taken from a capacitance-only
extraction, because at a few picoamperes it moved by up to 11 % with the node
order of the resistance extraction (design review row 22). The Verilog models carry the delays of
the middle of the tables, with OE to PAD as six delays (0 to 1, 1 to 0, 0 to Z,
Z to 1, 1 to Z, Z to 0), each moved into the range that both corners' tables
share. Characterising the three variants at both corners took 7.5 core-minutes,
2.3 to 2.7 for each, in the run of ``scarpad characterise --jobs 2`` on
2026-12-20 that wrote the committed files after the drivers were redrawn on the
row grid (section 8.2), with a 15-minute load average of 15 on 8 cores at its
end; the run beside that of d02ebe5 took 7.0 on the drivers drawn before
(design review row 49).

The disable was first timed from OE at 50 % to the gate of the output device at
50 %. With the threshold of the thick-oxide devices near 0.7 V, a device whose
gate has moved half the swing still has about 0.9 V of overdrive and carries
most of its current, so that definition read 12 to 56 % early against the drain
current (design review row 30). The Liberty files now time the disable by the
drain current, as section 2 gives it.

The bench ``odrv_disable`` simulates the disables of ``odrv_dmin`` a second time
through ``signoff``, with its models and corner sections, from a deck of its
own, and its post script (``scarpad.studies.disable_current``) reads the held
current. It runs at the slews of two table entries, the middle (0.64 ns,
14 pF) and the fastest slew into the largest load (0.1 ns, 30 pF), with both
edges at both corners. The bench has no spec row, so ``make test`` runs it by
``signoff sim signoff/scarpad.toml odrv_disable`` after the sign-off run, in
33 s of wall time and 44 s of CPU time (``disable-sim`` stage, 2026-12-20).
``tests/test_hand_models.py`` then holds each figure within a factor of 1.05 of
the Liberty entry of its edge. Twice and half the figure, and the other edge's
entry at the same point, must fall outside that band, and the two edges'
entries differ by 18 to 27 % at these points. The figures of that bench in
``make test`` of 2026-12-20, with PAD on TopMetal2, are given in the following
table, beside the gate-timed entries of the Liberty files as committed before
the change. The run and its Liberty column are of ``odrv_dmin`` as drawn before
the row grid. Characterised again on the grid, the four entries of each corner
moved by at most 0.31 %.

====== ========= ====== ====== ============ ============ ============ =========
corner disable   slew   load   gate at 50 % Liberty      odrv_disable ratio
       from      (ns)   (pF)   (ns)         (ns)         (ns)
====== ========= ====== ====== ============ ============ ============ =========
tt     low       0.64   14     0.515        0.579        0.579        0.999
tt     low       0.1    30     0.401        0.465        0.465        1.000
tt     high      0.64   14     0.356        0.492        0.492        0.999
tt     high      0.1    30     0.240        0.373        0.374        1.000
ss     low       0.64   14     0.694        0.779        0.778        0.999
ss     low       0.1    30     0.588        0.672        0.672        1.000
ss     high      0.64   14     0.451        0.640        0.639        1.000
ss     high      0.1    30     0.343        0.528        0.529        1.000
====== ========= ====== ====== ============ ============ ============ =========

The ratio is the bench figure over the Liberty entry. PAD is held rather than
pulled, because with a pull on the grid load the current at PAD still charges
the drain junction after the device has let go, a share Cj / (Cj + CL) of the
pull's current, which stays above 10 % for ``odrv_d1u`` and ``odrv_d5u`` at the
lightest loads (design review row 31). The held level moves the figure a
little. At tt, holding PAD at 5 % and at 20 % of the supply moved the figures
of ``odrv_dmin`` by +3 to +7 % and by −3 to −12 % (``signoff sim`` of trial
copies of the deck, 2026-12-20).

6.6 Beside the Kit's 30 mA Driver
---------------------------------

``make study`` runs the kit's output stage through the same benches, outside CI,
and writes ``doc/study_odrv_kit.rst``. The kit cells come from the netlists that
``signoff extract signoff/kit_io.toml`` writes, and no kit file is copied into
the project. ``sg13g2_Clamp_N15N15D`` is extracted with wiring capacitance only,
because Magic's resistance extraction of that cell stops on signal 11, so the
kit's sink current carries no metal resistance. The PAD transitions of the
study, both measured from the ngspice waveforms from 20 % to 80 % of the supply
with the gates or A ramped in 0.1 ns, are given in the following table (run of
2026-12-20). The delay of ``odrv_dmin`` includes its pre-driver, and the kit
stage's gates are ideal sources. The study ran on ``odrv_dmin`` as drawn before
the row grid (section 8.2), whose output stage is the same, and was not run
again. The sink and source currents of ``odrv_dmin`` in section 6.4 moved by
at most 1.1 % between the two drawings.

====== ====== =========== ============ ============ ============ ============
corner load   driver      rise (ns)    fall (ns)    rise delay   fall delay
       (pF)                                         (ns)         (ns)
====== ====== =========== ============ ============ ============ ============
tt     2      odrv_dmin   0.199        0.184        0.335        0.361
tt     2      kit stage   0.190        0.168        0.179        0.167
tt     6      odrv_dmin   0.499        0.419        0.562        0.557
tt     6      kit stage   0.524        0.472        0.419        0.395
tt     30     odrv_dmin   2.341        1.924        1.865        1.683
tt     30     kit stage   2.532        2.301        1.849        1.758
ss     2      odrv_dmin   0.291        0.280        0.486        0.539
ss     2      kit stage   0.289        0.264        0.258        0.249
ss     6      odrv_dmin   0.726        0.650        0.821        0.843
ss     6      kit stage   0.798        0.742        0.621        0.602
ss     30     odrv_dmin   3.416        2.994        2.728        2.575
ss     30     kit stage   3.854        3.608        2.794        2.709
====== ====== =========== ============ ============ ============ ============

The kit's own Liberty for ``sg13g2_IOPadOut30mA`` gives, at 0.1 ns and 2 pF,
1.865 ns rise and 1.669 ns fall delay with 0.657 and 0.999 ns transitions at
typ (1.2 and 3.3 V, 25 °C), and 3.106 and 3.116 ns with 0.978 and 1.472 ns at
slow (1.08 and 3.0 V, 125 °C). Its delay includes the level shifter from the
1.2 V core, and it measures transitions from 10 % to 90 % with no derate, so it
is quoted for reference only and never compared with the project's Liberty. Its
max_capacitance is 4.53 pF (typ) and 2.63 pF (slow).

6.7 Pre-driver
--------------

The pre-driver is a NAND of A and OE that drives PG, a NOR of A and the inverted
OE that drives NG, and the inverter of OE. Its devices are listed in the following
table, all at L = 0.45 µm. The NAND and NOR are drawn as three units of four
shared gates each, so that every input has six fingers.

=============== ============== ============== ==============================
stage           NMOS (µm)      PMOS (µm)      drives
=============== ============== ============== ==============================
NAND            2 × 6 × 3.4    2 × 6 × 4.7    PG, the gates of 248 µm PMOS
NOR             2 × 6 × 1.4    2 × 6 × 4.7    NG, the gates of 80 µm NMOS
inverter        2.0            4.0            OE inverted, to the NOR
=============== ============== ============== ==============================

The series pairs that turn an output device on (the NAND's NMOS for PG, the NOR's
PMOS for NG) set the sizes. They were chosen so that the slowest of the four gate
edges, 10 to 90 % of the supply, takes at most 25 % of PAD's 20 to 80 %
transition into 30 pF, which keeps the output devices switching while PAD has
barely moved and keeps the crowbar current of the crossing short. The bench
``odrv_gate`` binds this on ``odrv_dmin`` at both corners. In ``signoff run
signoff/scarpad.toml`` on 2026-12-19 it gave the following edges, with A driven
by 0.1 ns ramps and OE high.

====== ============ ============ ========== ========== ========== ========== ===========
corner PAD rise     PAD fall     PG fall    PG rise    NG rise    NG fall    slowest
       (ns)         (ns)         (ns)       (ns)       (ns)       (ns)       gate edge
====== ============ ============ ========== ========== ========== ========== ===========
tt     2.34         1.92         0.237      0.359      0.304      0.180      18.7 %
ss     3.42         2.99         0.348      0.524      0.436      0.244      17.5 %
====== ============ ============ ========== ========== ========== ========== ===========

The inputs carry the pre-driver's gates, about 85 µm of gate on A and 55 µm on
OE, so they should be driven by a buffer such as ``hbuf_x4``.

6.8 Checks
----------

``signoff`` judges drc, lvs, pex, lef and original of all three variants, and
all pass in ``signoff run signoff/scarpad.toml`` on 2026-12-20. The schematics
are written by ``scarpad/netlist.py`` from the finger count and width alone, with
one line per finger, so that LVS compares the drawn total widths with the
intended ones. The planted fault ``finger_short`` draws ``odrv_dmin`` with one
NMOS finger fewer and is caught by lvs.

The ``logic`` check passes every driven state of PAD and misses every floating
one, against both the Liberty and the Verilog model, because its pull moves about
0.1 pF while PAD holds 0.15 pF (``odrv_dmin``) to 1.28 pF (``odrv_d5u`` at ss) of
drain junction and wiring, by the PAD capacitance of the Liberty. Its items stand open in
``signoff/pending`` with a reason that starts with 'tool:'. The bench
``odrv_float`` stands in. It holds OE low, pulls PAD through 10 kΩ to each rail
for 200 ns with A at both levels, and requires PAD within 10 % of the rail, which
all three variants meet at both corners with more than 99.99 %.

``signoff``'s lvs takes ntap1 and ptap1 as wires. With the strap of each ring of
``odrv_dmin`` cut in turn in a copy, lvs failed only for the PMOS inner ring,
whose cut leaves the PMOS body on a well of its own. The ring check ``scarpad
check rings`` (``make rings``) therefore judges every ring from the GDS. The
generator writes ``CELL.rings.json`` beside each block's GDS, which names every
device in rings with the box of its Activ, and the tap, layers and supply of its
inner and outer ring, so that a block of any name is checked and two devices of
one kind are told apart. A description with a ring missing, a layer that is not
the kit's or not its tap's, or any other fault is refused with one line. For
each ring the check merges the tap Activ, requires exactly one closed ring of the right tap
around the device with one hole, contacts along the whole loop with no step over
0.40 µm, Metal1 over the whole loop, and a path through the vias to a label of
its own supply and of no other net. It caught all four cut straps, it passes on
all twelve rings of the three variants, and the planted fault ``ring_gap``, which
leaves out one segment of the NMOS inner ring, is caught by it.

6.9 Variants of Your Own
------------------------

``scarpad odrv --fingers N --width W --drain-space D --name NAME --out DIR``
writes ``NAME.gds``, ``NAME.rings.json``, ``NAME.lef`` and ``NAME.spice`` for any
variant with 2 to 32 fingers, W from 2 to 20 µm and d from 0.11 to 5 µm, on the 5 nm
grid. ``scarpad check rings --gds-dir DIR NAME`` checks its rings. A value
outside that range is refused with one line that names it, and nothing is
written. The corners of the range (2 and 32 fingers at W = 2 and 20 µm, with d
at 0.11 and 5 µm) and one odd case (3 fingers, W = 7.335 µm, d = 0.555 µm) passed
``signoff``'s drc, lvs and lef on 2026-12-19 in a configuration written for that
run, and are not run in CI. With PAD on TopMetal2, seven of them (2 fingers at
2 µm with d at 0.11 and 5 µm, 32 fingers at 20 µm with both, 2 fingers at 20 µm
with 0.11, 32 fingers at 2 µm with 5, and the odd case) passed drc, lvs and lef
again on 2026-12-20 in the same way. On the row grid, with PAD on TopMetal2,
five of them (2 fingers at 2 µm with d at 0.11, 2 fingers at 20 µm with 5,
32 fingers at 2 µm with 0.11, 32 fingers at 20 µm with 5, and the odd case)
passed drc, lvs and lef on 2026-12-20 in the same way, and their outlines and
edge margins are checked by ``tests/test_outline.py``.


7. Rail Clamp rclamp
====================

``rclamp`` is an RC-triggered clamp from VDD to VSS. An ``rppd`` resistor from
VDD and a ``cap_cmim`` capacitor to VSS form the trigger node TRIG. An inverter
drives the gate of a wide clamp NMOS, which conducts while a fast supply edge
leaves TRIG behind and stays off on a slow power-up. The clamp NMOS sits in the
double guard rings of the ``odrv`` output NMOS. The power-up rise time stated
for the die is 1 ms, and supplies must not rise faster than that in normal use.

7.1 Pins
--------

The pins are listed in the following table, with the extent of each pin
shape in µm from the block's lower left corner. Every pin shape has Metal4 over
it, joined by Via3 fields, and all other metal, from Metal1 to TopMetal1, lies
under LEF obstructions. A pin may be fed anywhere on any of its shapes
(section 7.7).

====== ========= ====== ============================================================
pin    direction layer  shapes
====== ========= ====== ============================================================
VDD    supply    Metal3 bus over the clamp drains, 0 to 62.60 by 0 to 13.62
VSS    supply    Metal3 bus over the clamp sources, 0 to 62.60 by 14.22 to 23.92;
                        columns up the block, 0 to 7.07, 14.81 to 38.41 and 39.01 to
                        62.60 by 23.92 to 41.53; bus along the top edge, 0 to 62.60
                        by 41.53 to 64.67
====== ========= ====== ============================================================

7.2 Devices
-----------

The devices are given in the following table. R and C are the rule table's
260 Ω/sq and 1.5 fF/µm² times the drawn squares and area, so τ = R·C is 0.50 µs.

============== =============================================== ==========
device         drawn                                           value
============== =============================================== ==========
rppd           0.50 µm wide, 385 squares, 11 stripes, 10 bends 100.1 kΩ
cap_cmim       4 units of 28.800 × 28.935 µm                   5.00 pF
inverter PMOS  8 × 10 µm, L = 0.45 µm                          80 µm
inverter NMOS  2 × 10 µm, L = 0.45 µm                          20 µm
clamp NMOS     50 × 20 µm, L = 0.45 µm                         1000 µm
============== =============================================== ==========

The clamp gate holds 2.0 pF, so the inverter PMOS must carry about 6.6 mA to
raise it within 1 ns, a tenth of the 10 ns edge. The 80 µm PMOS gives 16 mA at
tt. The NMOS only holds the gate low while TRIG is high, so it is a quarter of
the PMOS. On the schematic with the 10 ns edge through 10 Ω, the gate reaches
1.5 V 0.29 ns (tt) and 0.36 ns (ss) after VDD (ngspice, 2026-12-20).

7.3 Floor Plan
--------------

From the bottom edge up, the block holds the clamp NMOS in its rings, with the
drain half of its fingers next to the bottom edge and the source half above it,
and then the inverter over the clamp's left end with the rppd beside it. The
VDD bus covers the bottom edge and the drain half across the whole width. The
VSS bus covers the source half, runs up the block in three columns beside the
trigger wiring, and covers the top of the block. Each bus is Metal3 under
Metal4. The four MIM units lie over all of it. Their Metal5 plates are VSS,
joined across the gap between the two rows beside the trigger island, and tied
by Via4 fields to the VSS Metal4 under them. Their TopMetal1 plates are TRIG,
which comes down through a TopVia1 between the rows and runs in Metal4 to the
rppd and the inverter. No metal is wider than 30 µm (Slt.c). The Via3 and Via4
fields of the buses are drawn at 0.96 µm, twice the via pitch, because a full
field doubled Magic's extraction time for 3 to 6 % less supply resistance. The
block is 62.88 × 65.52 µm, 131 sites by 13 rows, 4,119.9 µm² (``rclamp.area_um2``
of ``signoff run signoff/scarpad.toml`` in ``make test``, 2026-12-20), with its
outline fitted to the row grid (section 8.2). Routes in TopMetal2 over the block couple
into TRIG, so the block should be kept clear of signal routes above it.

The rppd stripes lie under one SalBlock, with pSD and EXTBlock 0.18 µm beyond
the poly and the contacts 0.20 µm from the SalBlock (Rppd.b, Rppd.c, Rppd.d).
LVS counts each bend at its outer length 2w + s, and the schematic gives that
length, 192.5 µm. The kit's model counts a bend shorter, so the extracted value
may read about 2 % high against silicon. Extracted, the rppd simulates as
97.84 kΩ at tt and 109.84 kΩ at ss, and the four MIM units as 5.02 pF and
5.52 pF.

7.4 Benches
-----------

Three benches bind ``rclamp`` at both corners on the extracted netlist. The
edge bench drives VDD from 0 V to the corner's supply in 10 ns through 10 Ω with
VSS at ground, and the current into VDD at 10 ns must be at least 50 mA
(``rclamp_edge_ma``). The ramp bench drives VDD from 0 V to the corner's supply
in 1 ms through the same 10 Ω, and the current into VDD must stay at most 1 µA
over the ramp (``rclamp_ramp_ua``). The ramp's figure includes the MIM's own
charging current, C times the slope, about 16 nA. Both print the DC leakage once
the trigger node has settled. The figures of ``signoff run
signoff/scarpad.toml`` in ``make test`` on 2026-12-20, with the clamp on the row
grid, are given in the following table.

====== ================== ================ =====================
corner edge, at 10 ns     ramp, peak       DC leakage after ramp
====== ================== ================ =====================
tt     154.3 mA           0.020 µA         0.07 nA
ss     117.7 mA           0.026 µA         7.1 nA
====== ================== ================ =====================

The hold bench forces a current into VDD, ramped from 0 in 10 ns and held, with
VSS at ground, and reads VDD at the cell at 100 ns. A rail clamp is judged by
the voltage that it holds at its current, so this is the cell's main figure. At
200 mA VDD must stay at most 2.6 V (``rclamp_hold_v``), and stretch rows hold
the other currents to the same voltage without gating. The models hold no
snapback, so only the channel regime of the clamp NMOS is seen. The figures of
the same run, in V, are given in the following table.

====== ======== ======== ======== ========
corner 50 mA    100 mA   200 mA   400 mA
====== ======== ======== ======== ========
tt     1.216    1.483    1.926    2.732
ss     1.356    1.689    2.234    3.209
====== ======== ======== ======== ========

The 400 mA stretch row is missed at both corners, and is listed in
``signoff/pending``. With capacitance only the same layout holds 2.700 and
3.176 V there (section 7.5), so the clamp NMOS and not its wiring sets that
figure.

The clamp current, the trigger node and VDD at the cell over the 10 ns edge at
tt are plotted in ``doc/study_rclamp_edge.png`` from ``doc/study_rclamp_edge.csv``,
written by ``make study`` on 2026-12-20. The clamp turns on at about 3.5 ns, when
VDD passes the inverter's and the clamp's thresholds while TRIG is still near
0 V. From there VDD at the cell rises only slowly, because the current through the
10 Ω source grows with it, and at 10 ns the clamp holds VDD at 1.76 V (tt) and
1.82 V (ss). The edge figure is therefore set mostly by the 10 Ω source, and it
ranks clamps by the voltage that they hold at that current more than by the
current that they could carry.

The trigger time constant of the extracted netlist is compared with the rule
table in ``tests/test_hand_models.py``: 100.1 kΩ and 5.000 pF give 0.5005 µs by
the rppd sheet resistance and MIM capacitance, and an ngspice run of the same
extracted instances at tt gives 97.84 kΩ, 5.018 pF and 0.4910 µs, held within a
factor of √2 each.

7.5 Beside the Kit's Rail Clamp
-------------------------------

``make study`` runs the rail clamp of the kit's 3.3 V supply pad
``sg13g2_IOPadIOVdd`` (``sg13g2_Clamp_N43N43D4R``, ``sg13g2_RCClampResistor``
and ``sg13g2_RCClampInverter``, wired as in the pad) through the same three
benches, outside CI, and writes ``doc/study_rclamp_kit.rst``. The kit cells
come from the netlists that ``signoff extract signoff/kit_io.toml`` writes. Two
of them need a schematic of the project's own, written from the kit's CDL,
because the CDL names the clamp's ground port ``tie`` where the layout labels
``iovss``, and lists 30 ``res_rppd`` segments where the layout draws 26 rppd.
The clamp cell is extracted with wiring capacitance only, because Magic's
resistance extraction of it stops on signal 11, while its resistor and
inverter cells carry resistance. rclamp therefore runs twice, with resistance
(rc), as it is signed off, and with capacitance only (c), so that rclamp (c)
beside the kit clamp is the like-for-like pair. The kit's edge and hold runs
stall with the default ``gmin``, so the kit's edge and hold decks set it to
10 µS, and the study refuses a run in which that conductance carries more than
0.1 % of a figure. The figures of ``make study`` on 2026-12-20 are given in the
following table, with the kit clamp's area as the sum of its three cells'
bounding boxes in the kit's GDS.

====== =========== ========== ============ ============= ========== ============
corner clamp       edge (mA)  ramp peak    DC leakage    area (µm²) edge
                              (µA)         (nA)                     (µA/µm²)
====== =========== ========== ============ ============= ========== ============
tt     rclamp (rc) 154.33     0.0204       0.075         4,048.3    38.1
tt     rclamp (c)  155.57     0.0204       0.073         4,048.3    38.4
tt     kit clamp   128.71     0.0211       0.042         5,902.7    21.8
ss     rclamp (rc) 117.66     0.0261       7.08          4,048.3    29.1
ss     rclamp (c)  118.41     0.0261       7.08          4,048.3    29.3
ss     kit clamp   92.42      0.0263       7.60          5,902.7    15.7
====== =========== ========== ============ ============= ========== ============

The DC leakage is read 0.1 ms after the ramp. The voltage that each clamp holds
at a forced current, in V, is given in the following table from the same run.

====== =========== ======== ======== ======== ========
corner clamp       50 mA    100 mA   200 mA   400 mA
====== =========== ======== ======== ======== ========
tt     rclamp (rc) 1.217    1.483    1.926    2.733
tt     rclamp (c)  1.212    1.475    1.910    2.700
tt     kit clamp   1.439    1.815    2.457    3.679
ss     rclamp (rc) 1.356    1.689    2.234    3.209
ss     rclamp (c)  1.352    1.681    2.218    3.176
ss     kit clamp   1.643    2.139    2.990    4.637
====== =========== ======== ======== ======== ========

rclamp holds VDD below the kit clamp at every current and corner, in 0.69 times
its area. The two rows of rclamp differ by the drop across its supply wiring,
at most 33 mV (400 mA, ss and tt). The kit clamp's rows leave its own wiring
out. In the pad the kit's three cells lie within 81.24 × 95.69 µm, the gaps
between them included. The study ran on ``rclamp`` as drawn before the row grid
and was not run again. On the grid the clamp takes 4,119.9 µm² (section 7.3).

7.6 Checks
----------

drc, lvs, pex, lef and original pass in ``signoff run signoff/scarpad.toml`` on
2026-12-20 (the run of ``make test`` with the supply wiring of section 7.7), and
lvs compares all 65 devices. The ring check passes both rings of the clamp
NMOS. The planted fault ``trigger_shorted`` covers the rppd with Metal1 from
head to head, so TRIG sits on VDD and the clamp never turns on. In the fault run
of the same ``signoff run`` the edge bench gave 2.00 mA (tt) and 1.98 mA (ss),
and the row was reported missed.

The three benches at both corners took 3.57 core-minutes in the last such run
of 2026-12-20 on a shared machine (``scarpad bench-times``, printed by ``make
test``): the edge bench 160.3 s, the ramp bench 27.9 s and the hold bench
26.0 s. An earlier run on the same day, with less load, took 1.77
core-minutes, 10.6 s of them in the hold bench. The wider supply
wiring gives the extracted netlist 1,692 resistors against 381 before, and run
one after the other on the same machine the edge bench at tt took 28.8 s
against 13.7 s on the netlist before, and the ramp bench 5.3 s against 2.5 s.

7.7 Supply Wiring
-----------------

The clamp current enters at any point of a pin and reaches the clamp through
Metal3 and Metal4 buses that are never narrow, then through the Via2, Via1 and
contacts of each diffusion strip. The resistance from each supply pin to the
clamp devices is computed from the netlist of ``signoff extract`` by the
project's nodal solver (``scarpad pin-resistance build/extracted/rclamp.spice
VDD VSS --width 20 --length 0.45``), with the 50 clamp fingers' sources or
drains on that pin tied together and the devices removed. Magic puts a pin's
port at its label, at the centre of the pin's first shape. The hand sum takes
each strip's cuts in parallel at the rule table's 17 Ω per contact and 9 Ω per
via, the strip's Metal1 and Metal2 beyond its bus, and the bus from the label
in Metal3 and Metal4 at 0.088 Ω/sq each. ``tests/test_hand_models.py`` holds each
extracted figure within a factor of √2 of the hand sum and below 0.5 Ω. The
figures are given in the following table. The highest from any corner of any
pin shape is taken from ``doc/study_rclamp_feeds.rst``.

====== ============== =========== ===================== ===================
pin    from the label hand sum    highest from a corner before the repair,
       (Ω)            (Ω)         of a pin shape (Ω)    from the label (Ω)
====== ============== =========== ===================== ===================
VDD    0.070          0.058       0.186                 4.20
VSS    0.048          0.062       0.120                 0.075
====== ============== =========== ===================== ===================

Before the repair the VDD label sat on the 1.5 µm strap along the bottom edge,
and in the forced-current simulation of 2026-12-20 that found it, 400 mA into
VDD at tt put the port at 4.30 V while the drains sat at 2.58 to 2.65 V. The
same layout with its labels moved gave 0.076 Ω from the drain bus, and 7.1 to
9.6 Ω from the VSS strap along the top edge (design review rows 27 and 29).



8. Place and Route
==================

The row cells are placed and routed by OpenROAD-flow-scripts on a platform
overlay, and the block cells are placed among the rows as fixed macros.
``scarpad overlay`` (``make overlay``) copies the kit's ihp-sg13g2 platform
from ``$FLOW_HOME/platforms`` to ``build/platform/``, puts the library's LEF,
Liberty and GDS in place of the kit's cells, and rewrites every setting that
names a cell. The overlay is written from the committed LEF and Liberty and the
built GDS, and is not committed. A design selects it with ``PLATFORM =
ihp-sg13g2`` and ``PLATFORM_DIR`` set to the absolute path of
``build/platform``, and must fix ``OR_SEED``.

8.1 Overlay Settings
--------------------

The settings of the overlay are given in the following table. The platform sets
several of them with ``=``, so that a design configuration cannot override
them, and the overlay therefore rewrites the platform's own lines. The reasons
are the findings of a trial route of a 20-stage ``hinv_x2`` chain on
2026-12-19 and of a second trial on 2026-12-20, in which ``odrv_dmin`` was
fixed among the rows of ``chain``.

=========================== ======================================== ==========================================
setting                     value                                    reason
=========================== ======================================== ==========================================
``PLACE_SITE``              ``scarpad_hv``                           the platform sets the kit's site with ``=``
``SC_LEF``                  site, row macros and block macros in one the flow reads one cell LEF
                            LEF
``TYP_LIB_FILES``           tt Liberty                               typical corner of section 2
``SLOW_LIB_FILES``          ss Liberty                               slow corner of section 2
``MIN_BUF_CELL_AND_PORTS``  ``hbuf_x4 A X``                          floorplan and placement stop with RSZ-0022
                                                                     when the Liberty holds no buffer
``ABC_DRIVER_CELL``         ``hbuf_x4``                              the platform names a kit cell with ``=``
``TIEHI_CELL_AND_PORT``     ``htie HI``                              floorplan repairs tie fan-out with the tie
``TIELO_CELL_AND_PORT``     ``htie LO``                              cell
``FILL_CELLS``              ``hfill_4 hfill_2 hfill_1``              filler placement fails on one-site gaps
                                                                     when the smallest fill is two sites wide
``DONT_USE_CELLS``          the ``odrv`` variants and ``rclamp``     Liberty cells that are not row cells
``MACRO_PLACE_HALO``        ``0 0``                                  the platform's 40 µm halo made the macro
                                                                     placer refuse the fixed driver of
                                                                     ``chain`` (MPL-0006), and a block keeps the
                                                                     margins of section 8.2 itself
``PWR_NETS_VOLTAGES``       ``VDD 3.3``                              library supply
``GDS_FILES``, KLayout map  absolute paths, row and block cells      KLayout's DEF-to-GDS step resolves relative
                                                                     paths against the results folder
=========================== ======================================== ==========================================

The overlay's scripts are given in the following table.

==================== ============================================ ==========================================
script               content                                      reason
==================== ============================================ ==========================================
``make_tracks.tcl``  tracks at 0.48 µm in x and 0.42 µm in y on   the platform puts Metal1 at 0.48 µm and
                     the site grid, from the core corner          Metal2 at 0.42 µm, against the technology
                                                                  LEF and the pins of section 4
``tapcell.tcl``      rows cut at every block with no halo         in the second trial the rows ran on up to
                     (``cut_rows -endcap_master hend``), then     the driver, and logic and fill cells
                     ``hend`` at both ends of every row piece and touched it with no end cap (69 markers:
                     ``htap`` every 20 µm                         NW.e1, TGO.a, pSD.c1, NW.c1, pSD.c, TGO.e)
``pdn.tcl``          Metal1 follow-pins 0.48 µm wide, Metal4      Metal5 runs along the rails, so Metal5
                     stripes 1.2 µm wide at 19.2 µm, which are    stripes never cross them
                     the block's VDD and VSS pins
``pdn.tcl``, grid    every block cell's VDD and VSS pins joined   in the second trial the driver's supply
``blocks``           to the Metal4 stripes that cross them, by    pins were left open (PSM-0069), and the
                     Via3 from its Metal3 straps                  driver still passed signoff's LVS through
                                                                  the NWell that it shared with a row
==================== ============================================ ==========================================

Signal pins hold a Via1 with its end caps on a Metal2 column (section 4),
because in the trial the detailed router reached 0 violations, but its Metal1
patches at smaller pins broke M1.d and M1.b in the kit's DRC and shorted
neighbours in LVS. Timing-driven global placement starts by removing every
buffer of the netlist, so a structural design whose buffers must stay sets
``GPL_TIMING_DRIVEN = 0``, as ``chain`` does.

8.2 Blocks Among the Rows
-------------------------

Every block cell is a whole number of sites wide and of rows high, and its LEF
size is that outline, so that a row cut by the block ends on the site grid and
the end cap beside it abuts the block. The overlay refuses a block LEF with
VDD and VSS pins whose size is off that grid, and leaves out the blocks with no
supply pin, the bond pad and the seal ring, which belong to the die. Every block generator draws its devices first and then
calls ``scarpad.blocks.outline``, which moves them onto the least outline of
whole sites and rows that keeps the edge margins below, puts the slack of a
rounded row at the top edge, and checks the finished block. The outlines of
the delivered blocks are given in the following table, with the areas of
``signoff run signoff/scarpad.toml --only drc,lvs,lef,pex,routed`` on
2026-12-20.

=========== ============== ================== ============
block       sites × rows   size (µm)          area (µm²)
=========== ============== ================== ============
odrv_dmin   61 × 11        29.28 × 55.44      1,623.3
odrv_d1u    84 × 11        40.32 × 55.44      2,235.3
odrv_d5u    217 × 11       104.16 × 55.44     5,774.6
rclamp      131 × 13       62.88 × 65.52      4,119.9
igg         103 × 4        49.44 × 20.16      996.7
=========== ============== ================== ============

The top and bottom edges of a block meet a row edge, which may be a VSS rail
with its ptap1 bar 0.15 µm beyond the edge or a VDD rail with its NWell 0.77 µm
beyond it, depending on the row's parity and the block's orientation. The left
and right edges meet the outer side of ``hend``, whose NWell, pSD and rails
reach that side. Each margin is the distance that a layer keeps inside a block
edge. It is an entry of the rule table, built from the row template and one
rule, as the following table gives it.

============================== ============ ==================================================
layer inside the block         margin (µm)  built from
============================== ============ ==================================================
NWell nearest a top or bottom  0.77,        NW.f1 beyond a VSS row's ptap1 bar, and exactly where
edge                           exactly      a VDD row's NWell ends, so that the two merge
any other NWell edge facing a  1.39 or more NW.b beyond a VDD row's NWell
top or bottom edge
ptap1 Activ, top and bottom    1.39         NW.f1 beyond a VDD row's NWell
n+ Activ outside NWell, top    1.39         NW.d1 beyond a VDD row's NWell
and bottom
Activ, top and bottom          0.36         Act.b beyond a tie bar
pSD, top and bottom            0.49         pSD.b beyond the ptap1 bar's pSD
GatPoly, top and bottom        0.22         Gat.d beyond a tie bar
Metal1, top and bottom         0.46         M1.e beyond a rail
NWell, sides                   0.62         NW.b beyond the end cap's NWell
ptap1 Activ, sides             0.62         NW.f1 beyond the end cap's NWell
n+ Activ outside NWell, sides  0.62         NW.d1 beyond the end cap's NWell
pSD, sides                     0.31         pSD.b beyond the end cap's pSD
Metal1, sides                  0.18         M1.b beyond the ends of the end cap's rails
============================== ============ ==================================================

An NWell edge between 0.77 and 1.39 µm from a top or bottom edge is refused,
because beside a VDD row it would stand less than NW.b from that row's NWell.
The NW.b margins hold only where the block's NWell and the rows' NWell are one
supply, joined by metal as the overlay's grid joins them. A block on a supply
of its own needs NW.b1 (1.80 µm) instead and is not provided for.

``odrv_dmin`` was 30.41 × 55.46 µm, 0.02 µm over eleven rows, with its NWell
0.38 µm inside its bottom edge and its ptap1 ring 1.00 µm inside its top edge,
so it broke NW.f1 in one of the two row parities (design review rows 43 and
46). On the grid its pre-driver stands NW.f1 (0.62 µm) from the NMOS NWell and
its PMOS ring NW.f1 from the pre-driver's NWell, and every inner guard ring
0.45 µm from its device, so that the driver stays at eleven rows with the
margins kept. Its right edge lies beside the Metal2 supply straps, which no row
cell meets, so the block became three sites narrower.

The row-cut case (``tests/test_row_cut.py``, ``make row-cut``) places every
block between full rows of ``hinv_x2``, upright and mirrored, with the rows
that it spans cut at both sides by ``hend``, all VDD rails and the block's VDD
joined by metal, and runs the kit's main and maximal decks on it. A block of
an odd number of rows then meets a row edge of either rail at each of its
edges; one of an even number is placed with its bottom on both rails. Every
block passed with no marker on 2026-12-20. A design places a block with
``place_macro -exact`` on a site column and a row boundary, as
``flow/chain/macros.tcl`` does.

8.3 The chain Block
-------------------

``chain`` is a 16-bit shift register of ``hdff_x1`` with ``hinv_x2`` on the data
input, its clock through ``hbuf_x4``, a spare ``hinv_x2`` whose input ``htie``
ties low, and its own ``odrv_dmin``, routed with a 20 ns clock by ``make
chain`` (``flow/chain/``, ``OR_SEED = 1``). The driver takes A from the last
stage, OE from ``htie`` and brings PAD out as the block's pin ``pad``. It is
fixed 50 sites from the core's left edge with its bottom on the VDD rail at
the top of row 2, so that it cuts rows 3 to 13 and one full row runs above it
and three below. Forty sites in, global routing overflowed on A and OE
(GRT-0116) once PAD carried its stack to TopMetal2, whose Metal4 over the PAD
link lies beside those pins (design review row 45). Clock-tree synthesis adds three ``hbuf_x4`` below the
netlist's clock buffer, and repair adds two buffers, one of them on the
driver's A, whose 0.16 pF the last flip-flop would drive otherwise. The flow
also writes the block's abstract LEF (``generate_abstract``) and its final
netlist, from which ``scarpad schematic`` writes the block's schematic. The
results of ``make chain`` and of ``signoff run signoff/scarpad.toml`` in ``make
test`` on 2026-12-20, with PAD on TopMetal2, are given in the following table.

============================== ===========================================
item                           value
============================== ===========================================
die                            81.60 × 85.68 µm
core                           72.00 × 75.60 µm, fifteen rows, eleven of
                               them cut by the driver into 26 row pieces
cell area                      3,556 µm², 65 % of the core, fill excluded,
                               the driver's 1,623 µm² included
instances                      312, fill and 52 end caps included
wire length                    780 µm (Metal2 436 µm, Metal3 344 µm)
detailed routing               6 violations after the first iteration, 0
                               after the second
``routed`` (kit DRC, LVS)      12 of 12 items passed, 482 devices match
``chain`` as a block cell      drc, lvs, lef and pex passed; 590 fF of
                               wiring
routing time                   113 s wall, 124 s CPU (``route`` stage,
                               NUM_CORES = 2, the abstract included)
============================== ===========================================

``chain`` is also a block cell of ``signoff/scarpad.toml`` (``row = false``),
with the flow's GDS and abstract LEF and the schematic written from its final
netlist, and with ``joined = []``, so that LVS takes its VDD and VSS as one net
each only where metal joins them. Its logic is judged by the pattern bench of
the next step, which is not written yet (``signoff/pending``).

8.4 Supply Trace
----------------

signoff's ``routed`` check takes ntap1 and ptap1 as wires, so a block cell
whose supply pins are left open in a routed block passes it when the block's
NWell meets a row's NWell. ``scarpad check pads`` (``make supplies``) therefore
reads the routed GDS, the flow's DEF and the block cells' LEF, and requires
every VDD and VSS pin shape of every block-cell component to reach the routed
block's own VDD or VSS label over metal and vias alone. A component that the
DEF places and the GDS lacks, a supply label on two metal nets, or an unreadable
file fails it. On ``chain`` of 2026-12-20 all four supply pin shapes of the
driver reach their nets.

The planted fault ``strap_open`` removes the grid's Via3 arrays onto the
driver's VDD pins after the grid is built. The plan named Via2 there, but the
overlay's stripes land on the driver's Metal3 straps through Via3. The flow's
IR drop step stops on such a driver (PSM-0069), so the patch also skips it.
On 2026-12-20 the patched ``chain`` passed ``routed`` and failed the supply
trace on both VDD pin shapes. signoff's ``lvs`` of ``chain`` as a block cell
also failed it, because the PMOS sources of the driver were then fed only
through the well, but a block whose VDD reaches taps alone, such as an input
clamp, would pass that too.

9. Input Clamp igg
==================

``igg`` protects a 3.3 V input. A grounded-gate NMOS clamps PAD to VSS, an
``rppd`` series resistor leads from PAD to CORE, and a second, smaller
grounded-gate NMOS clamps CORE. Gate, source and body of both NMOS are on VSS,
and each sits in a ptap1 ring to VSS inside an ntap1 ring to VDD, drawn as the
rings of the ``odrv`` output NMOS. A pulse below VSS turns on both clamps
through their forward drain junctions and their channels, which conduct in
reverse with the gate above the drain. The models hold no snapback, so a pulse
above VDD, where a grounded-gate clamp would rely on its parasitic bipolar, is
not characterised, and no ESD level is claimed.

9.1 Pins
--------

The pins are listed in the following table. All other metal lies under LEF
obstructions, and Metal1 is obstructed over the whole block.

====== ========= ====== ===========================================================
pin    direction layer  note
====== ========= ====== ===========================================================
PAD    inout     Metal3 drain bus of the PAD clamp, and its link to the rppd head
CORE   output    Metal2 from the rppd's CORE head to the top edge
VDD    supply    Metal3 strap along the bottom edge, over both outer rings
VSS    supply    Metal3 source bus over both clamps, the PAD clamp's half first
====== ========= ====== ===========================================================

The port of a pin sits at the label on its first shape. Every shape of VSS,
VDD and PAD lies over the via fields of the devices that it feeds, and the
first VSS shape covers the PAD clamp, which carries the clamp current. PAD is
on Metal3 for now. The bond pad will bring it up to TopMetal2.

9.2 Devices and Floor Plan
--------------------------

The devices of the delivered cell are given in the following table. The rppd
length follows from the rule table's 260 Ω/sq and its head resistance of
35 Ω·µm at each end (SG13G2 Process Specification, section 2.8).

============== =========================================== ============
device         drawn                                       value
============== =========================================== ============
PAD clamp      30 × 10 µm, L = 0.45 µm                     300 µm
CORE clamp     4 × 10 µm, L = 0.45 µm                      40 µm
series rppd    2.00 µm wide, 1.27 µm body under SalBlock   200.1 Ω
============== =========================================== ============

From the left, the block holds the PAD clamp in its rings, the rppd, and the
CORE clamp in its rings, all level with each other. The lower half of each
clamp carries the VSS source bus, the upper half its drain bus, and the rppd
lies in the gap at the height of the drain buses with a via stack beside each
head. The gate bus of each clamp is joined in Metal1 to its inner ring. The
block is 49.44 × 20.16 µm, 103 sites by 4 rows, 996.7 µm² (``igg.area_um2`` of
``signoff run signoff/scarpad.toml`` in ``make test``, 2026-12-20). Its outline
is fitted to the row grid with the edge margins of section 8.2 by
``scarpad.blocks.outline``, as for the other blocks.

The plan's schematic run put a 200 µm and 20 µm pair at −1.09 V on CORE at tt,
with the PAD clamp as one device of 20 gates. Magic extracts one device per
finger, and the model's bulk and junction resistances scale with each device's
gate count and width, so the per-finger clamp conducts more (the same deck gave
−0.988 V with 20 separate devices). The widths are set well above the 200 µm
and 20 µm minimum so that the margin holds after extraction at both corners.

9.3 Benches
-----------

Two benches bind ``igg`` at both corners on the extracted netlist, with CORE
loaded by 100 fF for the receiver. The pass bench drives PAD from 50 Ω with a
50 MHz square wave from 0 V to the corner's supply with 0.1 ns edges. The delay
runs from the source's 50 % crossing to CORE's on the second period, and the
row takes the slower edge. A second copy has PAD held at the corner's supply,
and its current is the leakage. The clamp bench drives PAD from 50 Ω with a
pulse from 0 V to −3 V, 2 µs long with 10 ns edges. The row takes the lowest
CORE voltage over the pulse, and the current out of PAD at the pulse's middle
is a stretch row. The figures of the spec check of ``signoff run
signoff/scarpad.toml`` on 2026-12-20 are given in the following table.

====== ============ ============ ============ ============ =============
corner delay (ns)   leakage (nA) CORE (V)     PAD (V)      PAD (mA)
====== ============ ============ ============ ============ =============
tt     0.0367       0.024        −0.875       −1.155       36.90
ss     0.0386       2.06         −0.841       −1.159       36.82
limit  max 1        max 10       min −1.2
====== ============ ============ ============ ============ =============

The margin on CORE is 0.325 V at tt and 0.359 V at ss, the delay lies 26 times
under its limit, and the leakage at ss is a fifth of its limit. The PAD current
includes about 1.4 mA that reaches PAD from the CORE clamp through the rppd.

The CORE row binds the clamp widths, not the series resistor. With the rppd of
the extracted ``igg`` replaced by 1 mΩ in an ngspice run of the clamp deck on
2026-12-20, CORE reached −1.097 V (tt) and −1.096 V (ss), and the row still
holds, because the 300 µm PAD clamp keeps PAD at −1.155 V (tt) and −1.159 V (ss)
above the limit by itself (design review row 33). The series resistor is held
by the hand pair of section 9.4 and by lvs.

9.4 Series Resistance
---------------------

``tests/test_hand_models.py`` compares the resistance from PAD to CORE of the
extracted ``igg``, wiring included, with the rule table. An ngspice operating
point at tt with PAD at 1 V and CORE at 0 V gives 203.75 Ω, and 260 Ω/sq over
the drawn squares plus 35 Ω·µm over the width at each head gives 200.10 Ω. The
pair is held within a factor of √2, and a halved or doubled extracted value
fails it.

9.5 Beside the Kit's Input Protection
-------------------------------------

``make study`` runs the input protection of the kit's input pad
``sg13g2_IOPadIn`` through the same conditions, outside CI, and writes
``doc/study_igg_kit.rst``. Its cells are ``sg13g2_DCNDiode`` from iovss to PAD,
``sg13g2_DCPDiode`` from PAD to iovdd and the secondary protection inside its
level shifter (a 590 Ω rppd with a diode to each supply), wired as in the pad
and extracted by ``signoff extract signoff/kit_io.toml``. The figures of
``make study`` on 2026-12-20 are given in the following table. The kit's area
is the sum of its three cells' bounding boxes in the kit's GDS, and in the pad
the three lie within 47.60 × 143.89 µm. The study ran on ``igg`` as drawn before
the row grid (945.3 µm²) and was not run again (section 9.2 gives its area on
the grid).

====== ================ ========== ========== ============ ========== ========
corner protection       area (µm²) delay (ns) leakage (nA) CORE (V)   PAD (mA)
====== ================ ========== ========== ============ ========== ========
tt     igg              945.3      0.0367     0.024        −0.875     36.90
tt     kit protection   1,142.6    0.0545     1.386        −2.931     0.87
ss     igg              945.3      0.0386     2.06         −0.841     36.82
ss     kit protection   1,142.6    0.0583     6.41         −2.926     0.91
====== ================ ========== ========== ============ ========== ========

The kit's diodes are modelled by ``dantenna`` and ``dpantenna``, whose model
file states that they are made for the reverse direction. Their series
resistance holds the forward current of the kit's primary clamp under 1 mA, so
its CORE figure describes the model and not the pad (design review row 35). The
kit's transients also need a raised gmin, whose share of each figure the study
bounds (design review row 36). PAD, CORE and the PAD current of both over the
pulse at tt are plotted in ``doc/study_igg_clamp.png``.

9.6 Checks
----------

drc, lvs, pex, lef and original pass for ``igg`` in ``signoff run
signoff/scarpad.toml`` on 2026-12-20, and lvs compares all 35 devices. The ring
check passes the four rings of both clamps. ``igg`` has no logic, so its two
benches stand in for logic and arcs, as for ``rclamp``, and it has no Verilog
model and no Liberty. Both benches at both corners took 0.31 core-minutes in
that run, and 0.77 in an earlier run of the same day on a busier machine
(``scarpad bench-times``, printed by ``make test``).

The planted fault ``series_shorted`` covers the rppd with Metal1 from head to
head. ``signoff`` refuses to extract a layout whose ports PAD and CORE are
shorted, so the CORE row that the fault names gives no value and the fault is
not caught there. It stands open in ``signoff/pending`` as
``scarpad:faults:series_shorted``. The same patch under the name
``series_shorted_lvs`` is caught by lvs.

9.7 Clamps of Your Own
----------------------

``scarpad igg --pad-width P --core-width C --resistance R --name NAME --out DIR``
writes ``NAME.gds``, ``NAME.rings.json``, ``NAME.lef`` and ``NAME.spice`` for
a PAD clamp of 20 to 1000 µm, a CORE clamp of 10 to 200 µm and no wider than the
PAD clamp, and 100 to 1000 Ω, the lower end set by the 0.50 µm SalBlock length
of Rppd.e. Both clamps share one finger width, the widest from 5 to 10 µm on the
5 nm grid that splits each into an even number of fingers, so that both ends of
every clamp are sources beside the inner ring. A value outside these limits, or
a pair with no common finger width, is refused with one line that names it,
and nothing is written. Five clamps at the corners of the range (20 and 10 µm at
100 and 1000 Ω, 1000 and 200 µm, 250 and 30 µm, and 201 and 20.1 µm at 555 Ω)
passed ``signoff``'s drc, lvs and lef on 2026-12-20 in a configuration written
for that run, and are not run in CI.



10. Pad Noise Margin
====================

With OE low, ``odrv`` holds PAD only through its output devices. A pulse that
drives PAD above VDD forward-biases the PMOS drain junctions into the NWell and
turns on the PMOS in reverse, with PAD as its source and its gate on VDD. A
pulse below VSS does the same with the NMOS drain junctions and the NMOS. The
clamp level of ``odrv_dmin`` is characterised with the over- and undershoot
pulse test of ESD protection for CMOS output buffers in scaled-down VLSI
(section 4.4), in ``doc/study_noise_margin.rst``.

10.1 Bench
----------

The bench ``odrv_noise`` runs the extracted ``odrv_dmin`` with OE low and A at
both levels. A source of 50 Ω drives PAD with pulses 2 µs flat and 8 ns edges.
Overshoot pulses rise from the corner's supply to the supply plus the height,
undershoot pulses fall from 0 V to minus the height. The clamp level is PAD at
the end of the flat top, and the clamp current the current through the 50 Ω
there, positive into PAD. The bench's figures at its six heights, from the run
of ``signoff sim`` in ``make study`` on 2026-12-20, are given in the following
table for A low. A high gives the same levels within 0.2 mV.

====== ========== ============ ============= ============= ==============
corner height (V) overshoot    overshoot     undershoot    undershoot
                  PAD (V)      current (mA)  PAD (V)       current (mA)
====== ========== ============ ============= ============= ==============
tt     0.4        3.699        0.02          −0.400        −0.00
tt     0.8        4.018        1.64          −0.746        −1.07
tt     1.2        4.229        5.43          −0.985        −4.31
tt     2          4.498        16.05         −1.346        −13.08
tt     3          4.804        29.92         −1.759        −24.81
tt     5          5.395        58.10         −2.544        −49.13
ss     0.4        3.396        0.08          −0.400        −0.01
ss     0.8        3.708        1.85          −0.738        −1.24
ss     1.2        3.886        6.28          −0.965        −4.71
ss     2          4.159        16.83         −1.360        −12.80
ss     3          4.476        30.47         −1.816        −23.69
ss     5          5.091        58.19         −2.679        −46.43
====== ========== ============ ============= ============= ==============

The clamp conducts little until PAD is about 0.6 V beyond its rail, so smaller
heights reach PAD almost whole. Above that PAD follows about a third of the
further height on overshoot and two fifths on undershoot at tt, so that a 5 V
pulse leaves PAD 2.1 V above VDD or 2.5 V below VSS (design review row 39). At
the 5 V height PAD stands 5.4 V above the NMOS gate and 5.8 V below the PMOS
gate at worst, where the thick-oxide devices are specified for 3.3 V. The kit's
models do not judge that stress, and a pad that must take such pulses needs a
clamp of its own. The output driver is no ESD protection, and no ESD level is
claimed.

10.2 Hand Model
---------------

The clamp level is compared with a hand model in
``scarpad/studies/noise_hand.py``, which the bench's post script runs at every
height that the deck ran. It has two parallel paths from the output drains to
the rail. The drain junction of each finger carries the ideal current of the
card's JUNCAP2 at the corner's temperature, with the finger's drain area and
perimeter from the extracted netlist, behind the card's bulk resistances (500 Ω
per NMOS finger and 258 Ω per PMOS finger). The reverse channel follows the
square law with the threshold and gain of one DC point of the card, PAD 1.5 V
beyond the rail. Both are in series with the drain resistance (section 6.4), the
50 Ω source, and the wiring from the rail pin to the devices' far side and body
taps, all read from the extracted netlist when the model runs.

The spec rows ``odrv_noise_current_error`` and ``odrv_noise_level_error`` bound
the model's worst error at 20 % of the clamp current and 0.1 V of the clamp
level, over the heights where the bench or the model carries at least 20 % of
the source's short-circuit current (the height over 50 Ω). Both tolerances were
set before the first comparison. A factor of 2 in the clamp current, or a clamp
level moved by half its distance beyond the rail, fails them by far. The post
script's figures in the same run are given in the following table, together with
the shares of the two paths at the 5 V height by the model.

====== ============== ============ ======= ================ =================
corner worst current  worst level  points  junction share,  junction share,
       error (%)      error (V)    judged  overshoot 5 V    undershoot 5 V
====== ============== ============ ======= ================ =================
tt     2.12           0.052        14      75 %             45 %
ss     1.91           0.044        14      83 %             56 %
====== ============== ============ ======= ================ =================

The junctions carry about half or more of the current from 1.6 V up, 45 to 83 %
at 5 V, and the channels most of it at the lower heights (design review row 42).
The worst level error lies at the 5 V undershoot at both corners, where the
model gives PAD 0.05 V short of the bench. Over the whole sweep of the study,
0.2 to 5 V in 0.2 V steps, the model holds both tolerances at every height it
judges. Below about 1 V beyond the rail the one-point square law overstates the
channel, whose effective threshold comes out near −0.1 V for the PMOS, so the
heights up to 0.8 V, and the undershoot at 1.2 V, are not judged (design review
row 41). The junction path alone agrees with the body current of a schematic run
of each output device, its body on a node of its own, within 1 % at 0.8 and 3 V
and both corners (``tests/test_hand_models.py``, band of a factor of 1.25).

The model as first built held only the drain resistance. It missed the overshoot
at 3 and 5 V by up to 0.31 V, because the extracted ``odrv_dmin`` joins VDD at
its bottom strap, and the PMOS sources and their body taps reach it through
6.6 Ω of the Metal2 strap that joins the two VDD pin shapes (design review row
38). The same 6.6 Ω lies in the path of the source current of section 6.4.

10.3 Limits
-----------

The kit's models hold no snapback, no second breakdown and no SCR action, so the
clamp is characterised only by junction and channel conduction, and the figures
of the reference, for a 0.6 µm process, are context only. Self-heating over the
2 µs is not modelled. The bench ``odrv_noise`` took 0.32 core-minutes at both
corners in the study's run, one bench at a time, and 2.0 core-minutes in the
whole ``signoff run signoff/scarpad.toml`` of 2026-12-20, beside the other
benches on a machine loaded with other work (``scarpad bench-times``). Both spec
rows held there with the figures above, and again in ``make test`` of 2026-12-20
with PAD on TopMetal2 (section 6.2), whose worst errors, 2.12 % and 0.052 V, are
those of the table. Its post script takes under 2 s at each corner.

11. Bond Pad bondpad
====================

``bondpad`` is a square TopMetal2 pad of 80 × 80 µm for wire bonding, with its
own TopMetal1 exit. The Passiv opening is 75.4 × 75.4 µm, and the ``dfpad``
marker covers the whole TopMetal2 square. Under the pad edge a ring of Metal1
to TopMetal1, 3.70 µm wide, is stacked through full fields of Via1 to Via4 and
TopVia1, and one row of TopVia2 joins it to the pad 1.40 µm inside the edge.
The middle of the pad holds no metal below TopMetal2, no device and no TopVia2.
The TopMetal1 exit is 7.00 µm wide and leaves the middle of the bottom edge for
7.00 µm, so the cell is 80.00 × 87.00 µm with the pad above the exit.

The pin is given in the following table. Metal1 to Metal5 of the ring are
obstructions in the LEF.

====== ========= ================================ ==================================
pin    direction layer                            shapes
====== ========= ================================ ==================================
PAD    inout     TopMetal2 (labelled), TopMetal1  the pad; the TopMetal1 ring and
                                                  the exit
====== ========= ================================ ==================================

The dimensions are given in the following table with the rule of SG13G2 Layout
Rules, section 6.9 and the via sections of chapter 5, that each meets.
``signoff`` runs the kit's decks with the recommended rules, and only Pad.eR is
checked by no deck of the kit.

============================== ========== ================ ========================================
dimension                      value (µm) rule             note
============================== ========== ================ ========================================
TopMetal2 pad                  80.00      Pad.aR, Pad.a1   opening above 30 and below 150
Passiv enclosure by TopMetal2  2.30       Pas.c            above 2.10, see below
TopVia2 row inside the edge    1.40       Pad.gR           also from the ring's inner edge
stack ring width               3.70       Pad.gR           1.40 + 0.90 + 1.40
exit width                     7.00       Pad.eR           not checked by a deck
exit length                    7.00       Pad.fR_TM1
TopVia1 size, pitch            0.42, 0.84 TV1.a, TV1.b     TopMetal1 enclosure 0.42 (TV1.d)
TopVia2 size, pitch            0.90, 1.96 TV2.a, TV2.b     enclosure 0.50 (TV2.c, TV2.d)
============================== ========== ================ ========================================

Pad.gR asks for 1.40 µm of metal within ``dfpad`` around each TopVia2, so the
row sits from 1.40 to 2.30 µm inside the pad edge. At the Pas.c minimum of
2.10 µm the opening would reach 0.20 µm over the row, which the deck accepts,
because Pad.kR marks only a TopVia2 wholly under the opening. The enclosure is
therefore 2.30 µm, and no TopVia2 lies under the opening at all (design review
row 52).

In ``signoff run signoff/die.toml`` on 2026-12-20, ``bondpad`` passed pex, with
189.2 fF of wiring capacitance from PAD to the substrate, and lef, and the
kit's decks marked no rule on it but Seal.l. That rule is marked because
``signoff`` lays every cell of the configuration into one layout, where the seal
ring's EdgeSeal boundary leaves the pad outside it. The kit's seal ring table
on the pad alone is clean (``tests/test_bondpad.py``). The lvs check of the
analog kind refuses a schematic with no device, and ``scarpad check
device-free`` (``make pad-cells``) stands in. It finds the same single port PAD
in the schematic, in the netlist of ``signoff extract`` and in the LEF, no
device in either netlist, and no piece of metal outside the net PAD. These
items stand in ``signoff/pending`` with reasons that start with 'tool:'.

12. Seal Ring sealring
======================

``sealring`` is the EdgeSeal ring of the die. Its outline is the die's, and an
``EdgeSeal.boundary`` shape covers it, so that the kit's Seal.l rule finds
anything placed outside the die. A ring 4.20 µm wide runs 30.0 µm inside the
die edge in every layer that the Seal.a rules name (Activ, pSD, Metal1 to
Metal5, TopMetal1 and TopMetal2) and in EdgeSeal. On its centre line a contact
ring and a ring of every via up to TopVia2 join all the layers. A Passiv ring
4.20 µm wide lies 1.00 µm outside it. Every corner is cut at 45°, and the
ring's inner corner edge is 21.21 µm long. The via rings follow the corners in
Manhattan steps of 0.20 µm, so that each keeps exactly its Seal.c width and
1.30 µm of Activ on both sides (Seal.d).

The dimensions are given in the following table with the rule of SG13G2 Layout
Rules, section 6.10, that each meets.

============================== ========== ================ ========================================
dimension                      value (µm) rule             note
============================== ========== ================ ========================================
die edge to ring               30.0       Seal.l           the distance of Figure 6.12
ring width                     4.20       Seal.a           above 3.50, for the stepped via rings
Passiv ring width              4.20       Seal.e
Passiv ring to ring            1.00       Seal.f
inner corner leg               15.0       Seal.k           inner 45° edge 21.21
contact ring                   0.16       Seal.c
Via1 to Via4 rings             0.19       Seal.c1
TopVia1 ring                   0.42       Seal.c2
TopVia2 ring                   0.90       Seal.c3
via ring step on the corners   0.20       Seal.d           1.30 of Activ on both sides
============================== ========== ================ ========================================

The generator takes the die's width and height from 200 to 10,000 µm on the
5 nm grid and refuses any other value with one line that names it. The
delivered cell is 1000 × 1000 µm, the size planned for the test die. Inside it,
a pad opening kept 25 µm from the ring (Pad.dR) puts the pad edge 56.9 µm
inside the die edge. With 80 µm pads at a 90 µm pitch and the corners left
free, each side takes eight pads, 32 in all. The three ``odrv`` variants with
their PAD, A and OE, the input clamp with PAD and CORE, the inputs and outputs
of ``chain`` and ``ring`` and the supplies VDD, VSS and VDD_RING come to about
20, so 1 × 1 mm holds the plan's parts. The die's pad list is written with the
die.

In ``signoff run signoff/die.toml`` on 2026-12-20, ``sealring`` passed drc with
no violation and pex, and lef passed for its size and its cover. Magic takes
the seal ring's contacts and vias as no connection, so its layers extract as
separate pieces with no port, as the schematic has none. The lvs check refuses
the empty schematic and the lef check wants a pin, and ``scarpad check
device-free`` stands in for both, as for the bond pad.

13. Cells Beside the Kit's sg13g2_io
====================================

No cell of the library equals a cell of the kit's I/O library. The ``original``
check of ``signoff`` compares the row cells and blocks with 168 kit cells that
leave sg13g2_io out, so ``scarpad check io-xor`` (``make io-xor``) compares every
library cell, the row cells, the blocks, ``bondpad`` and ``sealring``, with all
46 cells of sg13g2_io, which it reads from the kit under ``$PDK_ROOT``. Each
pair is compared in Activ, GatPoly and Metal1 under each of the eight moves and
turns of the square grid, with the lower left corners of the two cells' boxes
in those layers aligned. The XOR fraction is the area of the XOR over the area
of the union, summed over the three layers, so 0 is an equal cell and 1 a cell
with nothing in common. The check fails where any pair is equal, and writes
every pair with its least fraction to ``build/io_xor.csv``.

The closest kit cell of each library cell is given in the following table, from
``scarpad check io-xor`` on the cells drawn on 2026-12-20 (the row of ``igg``
from ``scarpad check io-xor igg`` on the same day). No pair is equal,
and the closest pair, ``rclamp`` against the kit's rail-clamp transistor cell,
differs in two thirds of its area.

=========== ============================== ============ ======
cell        closest kit cell               XOR fraction turn
=========== ============================== ============ ======
bondpad     sg13g2_Filler1000              0.862        R0
hbuf_x4     sg13g2_SecondaryProtection     0.861        R90
hdff_x1     sg13g2_SecondaryProtection     0.860        M45
hend        sg13g2_io_tie                  0.849        R0
hfill_1     sg13g2_io_tie                  0.951        R0
hfill_2     sg13g2_io_tie                  0.893        R0
hfill_4     sg13g2_io_tie                  0.797        R0
igg         sg13g2_Clamp_P20N0D            0.743        M90
hinv_x2     sg13g2_io_nor2_x1              0.815        R180
htap        sg13g2_io_tie                  0.876        R0
htie        sg13g2_io_nor2_x1              0.821        M90
odrv_d1u    sg13g2_RCClampInverter         0.738        M45
odrv_d5u    sg13g2_Clamp_N43N43D4R         0.732        M0
odrv_dmin   sg13g2_Clamp_P20N0D            0.735        M45
rclamp      sg13g2_Clamp_N43N43D4R         0.674        M90
sealring    sg13g2_Filler10000             0.968        R0
=========== ============================== ============ ======

The check's tests read ``sg13g2_io_inv_x1`` from the kit at test time and find
it equal to a copy of its three layers. They find equal pairs turned by 90° and
mirrored, find a pair with one shape moved by 5 nm unequal, and fail with one
line on a missing or unreadable GDS (``tests/test_io_xor.py``).
