Bias density and emitter count
==============================

The first stage of the LNA is a cascode of two equal ``npn13G2`` devices,
Q1 in common emitter and Q2 in common base. Its bias and size follow the
low-noise cascode method of Gordon and Voinigescu ("An Inductor-Based 52-GHz
0.18 µm SiGe HBT Cascode LNA with 22 dB Gain", section 2A). The collector
current density of the whole cascode is first set at the least NFmin at
60 GHz (Jopt), and the emitter count is then scaled at Jopt until the real part
of the optimum noise impedance Zopt is 50 Ω. The input match with Le and Lb is
the third step and starts from the first-cut values given below.

Chosen point
------------

The values hold at 60 GHz, 27 °C and the ``hbt_typ`` models.

=====================================  ====================
Quantity                               Value
=====================================  ====================
Jopt                                   0.60 mA per emitter
Emitter count of Q1 and Q2             Nx = 8
Stage-1 current (Jopt × Nx)            4.8 mA
NFmin                                  2.03 dB
Rn                                     24.4 Ω
Zopt                                   56.1 + j46.8 Ω
NF from 50 Ω with Im(Zopt) tuned out   2.04 dB
=====================================  ====================

Q1 needs an emitter count that divides by four because its bias mirror is 4:1,
so the choice is among Nx = 4, 8 and 12. Re(Zopt) scales close to 1/Nx and
would reach 50 Ω near Nx = 9. Nx = 8 gives 56.1 Ω, which costs 0.01 dB of
noise figure against NFmin, while Nx = 12 gives 37.7 Ω and costs 0.06 dB at a
50 % higher current.

Testbench
---------

The decks ``benches/technique/jopt.sp`` and ``benches/technique/size.sp``
contain the same bench. The cascode is fed from ideal DC sources through 1 H
chokes and 1 F blocking capacitors, with VCC = 2.1 V on the collector of Q2 and
the base of Q2 held at Vbe + 0.9 V. Q1 then sits at Vce = 0.900 V to 0.906 V over
the whole sweep. The collector current is set with the Vbe source, which a
secant search in the control section steps until the current in VCC is within
0.02 % of the target. The density reported is that current divided by Nx.

Port 1 drives the base of Q1 and port 2 loads the collector of Q2, both 50 Ω.
The ``.sp`` analysis runs from 20 GHz to 60 GHz with noise enabled and gives
NFmin, Rn and Sopt, from which Zopt = 50 (1 + Sopt) / (1 − Sopt). The gain
columns are \|S21\| between 50 Ω ports and the available gain GA with the
source at Zopt and a conjugate-matched load. Neither includes pad, wiring or
inductor loss.

A second copy of Q1 in common emitter is placed beside the cascode at the same
Vbe and at Vce = 0.9 V, with an AC current into its base and its collector held
by a voltage source. The ratio of the two currents is h21, and fT is the mean of
f·\|h21\| at 20, 30 and 40 GHz, where \|h21\| falls at 20 dB per decade.

Both decks read the model corner and temperature from ``setup.inc`` in the run
folder, which the run script writes.

=========  =============  ===========
Corner     Library        Temperature
=========  =============  ===========
typ        ``hbt_typ``    27 °C
slow_hot   ``hbt_wcs``    85 °C
=========  =============  ===========

Step 1, current density
-----------------------

The density is swept from 0.10 mA to 1.60 mA per emitter at Nx = 4 and Nx = 8
in both corners. Jopt is read from the Nx = 4 sweep in the typical corner and
taken at its grid point of least NFmin. The parabola vertices of the Nx = 4
and Nx = 8 sweeps lie 0.016 mA apart, which confirms that Jopt is a density
and not a current.

.. figure:: technique_jopt.png

   NFmin and Re(Zopt) at 60 GHz against the cascode's collector current per
   emitter. Made by ``make technique`` from ``jopt.sp`` (runs ``jopt_typ`` and
   ``jopt_slow_hot``). The vertical line marks Jopt.

Results at Nx = 8, typical corner:

=========  =======  ======  ======  ==========  ==========  =====  =====  =====
J (mA)     Ic (mA)  NFmin   Rn (Ω)  Re Zopt     Im Zopt     S21    GA     fT
                    (dB)            (Ω)         (Ω)         (dB)   (dB)   (GHz)
=========  =======  ======  ======  ==========  ==========  =====  =====  =====
0.10       0.80     3.09    47.7    45.4        60.0        2.4    17.0   99
0.20       1.60     2.34    32.7    52.2        56.0        7.6    22.3   157
0.30       2.40     2.14    28.6    54.9        53.3        10.1   24.8   196
0.40       3.20     2.07    26.5    55.9        51.0        11.6   26.4   225
0.50       4.00     2.04    25.3    56.2        48.8        12.6   27.4   246
0.55       4.40     2.03    24.8    56.2        47.8        13.0   27.9   255
0.60       4.80     2.03    24.4    56.1        46.8        13.3   28.3   263
0.65       5.20     2.04    24.0    56.0        45.9        13.6   28.6   270
0.70       5.60     2.04    23.7    55.8        44.9        13.9   28.9   276
0.80       6.40     2.06    23.1    55.3        43.2        14.4   29.5   287
1.00       8.00     2.10    22.3    54.1        40.1        15.0   30.4   304
1.20       9.60     2.16    21.6    52.8        37.3        15.5   31.0   316
1.60       12.80    2.28    20.6    49.9        32.6        16.2   32.1   332
=========  =======  ======  ======  ==========  ==========  =====  =====  =====

The least NFmin of each sweep is given below, on the 0.05 mA grid and at the
vertex of a parabola through the three lowest points.

=========  ====  ==========  ===========  ============  =============
Corner     Nx    Grid (mA)   NFmin (dB)   Vertex (mA)   Vertex (dB)
=========  ====  ==========  ===========  ============  =============
typ        4     0.60        2.027        0.591         2.027
typ        8     0.55        2.034        0.575         2.034
slow_hot   4     0.60        2.762        0.619         2.762
slow_hot   8     0.60        2.764        0.601         2.764
=========  ====  ==========  ===========  ============  =============

In the slow_hot corner Jopt moves up by about 0.03 mA per emitter (5 %), NFmin
rises by 0.73 dB and fT at Jopt falls from 263 GHz to 198 GHz. The NFmin curve
is flat within 0.02 dB from 0.5 mA to 0.7 mA per emitter in both corners, and
the 0.60 mA choice holds for both.

Step 2, emitter count
---------------------

At 0.60 mA per emitter the emitter count is stepped through 4, 6, 8, 10 and 12.
The slow_hot run uses the same density, as the bias mirror holds the current
and not the density of least noise.

.. figure:: technique_size.png

   Re(Zopt) and NFmin at 60 GHz against Nx at 0.60 mA per emitter. Made by
   ``make technique`` from ``size.sp`` (runs ``size_typ`` and
   ``size_slow_hot``).

====  =======  ===========  ===========  ==========  ======  ========  ======================
Nx    Ic (mA)  Re Zopt (Ω)  Im Zopt (Ω)  NFmin (dB)  Rn (Ω)  fT (GHz)  Re Zopt slow_hot (Ω)
====  =======  ===========  ===========  ==========  ======  ========  ======================
4     2.40     110.4        93.1         2.03        48.1    262       100.8
6     3.60     74.7         62.2         2.03        32.3    262       68.1
8     4.80     56.1         46.8         2.03        24.4    263       51.3
10    6.00     45.2         37.5         2.04        19.6    263       41.3
12    7.20     37.7         31.3         2.04        16.4    263       34.5
====  =======  ===========  ===========  ==========  ======  ========  ======================

At Nx = 8 in the slow_hot corner NFmin is 2.76 dB and Zopt is
51.3 + j41.1 Ω. The real part moves towards 50 Ω when hot.

First cut for step 3
--------------------

These values come from the ``size_typ`` run at Nx = 8 and 0.60 mA per emitter.
They are first estimates only. No bench with Le and Lb in place was run.

=======================================  ==========
Quantity                                 Value
=======================================  ==========
fT of Q1 alone (Vce = 0.9 V)             263 GHz
Le = 50 Ω / (2π fT)                      30 pH
Im(Zopt) at 60 GHz                       46.8 Ω
Im(Zopt) / (2π · 60 GHz)                 124 pH
Lb = Im(Zopt) / ω − Le                   94 pH
=======================================  ==========

Lb and Le together must present the reactance of Zopt to the base, which is
what tunes out the input capacitance. The Lb line assumes that a lossless Le
moves Zopt by −jωLe and leaves its real part alone.

Runs
----

``make technique`` runs ``python3 benches/technique/table.py``, which executes
four ngspice runs, at most three at a time, each in its own folder with a
300 s time-out.

================  ============  =========  ==========================
Folder            Deck          Corner     Gives
================  ============  =========  ==========================
jopt_typ          ``jopt.sp``   typ        Jopt, step 1 table, figure
jopt_slow_hot     ``jopt.sp``   slow_hot   Jopt shift, figure
size_typ          ``size.sp``   typ        Nx, step 3 values, figure
size_slow_hot     ``size.sp``   slow_hot   figure, Re(Zopt) column
================  ============  =========  ==========================

The folders are under ``build/technique/`` together with ``jopt.csv`` and
``size.csv``, which hold every point. The script exits non-zero when a run
fails, times out, prints an unparsed or non-finite line, or prints fewer points
than its sweep has. The tables on this page were copied from those files.

A deck can be run by hand in an empty folder that holds a copy of the kit's
``.spiceinit`` and a ``setup.inc`` with the two lines
``.lib cornerHBT.lib hbt_typ`` and ``.temp 27``. The command is
``PDK=ihp-sg13g2 ngspice -b jopt.sp``, or
``PDK=ihp-sg13g2 ngspice -b -D jbias=0.6 size.sp`` with the density in mA per
emitter.

At 85 °C the operating points converge only through gmin stepping, and the
log holds singular-matrix warnings and one note from the temperature limiting
function. The converged points lie on smooth curves and were accepted.

Not covered
-----------

The ``hbt_bcs`` corner, mismatch, Nx = 9 or repeated instances, and Vce other
than 0.9 V were not run. The bench has no pads, wiring, substrate network
beyond the model's own, or mutual heating between devices. Steps 3 and 4 of the
method (Le, Lb and the collector load Lc) were not simulated here, and fT was
taken from a separate common-emitter copy of Q1 rather than from Q1 inside the
cascode.
