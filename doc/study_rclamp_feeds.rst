.. written by scarpad/studies/rclamp_feeds.py (make study), not by hand
.. ---------------------------------------------------------------------------
.. study_rclamp_feeds.rst    rclamp supply resistance from every piece of its pins
.. ---------------------------------------------------------------------------

============================================
rclamp Supply Resistance from Each Pin Piece
============================================

The figures below were made by ``make study`` on 2026-12-20, which took 5.6 minutes of
wall time for this study.

1. Method
=========

Magic puts the port of a pin where the pin's label lies, and the layout writer puts the
label at the centre of the pin's first shape. A die or a user may connect anywhere on
the pin, so the resistance from each piece of the pin to the clamp devices is measured
by moving the label. For each supply pin the built GDS is copied with the label moved to
each corner of every pin shape, 0.5 µm inside both of its edges, the copy is extracted
by ``signoff extract signoff/rclamp_feeds.toml`` with resistance and capacitance, and
the project's nodal solver (``scarpad pin-resistance``) gives the resistance from the
port to the source or drain terminals on that pin of the 50 clamp fingers (20 µm by 0.45
µm), all tied together.

2. Resistance
=============

The resistances are given in the following table, with each pin shape's extent in µm.

===  =====  ============================  ===========  ============  ==============
pin  shape  extent (µm)                   label at     x, y (µm)     resistance (Ω)
===  =====  ============================  ===========  ============  ==============
VDD  0      0.00, 0.00 to 62.60, 13.62    label        31.30, 6.81   0.070
VDD  0      0.00, 0.00 to 62.60, 13.62    lower left   0.50, 0.50    0.139
VDD  0      0.00, 0.00 to 62.60, 13.62    lower right  62.10, 0.50   0.186
VDD  0      0.00, 0.00 to 62.60, 13.62    upper left   0.50, 13.12   0.139
VDD  0      0.00, 0.00 to 62.60, 13.62    upper right  62.10, 13.12  0.186
VSS  0      0.00, 14.22 to 62.60, 23.92   label        31.30, 19.07  0.048
VSS  0      0.00, 14.22 to 62.60, 23.92   lower left   0.50, 14.72   0.111
VSS  0      0.00, 14.22 to 62.60, 23.92   lower right  62.10, 14.72  0.069
VSS  0      0.00, 14.22 to 62.60, 23.92   upper left   0.50, 23.42   0.111
VSS  0      0.00, 14.22 to 62.60, 23.92   upper right  62.10, 23.42  0.064
VSS  1      0.00, 23.92 to 7.07, 41.53    lower left   0.50, 24.42   0.089
VSS  1      0.00, 23.92 to 7.07, 41.53    lower right  6.57, 24.42   0.089
VSS  1      0.00, 23.92 to 7.07, 41.53    upper left   0.50, 41.03   0.103
VSS  1      0.00, 23.92 to 7.07, 41.53    upper right  6.57, 41.03   0.103
VSS  2      14.81, 23.92 to 38.41, 41.53  lower left   15.31, 24.42  0.061
VSS  2      14.81, 23.92 to 38.41, 41.53  lower right  37.91, 24.42  0.061
VSS  2      14.81, 23.92 to 38.41, 41.53  upper left   15.31, 41.03  0.077
VSS  2      14.81, 23.92 to 38.41, 41.53  upper right  37.91, 41.03  0.077
VSS  3      39.01, 23.92 to 62.60, 41.53  lower left   39.51, 24.42  0.066
VSS  3      39.01, 23.92 to 62.60, 41.53  lower right  62.10, 24.42  0.066
VSS  3      39.01, 23.92 to 62.60, 41.53  upper left   39.51, 41.03  0.079
VSS  3      39.01, 23.92 to 62.60, 41.53  upper right  62.10, 41.03  0.079
VSS  4      0.00, 41.53 to 62.60, 64.67   lower left   0.50, 42.03   0.099
VSS  4      0.00, 41.53 to 62.60, 64.67   lower right  62.10, 42.03  0.080
VSS  4      0.00, 41.53 to 62.60, 64.67   upper left   0.50, 64.17   0.120
VSS  4      0.00, 41.53 to 62.60, 64.67   upper right  62.10, 64.17  0.106
===  =====  ============================  ===========  ============  ==============

The highest are 0.186 Ω for VDD (shape 0, lower right) and 0.120 Ω for VSS (shape 4,
upper left).
