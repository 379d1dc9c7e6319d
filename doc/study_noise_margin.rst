.. written by scarpad/studies/noise_study.py (make study), not by hand
.. ---------------------------------------------------------------------------
.. study_noise_margin.rst    pad noise margin of odrv_dmin against its hand model
.. ---------------------------------------------------------------------------

============================================
Pad Noise Margin of odrv_dmin and Hand Model
============================================

The figures below were made by ``make study`` on 2026-12-20, which took 1.9 minutes of
wall time.

1. Method
=========

The study follows the over- and undershoot pulse test of ESD protection for CMOS output
buffers in scaled-down VLSI (section 4.4). The extracted ``odrv_dmin`` (resistance and
capacitance) is tristated with OE low, in two copies with A low and A high. A source of
50 Ω drives PAD with pulses 2 µs flat and 8 ns edges. Overshoot pulses rise from the
corner's supply to the supply plus the height, and undershoot pulses fall from 0 V to
minus the height. The clamp level is PAD at the end of the flat top, and the clamp
current the current through the 50 Ω there, positive into PAD.

The bench ``odrv_noise`` of ``signoff/scarpad.toml`` runs the heights 0.4, 0.8, 1.2, 2,
3 and 5 V through ``signoff sim``. The sweep repeats its deck from 0.2 to 5 V in 0.2 V
steps on the netlist that ``signoff`` extracted and simulated for that bench, with the
same model sections, and its PAD at the bench's heights agrees with the bench's within 1
mV. The largest difference between the two A levels over the sweep is 0.11 mV, so the
tables give A low.

2. Hand Model
=============

The hand model (``scarpad/studies/noise_hand.py``) has two parallel paths from the
output drains to the rail, the PMOS to VDD for overshoot and the NMOS to VSS for
undershoot. The drain junction of each finger carries the ideal current of the card's
JUNCAP2 with its saturation currents scaled to the corner's temperature, the finger's
drain area and perimeter from the extracted netlist, and the card's continuation of the
exponential as its tangent beyond IMAX (the knee). The card puts each junction behind
the bulk resistances rjundo and rwello, which the model keeps. The reverse channel of
the output device, whose drain becomes its source, follows the square law with the
threshold and gain of one DC point of the card, the current and its slope with PAD 1.5 V
beyond the rail, gate, far side and body on the rail. Both paths are in series with the
drain resistance from the PAD pin to the drains and the 50 Ω source. The wiring from the
rail pin to the channels' far side and to the junctions' body taps is taken from the
extracted netlist as a T, a shared part and one part for each path. The model's values
are given in the following table.

======  =====  ======  =======  ========  ========  ================  ======  ============  =========  ==========  ============  =============
corner  pulse  device  fingers  Is (A)    knee (V)  R per finger (Ω)  Vt (V)  gain (mA/V²)  drain (Ω)  shared (Ω)  far side (Ω)  body taps (Ω)
======  =====  ======  =======  ========  ========  ================  ======  ============  =========  ==========  ============  =============
tt      over   PMOS    16       2.74e-18  0.956     258               -0.108  8.85          0.490      6.63        0.18          0.90
tt      under  NMOS    8        1.66e-18  0.946     500               0.236   11.25         0.563      0.11        0.46          3.64
ss      over   PMOS    16       4.71e-13  0.876     258               -0.128  6.02          0.490      6.63        0.18          0.90
ss      under  NMOS    8        7.34e-13  0.817     500               0.286   7.77          0.563      0.11        0.46          3.64
======  =====  ======  =======  ========  ========  ================  ======  ============  =========  ==========  ============  =============

The model as first built held only the drain resistance, as the plan gave it. In its
first comparison with the bench (``signoff sim``, 2026-12-20) it missed the overshoot at
3 and 5 V at both corners, by up to 0.31 V, because the VDD wiring puts 6.6 Ω between
the VDD pin and both the PMOS sources and their body taps (design review row 38). The
column "hand, drain only" gives that model.

3. Tolerance
============

``signoff/scarpad.toml`` bounds the hand model's worst error over the heights where the
clamp conducts: 20 % on the clamp current and 0.1 V on the clamp level. Both were set
before the first comparison. The clamp current is mostly the height over 50 Ω, so a
factor of 2 in it, or a clamp level moved by half its distance beyond the rail, fails by
far, while the one-point square law of the channel was expected inside. A height counts
where the bench or the model puts at least 20 % of the source's short-circuit current
through the clamp, because below that the current is a small difference of two levels
and the square law, which has no subthreshold region, does not apply.

The bench's own figures, as ``signoff sim`` printed them with the post script, are given
in the following table.

======  =======================  =====================  =============  =============  =============
corner  worst current error (%)  worst level error (V)  points judged  bench run (s)  sweep run (s)
======  =======================  =====================  =============  =============  =============
tt      2.12                     0.0520                 14             9.2            37.6
ss      1.91                     0.0444                 14             10.2           37.3
======  =======================  =====================  =============  =============  =============

Over the sweep the model holds both tolerances at every height where the clamp conducts.

4. tt, Overshoot
================

The overshoot figures at tt (3.3 V supply) are given in the following table, with the
clamp level beyond VDD split between the paths by the hand model. The judged column says
whether the height counts, and a miss is past either tolerance.

==========  =======  ========  ====================  ============  =========  ============  ===========  ======
height (V)  PAD (V)  hand (V)  hand, drain only (V)  current (mA)  hand (mA)  junction (%)  channel (%)  judged
==========  =======  ========  ====================  ============  =========  ============  ===========  ======
0.2         3.500    3.482     3.482                 -0.00         0.36       0             100          no
0.4         3.699    3.654     3.653                 0.02          0.92       0             100          no
0.6         3.875    3.817     3.815                 0.49          1.66       0             100          no
0.8         4.018    3.972     3.968                 1.64          2.56       0             100          no
1.0         4.138    4.118     4.109                 3.24          3.64       2             98           no
1.2         4.229    4.224     4.200                 5.43          5.51       21            79           yes
1.4         4.302    4.301     4.261                 7.96          7.99       39            61           yes
1.6         4.369    4.369     4.314                 10.61         10.61      50            50           yes
1.8         4.434    4.435     4.365                 13.31         13.30      56            44           yes
2.0         4.498    4.500     4.413                 16.05         16.01      61            39           yes
2.2         4.560    4.563     4.461                 18.80         18.74      64            36           yes
2.4         4.622    4.626     4.508                 21.56         21.49      66            34           yes
2.6         4.683    4.688     4.554                 24.34         24.25      68            32           yes
2.8         4.744    4.749     4.600                 27.12         27.01      70            30           yes
3.0         4.804    4.811     4.646                 29.92         29.79      71            29           yes
3.2         4.864    4.872     4.691                 32.72         32.57      72            28           yes
3.4         4.924    4.932     4.735                 35.52         35.35      72            28           yes
3.6         4.984    4.993     4.780                 38.33         38.15      73            27           yes
3.8         5.043    5.053     4.824                 41.14         40.94      73            27           yes
4.0         5.102    5.113     4.868                 43.96         43.74      74            26           yes
4.2         5.161    5.173     4.911                 46.78         46.55      74            26           yes
4.4         5.220    5.232     4.955                 49.61         49.36      75            25           yes
4.6         5.278    5.291     4.998                 52.44         52.17      75            25           yes
4.8         5.337    5.351     5.041                 55.27         54.99      75            25           yes
5.0         5.395    5.410     5.084                 58.10         57.81      75            25           yes
==========  =======  ========  ====================  ============  =========  ============  ===========  ======

5. tt, Undershoot
=================

The undershoot figures at tt (3.3 V supply) are given in the following table, with the
clamp level beyond 0 V split between the paths by the hand model. The judged column says
whether the height counts, and a miss is past either tolerance.

==========  =======  ========  ====================  ============  =========  ============  ===========  ======
height (V)  PAD (V)  hand (V)  hand, drain only (V)  current (mA)  hand (mA)  junction (%)  channel (%)  judged
==========  =======  ========  ====================  ============  =========  ============  ===========  ======
0.2         -0.200   -0.200    -0.200                0.00          -0.00      100           0            no
0.4         -0.400   -0.393    -0.393                -0.00         -0.14      0             100          no
0.6         -0.590   -0.569    -0.569                -0.21         -0.62      0             100          no
0.8         -0.746   -0.731    -0.731                -1.07         -1.38      0             100          no
1.0         -0.880   -0.871    -0.870                -2.39         -2.59      13            87           no
1.2         -0.985   -0.978    -0.976                -4.31         -4.45      31            69           no
1.4         -1.080   -1.075    -1.071                -6.40         -6.50      40            60           yes
1.6         -1.171   -1.168    -1.163                -8.57         -8.64      44            56           yes
1.8         -1.260   -1.258    -1.251                -10.81        -10.83     47            53           yes
2.0         -1.346   -1.346    -1.337                -13.07        -13.08     48            52           yes
2.2         -1.431   -1.432    -1.422                -15.38        -15.36     49            51           yes
2.4         -1.515   -1.516    -1.504                -17.71        -17.68     49            51           yes
2.6         -1.597   -1.599    -1.585                -20.06        -20.03     49            51           yes
2.8         -1.679   -1.680    -1.664                -22.43        -22.41     49            51           yes
3.0         -1.759   -1.759    -1.742                -24.81        -24.82     49            51           yes
3.2         -1.840   -1.837    -1.819                -27.21        -27.26     49            51           yes
3.4         -1.919   -1.914    -1.895                -29.61        -29.72     48            52           yes
3.6         -1.998   -1.990    -1.969                -32.03        -32.20     48            52           yes
3.8         -2.077   -2.064    -2.042                -34.46        -34.71     48            52           yes
4.0         -2.155   -2.138    -2.114                -36.89        -37.24     47            53           yes
4.2         -2.233   -2.211    -2.186                -39.33        -39.79     47            53           yes
4.4         -2.311   -2.282    -2.256                -41.78        -42.36     46            54           yes
4.6         -2.389   -2.353    -2.325                -44.22        -44.94     46            54           yes
4.8         -2.467   -2.423    -2.394                -46.67        -47.55     46            54           yes
5.0         -2.544   -2.492    -2.462                -49.13        -50.17     45            55           yes
==========  =======  ========  ====================  ============  =========  ============  ===========  ======

6. ss, Overshoot
================

The overshoot figures at ss (3 V supply) are given in the following table, with the
clamp level beyond VDD split between the paths by the hand model. The judged column says
whether the height counts, and a miss is past either tolerance.

==========  =======  ========  ====================  ============  =========  ============  ===========  ======
height (V)  PAD (V)  hand (V)  hand, drain only (V)  current (mA)  hand (mA)  junction (%)  channel (%)  judged
==========  =======  ========  ====================  ============  =========  ============  ===========  ======
0.2         3.200    3.185     3.185                 0.00          0.29       0             100          no
0.4         3.396    3.364     3.364                 0.08          0.71       0             100          no
0.6         3.568    3.536     3.534                 0.64          1.29       0             100          no
0.8         3.708    3.694     3.689                 1.85          2.12       8             92           no
1.0         3.807    3.803     3.787                 3.87          3.93       38            62           no
1.2         3.886    3.884     3.854                 6.28          6.31       55            45           yes
1.4         3.958    3.957     3.912                 8.85          8.86       65            35           yes
1.6         4.026    4.026     3.966                 11.47         11.47      70            30           yes
1.8         4.093    4.094     4.018                 14.14         14.12      73            27           yes
2.0         4.159    4.160     4.069                 16.83         16.80      76            24           yes
2.2         4.223    4.225     4.119                 19.53         19.49      77            23           yes
2.4         4.287    4.290     4.168                 22.25         22.20      79            21           yes
2.6         4.351    4.354     4.217                 24.98         24.92      79            21           yes
2.8         4.414    4.418     4.265                 27.72         27.64      80            20           yes
3.0         4.477    4.481     4.313                 30.47         30.38      81            19           yes
3.2         4.539    4.544     4.360                 33.22         33.12      81            19           yes
3.4         4.601    4.607     4.408                 35.98         35.86      82            18           yes
3.6         4.663    4.669     4.454                 38.74         38.61      82            18           yes
3.8         4.725    4.732     4.501                 41.51         41.37      82            18           yes
4.0         4.786    4.794     4.547                 44.28         44.13      82            18           yes
4.2         4.847    4.856     4.593                 47.06         46.89      83            17           yes
4.4         4.908    4.917     4.639                 49.83         49.66      83            17           yes
4.6         4.969    4.979     4.685                 52.62         52.43      83            17           yes
4.8         5.030    5.040     4.730                 55.40         55.20      83            17           yes
5.0         5.091    5.101     4.775                 58.19         57.98      83            17           yes
==========  =======  ========  ====================  ============  =========  ============  ===========  ======

7. ss, Undershoot
=================

The undershoot figures at ss (3 V supply) are given in the following table, with the
clamp level beyond 0 V split between the paths by the hand model. The judged column says
whether the height counts, and a miss is past either tolerance.

==========  =======  ========  ====================  ============  =========  ============  ===========  ======
height (V)  PAD (V)  hand (V)  hand, drain only (V)  current (mA)  hand (mA)  junction (%)  channel (%)  judged
==========  =======  ========  ====================  ============  =========  ============  ===========  ======
0.2         -0.200   -0.200    -0.200                -0.00         -0.00      100           0            no
0.4         -0.400   -0.398    -0.398                -0.01         -0.05      0             100          no
0.6         -0.586   -0.582    -0.582                -0.28         -0.36      5             95           no
0.8         -0.738   -0.735    -0.734                -1.24         -1.30      40            60           no
1.0         -0.857   -0.854    -0.851                -2.87         -2.93      58            42           no
1.2         -0.965   -0.962    -0.958                -4.71         -4.76      63            37           no
1.4         -1.068   -1.065    -1.059                -6.65         -6.69      65            35           yes
1.6         -1.167   -1.166    -1.158                -8.65         -8.68      66            34           yes
1.8         -1.265   -1.264    -1.254                -10.71        -10.72     66            34           yes
2.0         -1.360   -1.360    -1.348                -12.80        -12.80     66            34           yes
2.2         -1.453   -1.454    -1.440                -14.93        -14.92     65            35           yes
2.4         -1.546   -1.546    -1.531                -17.09        -17.07     65            35           yes
2.6         -1.637   -1.637    -1.620                -19.27        -19.26     64            36           yes
2.8         -1.727   -1.726    -1.708                -21.47        -21.47     63            37           yes
3.0         -1.816   -1.814    -1.794                -23.69        -23.71     63            37           yes
3.2         -1.904   -1.901    -1.879                -25.92        -25.98     62            38           yes
3.4         -1.992   -1.987    -1.963                -28.17        -28.27     61            39           yes
3.6         -2.079   -2.071    -2.046                -30.43        -30.58     61            39           yes
3.8         -2.165   -2.154    -2.128                -32.69        -32.91     60            40           yes
4.0         -2.252   -2.237    -2.209                -34.97        -35.27     59            41           yes
4.2         -2.338   -2.318    -2.289                -37.25        -37.64     59            41           yes
4.4         -2.423   -2.398    -2.368                -39.53        -40.03     58            42           yes
4.6         -2.509   -2.478    -2.446                -41.83        -42.44     58            42           yes
4.8         -2.594   -2.557    -2.523                -44.13        -44.87     57            43           yes
5.0         -2.679   -2.634    -2.600                -46.43        -47.31     56            44           yes
==========  =======  ========  ====================  ============  =========  ============  ===========  ======

8. Plot
=======

The clamp level against the height at both corners is plotted in
``study_noise_margin.png`` from ``study_noise_margin.csv``, with the hand model drawn
over the bench.

.. image:: study_noise_margin.png
   :alt: clamp level of odrv_dmin against pulse height, bench and hand model, both corners

9. Limits
=========

The kit's models hold no snapback, no second breakdown and no SCR action, and neither
does the hand model, so the clamp is characterised only by junction and channel
conduction. No ESD level is claimed. The figures of the reference, for a 0.6 µm process,
are context only. The models do not judge the gate oxide of the output devices, whose
gates stay on their rails. At the 5 V height PAD stands 5.39 V above the NMOS gate and
5.84 V below the PMOS gate at worst, where the devices are specified for 3.3 V.
Self-heating over the 2 µs is not modelled.
