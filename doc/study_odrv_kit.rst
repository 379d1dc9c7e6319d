.. written by scarpad/studies/kit_odrv.py (make study), not by hand
.. ---------------------------------------------------------------------------
.. study_odrv_kit.rst    odrv beside the kit's 30 mA output stage
.. ---------------------------------------------------------------------------

========================================
odrv beside the Kit's 30 mA Output Stage
========================================

The figures below were made by ``make study`` on 2026-12-20, which took 5.9 minutes of
wall time.

1. Comparison
=============

The project's output driver ``odrv`` is compared with the output stage of the kit's
``sg13g2_IOPadOut30mA``, which is the two kit cells ``sg13g2_Clamp_N15N15D`` (NMOS, 66
µm) and ``sg13g2_Clamp_P15N15D`` (PMOS, 199.8 µm), both at L = 0.6 µm. The odrv variants
carry 80 µm of NMOS and 248 µm of PMOS at the same length. Both are taken from the
netlists that ``signoff extract`` writes, odrv with ``signoff/scarpad.toml`` and the kit
cells with ``signoff/kit_io.toml``, and every bench runs through ``signoff sim``, so
that the models and corner sections are those of ``signoff``. The corners are tt (3.3 V,
25 °C) and ss (3.0 V, 125 °C).

odrv is driven at its A input through its own pre-driver, with OE high. The kit stage
has its clamp gates driven directly by ideal sources, so that the kit's level shifter
and gate decoder are left out. The kit's pad diodes (sg13g2_DCNDiode and
sg13g2_DCPDiode) are left out as well.

2. Extraction
=============

The kit cells were extracted by ``signoff extract signoff/kit_io.toml`` with the results
given in the following table. The rail-clamp cells are compared in
``doc/study_rclamp_kit.rst``.

==========================  ============  =======
cell                        use           result
==========================  ============  =======
``sg13g2_Clamp_N15N15D``    output stage  written
``sg13g2_Clamp_P15N15D``    output stage  written
``sg13g2_Clamp_N43N43D4R``  rail clamp    written
``sg13g2_RCClampResistor``  rail clamp    written
``sg13g2_RCClampInverter``  rail clamp    written
==========================  ============  =======

``sg13g2_Clamp_N15N15D`` is extracted with wiring capacitance only (``parasitics =
"c"``), because Magic's resistance extraction of that cell stops on signal 11. Its NMOS
therefore sees no metal resistance, while odrv and ``sg13g2_Clamp_P15N15D`` are
extracted with resistance and capacitance, so the sink currents of section 3 set odrv
with its wiring beside the kit NMOS without its own.

The wiring's share can be seen on the kit's PMOS cell. At tt its source current of
section 3 is 28.87 mA as extracted with resistance and 29.97 mA with capacitance only
(``-D kit_pmos_parasitics=c``). The extracted netlist holds 92 resistors on iovdd, 1.587
Ω from the iovdd port to the sources of its 6.66 µm fingers tied together, and 24 on
pad, 0.116 Ω from the pad port to their drains, by the project's nodal solver (``scarpad
pin-resistance``). At that current iovdd drops 46 mV and pad 3.3 mV, so most of the
difference lies in the iovdd wiring, whose drop lowers the gate drive as well.

3. Output Current and Area
==========================

Sink current is taken with PAD held at 3.3 V and the NMOS on (A low, or the clamp gates
high), and source current with PAD held at 0 V and the PMOS on (A high, or the clamp
gates low). Both corners feed 3.3 V, as the odrv_iv figure is defined. The odrv areas
are the LEF sizes and include the pre-driver and the guard rings. The kit stage's area
is the sum of the bounding boxes of its two cells in the kit's GDS, 81.24 × 11.14 µm and
80.36 × 19.62 µm. The figures are given in the following table.

======  =========  ==========  =========  ===========  =============  ===============
corner  driver     area (µm²)  sink (mA)  source (mA)  sink (µA/µm²)  source (µA/µm²)
======  =========  ==========  =========  ===========  =============  ===============
tt      odrv_dmin  1686.5      36.22      31.74        21.48          18.82
tt      odrv_d1u   2293.8      36.21      31.54        15.79          13.75
tt      odrv_d5u   5843.3      36.10      30.34        6.18           5.19
tt      kit stage  2481.7      30.02      28.87        12.10          11.63
ss      odrv_dmin  1686.5      25.54      23.74        15.14          14.08
ss      odrv_d1u   2293.8      25.54      23.63        11.13          10.30
ss      odrv_d5u   5843.3      25.48      22.98        4.36           3.93
ss      kit stage  2481.7      21.02      20.88        8.47           8.41
======  =========  ==========  =========  ===========  =============  ===============

4. PAD Transitions
==================

odrv_dmin and the kit stage drive the same loads on one bench at the corner's own
supply. A, or the clamp gates, are ramped in 0.1 ns. Transitions are measured from 20 %
to 80 % of the supply with no derate. Delays run from the 50 % point of the ramp that
turns the driving device on to the 50 % point of PAD, so odrv's delay includes its
pre-driver and the kit stage's includes none. The figures, in ns, are given in the
following table.

======  =========  =========  =====  =====  ==========  ==========
corner  load (pF)  driver     rise   fall   rise delay  fall delay
======  =========  =========  =====  =====  ==========  ==========
tt      2          odrv_dmin  0.199  0.184  0.335       0.361
tt      2          kit stage  0.190  0.168  0.179       0.167
tt      6          odrv_dmin  0.499  0.419  0.562       0.557
tt      6          kit stage  0.524  0.472  0.419       0.395
tt      30         odrv_dmin  2.341  1.924  1.865       1.683
tt      30         kit stage  2.532  2.301  1.849       1.758
ss      2          odrv_dmin  0.291  0.280  0.486       0.539
ss      2          kit stage  0.289  0.264  0.258       0.249
ss      6          odrv_dmin  0.726  0.650  0.821       0.843
ss      6          kit stage  0.798  0.742  0.621       0.602
ss      30         odrv_dmin  3.416  2.994  2.728       2.575
ss      30         kit stage  3.854  3.608  2.794       2.709
======  =========  =========  =====  =====  ==========  ==========

5. Current against PAD Voltage
==============================

PAD is swept from 0 to 3.3 V at tt with a 3.3 V supply, under the conditions of section
3. The curves are in ``doc/study_odrv_kit_iv.csv`` and are plotted below. The end points
of the sweep agree with the bench figures of section 3 within 0.5 %.

.. image:: study_odrv_kit_iv.png
   :alt: sink and source current against PAD voltage, odrv_dmin and the kit stage

6. The Kit's Liberty
====================

The kit's Liberty for ``sg13g2_IOPadOut30mA`` is quoted for reference at 2 pF and 0.1 ns
input slew, a point of its tables, in the following table. Its delay runs from the 1.2 V
core input c2p and includes the level shifter, and its transitions are measured between
the thresholds shown with the derate shown, so they cannot be set beside section 4.

======  ======================================  ===================  ===================  ====================  ====================  ====================  ===================  ======
corner  library                                 PAD rise delay (ns)  PAD fall delay (ns)  rise transition (ns)  fall transition (ns)  max_capacitance (pF)  slew thresholds (%)  derate
======  ======================================  ===================  ===================  ====================  ====================  ====================  ===================  ======
tt      ``sg13g2_io_typ_1p2V_3p3V_25C.lib``     1.865                1.669                0.657                 0.999                 4.53                  10 to 90             1
ss      ``sg13g2_io_slow_1p08V_3p0V_125C.lib``  3.106                3.116                0.978                 1.472                 2.63                  10 to 90             1
======  ======================================  ===================  ===================  ====================  ====================  ====================  ===================  ======

7. Limits of the Comparison
===========================

In the transient bench the NMOS clamp gate falls to 0.15 V, not to 0 V. At 0 V the kit's
antenna diode on that gate stops ngspice ("Timestep too small") as its junction relaxes
through the reverse-region boundary of the diode model at −3 n Vt, which is 0.10 V at
125 °C. With PAD at 3.3 V and both devices off, the kit stage draws the currents given
in the following table at the two gate levels.

======  ==================  =====================
corner  NMOS gate 0 V (nA)  NMOS gate 0.15 V (nA)
======  ==================  =====================
tt      0.000933            0.0473
ss      0.213               3.66
======  ==================  =====================

The kit stage's area leaves out the pad's diodes, level shifter and gate decoder and the
space between the cells in the pad, while odrv's area includes its pre-driver. The
configuration ``signoff/kit_io.toml`` names the planned fast corner because its kind
needs a second extreme, and the study does not run it.
