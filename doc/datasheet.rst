.. ---------------------------------------------------------------------------
.. datasheet.rst    scarpad_hv library datasheet
.. ---------------------------------------------------------------------------

======================
scarpad_hv Datasheet
======================

1. Library
==========

scarpad_hv is a 3.3 V cell library for IHP SG13G2. Every device is a thick-oxide
``sg13_hv_nmos`` or ``sg13_hv_pmos``, and every dimension comes from the rule table
``rules/sg13g2.yaml``, in which each entry cites the rule of SG13G2 Layout Rules
that it satisfies. The row cells share one site, ``scarpad_hv``, and one row
template, and are placed by OpenROAD like any standard cell. Block cells (output
driver, input clamp, rail clamp, pad and seal ring) follow in later releases.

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

The Liberty files come with the characterisation of ``hinv_x2`` and are not
delivered yet.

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

Every signal pin is a Metal1 shape at least 0.29 µm wide and 1.09 µm tall,
centred on a Metal2 column (x = 0.48 k inside the cell) and covering the Metal1
tracks at y = 2.10 and 2.52 µm. It holds a Via1 with its end caps in either
direction, so the router needs no Metal1 patch at the pin. The LEF pins are
these pads and the two rails. All other Metal1 of a cell (the source straps, the
drain strap and its link to the Y pad, the tie strap of ``htap``) lies under LEF
obstructions, so the router never lands a via on a narrow wire.

5. Row Cells
============

The row cells delivered are listed in the following table. Areas are the
``CELL.area_um2`` figures of ``signoff run signoff/scarpad.toml`` on 2026-12-19.

========= =================== ======= ============== ========== ==================================================
cell      function            sites   size (µm)      area (µm²) devices
========= =================== ======= ============== ========== ==================================================
hinv_x2   Y = !A              5       2.40 × 5.04    12.10      2 NMOS fingers (1.04/0.45), 2 PMOS fingers (1.60/0.45)
htap      ties                2       0.96 × 5.04    4.84       none, one column of four substrate-tie contacts
hend      row end cap         3       1.44 × 5.04    7.26       none, bars set back on the outer side
========= =================== ======= ============== ========== ==================================================

The pins of ``hinv_x2`` are A on the Metal2 column at x = 0.48 µm and Y at
x = 1.44 µm. The sources of both fingers sit at the side edges and are strapped
to the rails, and the shared drain is in the middle.

``htap`` carries, besides its bar contacts, a column of four extra substrate-tie
contacts at x = 0.48 µm rising from the ptap1 bar to the top of the NMOS band.
The NWell side has no extra tie, because the PMOS-region pSD must run unbroken to
both side edges and leaves no room for an ntap1 between it and the bar.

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
