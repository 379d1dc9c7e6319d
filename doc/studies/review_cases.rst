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
``sg13_hv_pmos`` instances. The results below were made by this command.

.. code-block:: sh

   benches/review/run.sh /tmp/review_run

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
