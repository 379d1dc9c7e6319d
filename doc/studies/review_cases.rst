.. ----------------------------------------------------------------------------
.. review_cases.rst    schematic studies of review cases 2 and 5
.. ----------------------------------------------------------------------------

=====================
Review Case Studies
=====================

Two review cases concern parts that are not built yet, the input clamp (igg)
and the ring oscillator beside the supply clamp (rclamp). Each is checked here
by the shortest simulation that would show the claimed failure. The runs are
schematic level, with no extracted parasitics and no wiring capacitance.


1  Set-up
=========

Every deck uses the kit PSP models from ``cornerMOShv.lib`` and is run with
ngspice 45 in batch mode on one thread, with the kit ``.spiceinit`` copied into
the run folder and ``PDK=ihp-sg13g2``. Devices are ``sg13_hv_nmos`` and
``sg13_hv_pmos`` instances. The results below were made by this command, with
RUN_FOLDER any folder outside the repository.

.. code-block:: sh

   benches/review/run.sh RUN_FOLDER

The decks are listed in the following table.

=============================  =========  ======  ==============================
Deck                           Corner     Temp.   Purpose
=============================  =========  ======  ==============================
``case2_igg_small.sp``         mos_tt     25 °C   1 µm clamp, pulse and leakage
``case2_igg_small.sp`` (1)     mos_ss     125 °C  1 µm clamp, leakage
``case2_igg_sized.sp``         mos_tt     25 °C   200 µm clamp, pulse
``case5_clamp_leak.sp``        mos_tt     25 °C   1000 µm rclamp off-leakage
``case5_ring_supply.sp``       mos_tt     25 °C   31-stage hinv_x2 ring
=============================  =========  ======  ==============================

(1) ``run.sh`` writes a copy with ``mos_ss`` and ``.temp 125`` into the run
folder, because ngspice reads the corner section once per deck.


2  Case 2, Input Clamp Too Small
================================

2.1  Claim
----------

The claim is that a 1 µm grounded-gate PAD clamp, a 0.5 µm CORE clamp and a
200 Ω rppd between PAD and CORE leak about 10 pA at ss and 125 °C with PAD at
3.3 V, and that a −3 V pulse from 50 Ω asks the 1 µm device to carry about
40 mA, so CORE is not protected.

2.2  Circuit
------------

A 50 Ω source drives PAD with a pulse from 0 to −3 V, with 10 ns edges and a
2 µs top. Both clamps are ``sg13_hv_nmos`` at L = 0.45 µm with gate, source and
body at VSS, and the drain on PAD or CORE. The 200 Ω series resistor is an
ideal resistor in place of rppd. CORE carries a 100 fF load for the receiver.
Values are sampled at 2.1 µs, the end of the top, and are settled well before
then.

The clamp sizes of the two variants are given in the following table.

=========  =====================  =====================
Variant    PAD clamp              CORE clamp
=========  =====================  =====================
small      w = 1 µm, ng = 1       w = 0.5 µm, ng = 1
sized      w = 200 µm, ng = 20    w = 20 µm, ng = 2
=========  =====================  =====================

The kit models hold no snapback, so the positive direction, where a real
grounded-gate clamp triggers its parasitic bipolar, cannot be studied with
them. Only the negative pulse is meaningful. There the drain junction is
forward biased and the channel conducts in reverse with the gate 3 V above the
drain.

Note that in the kit model the drain junction reaches the body through
resistances set by the instance geometry (``rjundo = 5000*l/w`` and
``rbulko = rwello = 0.002*ng/w`` in ``sg13g2_moshv_parm.lib``), each about 2 kΩ
for the 1 µm device. The forward current of a narrow clamp is therefore set by
a fitted network, not by layout, and the sized deck reruns the PAD clamp as
20 separate 10 µm devices (``m = 20``) to show how far the finger split alone
moves the result.

2.3  Results
------------

The −3 V pulse at tt and 25 °C gave the following values at the end of the
top. Currents flow out of the clamp drains into the pads.

==================  =========  =========  =============  ==============
Variant             PAD        CORE       PAD clamp      CORE clamp
==================  =========  =========  =============  ==============
small               −2.931 V   −2.841 V   0.938 mA       0.448 mA
sized, ng = 20      −1.452 V   −1.085 V   29.1 mA        1.83 mA
sized, m = 20       −1.242 V   −0.988 V   33.9 mA        1.27 mA
==================  =========  =========  =============  ==============

The small variant at ss and 125 °C gave PAD at −2.937 V and CORE at −2.856 V,
close to tt.

PAD leakage with PAD at 3.3 V is given in the following table. The CORE clamp
leaks into PAD through the series resistor, so the total is the sum of both.

==========  ==========  ==============  ===============  ==========
Variant     Corner      PAD clamp       CORE clamp       Total
==========  ==========  ==============  ===============  ==========
small       ss, 125 °C  9.86 pA         5.93 pA          15.8 pA
small       tt, 25 °C   0.119 pA        0.062 pA         0.18 pA
sized       tt, 25 °C   14.0 pA         1.41 pA          15.5 pA
==========  ==========  ==============  ===============  ==========

2.4  Verdict
------------

The case holds, since CORE is not protected, but not for the stated reason.
The 1 µm clamp does not carry 40 mA. It takes 0.94 mA, and PAD simply follows
the source to −2.93 V while CORE reaches −2.84 V, so the small clamp pair
hardly limits the pulse. A sized clamp (200 µm PAD, 20 µm CORE) takes
29 mA to 34 mA, depending on the finger split, and holds CORE near −1 V. The
leakage claim is about right, because the PAD clamp alone leaks 9.9 pA at ss
and 125 °C, and PAD sees 15.8 pA with the CORE clamp included. The 14 ps RC
delay was not simulated.


3  Case 5, Ring Oscillator Cannot Be Stopped
============================================

3.1  Claim
----------

The claim is that the 1000 µm rclamp NMOS (L = 0.45 µm, off) leaks about 80 pA
at 25 °C, while a 31-stage ring of hinv_x2 on the same VDD draws a sizeable
fraction of a milliamp, over a million times the leakage.

3.2  Clamp Off-Leakage
----------------------

``case5_clamp_leak.sp`` holds one ``sg13_hv_nmos`` with w = 1000 µm,
l = 0.45 µm and ng = 100 (100 fingers of 10 µm), with Vds = 3.3 V and
Vgs = Vbs = 0. The operating point at tt and 25 °C gave the following currents.

==============  ===========
Terminal        Current
==============  ===========
drain           70.2 pA
source          68.1 pA
body            2.15 pA
gate            0
==============  ===========

3.3  Ring Supply Current
------------------------

``case5_ring_supply.sp`` chains 31 instances of the hinv_x2 schematic
(``schematics/hinv_x2.spice``, two NMOS fingers of 1.04 µm and two PMOS
fingers of 1.6 µm at L = 0.45 µm) on a 3.3 V VDD, with nothing added but the
devices. One stage is held at 0 V for the operating point so that the ring
starts at once. The transient runs to 80 ns with a 5 ps maximum step, and the
values are taken over 20 periods, from the 3rd to the 23rd rising crossing of
1.65 V on the first stage. The results are given in the following table.

====================  ===================
Quantity              Value
====================  ===================
frequency             300.1 MHz
period                3.332 ns
stage delay           53.7 ps
mean VDD current      0.553 mA
stage swing           −0.15 V to 3.49 V
====================  ===================

The swing beyond the rails comes from gate-to-drain coupling in an unloaded
stage.

3.4  Verdict
------------

The case holds. The ring draws 0.553 mA, which is 7.9 million times the
70.2 pA off-leakage of the clamp, so the clamp leakage cannot be measured on a
VDD shared with a running ring. The leakage is 12 % below the 80 pA claimed,
which does not change the conclusion.


4  Hand Checks
==============

Every kind of figure in sections 2 and 3 is compared once with a hand
calculation or a second simulation, closely enough to show a factor of two or a
swapped sign. The ratio is the study value divided by the hand or second value,
and a pair more than a factor of 1.5 apart is marked as a miss. Nothing was
tuned after the comparison. The second simulations were made by the same
command as the study, ``benches/review/run.sh RUN_FOLDER``.

4.1  Second Simulations
-----------------------

The decks added for the hand checks are listed in the following table.

=============================  =========  ======  ================================
Deck                           Corner     Temp.   Purpose
=============================  =========  ======  ================================
``hand_ioff.sp``               mos_tt     27 °C   off-current per µm, 10 µm, 1 µm
                                                  and 0.5 µm wide
``hand_ioff.sp`` (1)           mos_ss     125 °C  the same at ss
``hand_stage.sp``              mos_tt     25 °C   hinv_x2 stage, fan-out 1, delay
                                                  and supply charge
``case5_ring_edges.sp`` (2)    mos_tt     25 °C   ring slews for ``hand_stage.sp``
=============================  =========  ======  ================================

(1) ``run.sh`` writes a copy with ``mos_ss`` and ``.temp 125`` into the run
folder.

(2) ``run.sh`` writes a copy of ``case5_ring_supply.sp`` with the lines of
``hand_ring_edges.sp`` added to its control block.

``hand_ioff.sp`` holds the test structure of the off-current in the SG13G2
Process Specification (section 2.4, 10 µm × 0.45 µm at 27 °C, with
Vds = 3.3 V and Vgs = Vbs = 0) beside the two igg clamp widths.

``hand_stage.sp`` drives one hinv_x2 from a ramp, loaded by a second hinv_x2
that drives a third, so that the load sees the Miller coupling of a switching
output as in the ring. The ramps take the 20–80 % slews of the ring (61.5 ps
rising, 39.1 ps falling), stretched to full-swing edges of 102.5 ps and
65.2 ps. The stage returns output slews of 58.5 ps and 35.5 ps, within 10 % of
its input, so the ramp stands in for a ring edge. The stage under test has its
own 3.3 V source, whose charge is integrated over the second 4 ns period.

4.2  Node Capacitance Estimate
------------------------------

The hand estimate of the ring supply current is I = N·C·V·f, with N = 31,
V = 3.3 V and f = 300.1 MHz from section 3.3. C is the capacitance switched per
stage, built from the SG13G2 Process Specification (sections 2.4, 2.5 and
2.16) as given in the following table. The gate oxide of the load is taken
over the effective channel length, 0.31 µm for the NMOS (LEFFNHV045) and
0.35 µm for the PMOS (LEFFPHV04 at 0.40 µm, moved to the 0.45 µm drawn
length). The overlap of the load's source side counts once, and the
gate-to-drain overlap of the driving stage counts twice, because its two ends
swing in opposite directions and the supply recharges it through 2·V every
period. The drain area is the kit's schematic default of 0.34 µm per µm of
width, taken at zero bias, and no sidewall value is given in the
specification.

================  ==========================================  ===================  ========
Part              Specification value                         Size                 C
================  ==========================================  ===================  ========
gate oxide, NMOS  4.60 fF/µm² (TGOX1PW, 7.5 nm)               2.08 µm × 0.31 µm    2.97 fF
gate oxide, PMOS  4.73 fF/µm² (TGOX1NW, 7.3 nm)               3.20 µm × 0.35 µm    5.30 fF
overlap, NMOS     0.45 fF/µm (CMILLERNHV)                     3 × 2.08 µm          2.81 fF
overlap, PMOS     0.35 fF/µm (CMILLERPHV)                     3 × 3.20 µm          3.36 fF
drain junction    0.80 fF/µm² (CJUNCTIONNHV, CJUNCTIONPHV)    1.80 µm²             1.44 fF
total                                                                              15.9 fF
================  ==========================================  ===================  ========

4.3  Results
------------

The pairs are given in the following table. The clamp currents are those of
the sized variant with ng = 20 at the end of the −3 V top, where the CORE load
current is nil because CORE has settled to within 0.1 mV. Both supply-current
pairs use the study frequency, so they test the charge per period alone, and
the frequency has its own pair.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 46 12

   * - Figure
     - Study
     - Hand or second
     - Obtained from
     - Ratio
   * - rclamp off-leakage, tt, 25 °C
     - 70.2 pA
     - 316 pA
     - IOFFNHV045 target of 10\ :sup:`−12.5` A/µm (SG13G2 Process
       Specification, section 2.4) × 1000 µm
     - 0.22, miss
   * - rclamp off-leakage, tt, 25 °C
     - 70.2 pA
     - 80 pA
     - 0.08 pA/µm at tt and 25 °C (Scarpad Architecture, section 2)
       × 1000 µm
     - 0.88
   * - PAD leakage, small, ss, 125 °C
     - 15.8 pA
     - 10.2 pA
     - 6.8 pA/µm at ss and 125 °C (Scarpad Architecture, section 2)
       × 1.5 µm
     - 1.55, miss
   * - PAD clamp plus CORE clamp current, sized
     - 30.96 mA
     - 30.96 mA
     - 50 Ω source current, (−3 V − V\ :sub:`PAD`)/50 Ω, with
       V\ :sub:`PAD` = −1.4519 V
     - 1.000
   * - CORE clamp current, sized
     - 1.835 mA
     - 1.835 mA
     - current in the 200 Ω, (V\ :sub:`PAD` − V\ :sub:`CORE`)/200 Ω, with
       V\ :sub:`CORE` = −1.0850 V
     - 1.000
   * - ring mean VDD current
     - 0.553 mA
     - 0.487 mA
     - N·C·V·f with C = 15.9 fF from section 4.2
     - 1.13
   * - ring mean VDD current
     - 0.553 mA
     - 0.552 mA
     - N·Q·f with Q = 59.3 fC per period of one stage from
       ``hand_stage.sp``
     - 1.00
   * - ring frequency
     - 300.1 MHz
     - 312.6 MHz
     - 1/(2·N·t\ :sub:`stage`) with t\ :sub:`stage` = 51.6 ps, the mean of
       44.4 ps falling and 58.7 ps rising in ``hand_stage.sp``
     - 0.96

The Kirchhoff pairs close to better than 10\ :sup:`−5` for all three variants
at tt, with every current flowing out of a clamp drain and into the source.
A swapped sign on the CORE clamp would have given 27.3 mA against 30.96 mA at
PAD. The hand capacitance holds 15.9 fF of the 18.0 fF that the second
simulation switches per stage (59.3 fC at 3.3 V). The remainder is
short-circuit charge and the junction sidewall, which the estimate leaves out.

4.4  Misses
-----------

The off-leakage misses the target of the specification by a factor of 4.5.
``hand_ioff.sp`` gives 0.0835 pA/µm for the specification's own test structure
(log\ :sub:`10` = −13.08), so the kit model at tt lies 0.58 decade below the
target, and the gap lies between the model and the specification, not in the
study deck. The specification sets a maximum of 10\ :sup:`−11.0` A/µm and no
minimum. At the target value the 1000 µm clamp would leak 316 pA, and the ring
of section 3.3 would still draw 1.7 million times that, so the verdict of
section 3.4 stands.

The PAD leakage at ss and 125 °C misses the per-micrometre figure by a factor
of 1.55, because narrow devices leak more per micrometre in the kit model.
The ss copy of ``hand_ioff.sp`` gives 6.88 pA/µm at 10 µm, 9.86 pA/µm at 1 µm
and 11.9 pA/µm at 0.5 µm, which reproduce the study's 9.86 pA and 5.93 pA for
the two clamps. The figure of 15.8 pA stands, and per-micrometre scaling of the
wide-device value undercounts narrow clamps.
