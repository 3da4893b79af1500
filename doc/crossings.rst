Corner crossings
================

The sign-off corners tie the supply to the process. The slow corners run at
2.0 V and the fast corners at 2.2 V, and the HBTs, resistors and capacitors
always sit at the same end. The specification allows any process with VCC
from 2.0 to 2.2 V and any temperature from −20 to 85 °C, so combinations that
no corner holds are run once at the crossings below. They are run outside CI
and are not rows of ``signoff run``.

The runs use three sign-off testbenches, ``benches/sparam.sp``,
``benches/noise.sp`` and ``benches/bias.sp``, and take the same figures from
them as the sign-off. All three run in high gain, and ``sparam`` runs once
more in low gain for the match, K and Δ of that mode.

Crossings
---------

================  =======  ================  =======  =====  ===========
Crossing          HBT      Resistor, cap     MOS      VCC    Temperature
================  =======  ================  =======  =====  ===========
slow_cold         hbt_wcs  res_wcs, cap_wcs  mos_ss   2.0 V  −20 °C
fast_hot_2v0      hbt_bcs  res_bcs, cap_bcs  mos_ff   2.0 V  85 °C
fast_cold_2v0     hbt_bcs  res_bcs, cap_bcs  mos_ff   2.0 V  −20 °C
hbt_wcs_cold_2v0  hbt_wcs  res_bcs, cap_bcs  mos_tt   2.0 V  −20 °C
hbt_wcs_cold_2v2  hbt_wcs  res_bcs, cap_bcs  mos_tt   2.2 V  −20 °C
hbt_wcs_hot_2v0   hbt_wcs  res_bcs, cap_bcs  mos_tt   2.0 V  85 °C
hbt_wcs_hot_2v2   hbt_wcs  res_bcs, cap_bcs  mos_tt   2.2 V  85 °C
hbt_bcs_cold_2v0  hbt_bcs  res_wcs, cap_wcs  mos_tt   2.0 V  −20 °C
hbt_bcs_cold_2v2  hbt_bcs  res_wcs, cap_wcs  mos_tt   2.2 V  −20 °C
hbt_bcs_hot_2v0   hbt_bcs  res_wcs, cap_wcs  mos_tt   2.0 V  85 °C
hbt_bcs_hot_2v2   hbt_bcs  res_wcs, cap_wcs  mos_tt   2.2 V  85 °C
================  =======  ================  =======  =====  ===========

slow_cold is a sign-off corner and is repeated here as the slow end at low
supply and low temperature. The fast process is taken at 2.0 V, which no
corner pairs it with. The last eight crossings put the HBTs at one end and
the resistors and capacitors at the other, with the MOS typical.

Decks
-----

The run script builds every deck the way the sign-off prepares its own. The
title line of the testbench comes first, then the ``.lib`` lines of the
crossing for cornerHBT, cornerRES, cornerCAP and cornerMOShv, the bond pad
library, ``.temp`` and ``.param vdd``. The extracted core with every route
that the layout logs with a place in series (``build/routed/lna_core.spice``,
written from the output of ``signoff extract``) and the design files of the
testbench are included by absolute path, and the body of the
testbench follows with ``set num_threads=1`` at the head of its ``.control``
section. The extracted core is flat, so the script writes its inner probes
as the sign-off does (xcore.xs1_c1 for xcore.xs1.c1). The sign-off also loads
cornerMOSlv and cornerDIO, which no device of the core uses. Every value is
fixed and mismatch is off. The low-gain run adds ``.param gain_high=0`` after
the testbench's own line, as a row with ``at = {gain_high = 0}`` does in the
sign-off.

The S-parameter figures are computed with ``vband.sparam`` from the
``sparam.raw`` file the deck writes, the noise figure at 60 GHz with
``vband.noise`` from ``noise.raw``, referred to 290 K from the source of 50 Ω
at the crossing's temperature, and the bias figures are read from the lines
the testbench prints with ``echo``. The limits are the ``[[spec]]`` rows of
``signoff/lna.limits.toml`` and ``signoff/lna.toml`` that name a ``sparam``,
``noise`` or ``bias`` figure; the noise figure's stretch row is printed and
not judged. The supply current row (``idd_typ``) holds at
tt only, so its figure is printed and not judged. The mismatch row of S21 is
left out, and the mirror ratios have no row.

A row with ``at = {gain_high = 0}`` judges the low-gain run and a row without
``at`` the high-gain runs. Where no low-gain row names S11, S22, K or Δ, the
high-gain row of that figure judges the low-gain run too, because the gain
step keeps the same budget for these four in both modes. S21 and the band
edges of the low-gain run are printed and judged only by a low-gain row of
their own.

Results
-------

The figures below come from the run of 2026-12-24 of ``make crossings``
(``python3 benches/crossings/run.py``) at commit ``8d5e73f``, on the
extracted core with its logged routes in series and the coils of
``design/lna_coils.spice`` (4 min 12 s, three runs side by side, beside two
other runs on the same machine). It ended with every limit
met at the eleven crossings in both modes. ``make tune-coils`` holds S21 and
S11 at hbt_bcs_cold_2v2 and hbt_wcs_hot_2v0 besides the sign-off corners, and
the noise figure at slow_hot alone; the noise figure at hbt_wcs_hot_2v0 is
held by rb1, Q1's base feed (Noise figure where slow HBTs meet fast
passives).

High gain, ``sparam``:

================  ========  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   S22 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      (dB)      edge       edge                max
                  (dB)                          (GHz)      (GHz)
================  ========  ========  ========  =========  =========  =======  ========
Limit             ≥ 14      ≤ −10     ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         21.50     −14.42    −10.76    51.66      64.92      52.28    0.7848
fast_hot_2v0      21.21     −14.66    −11.39    55.52      71.22      117.4    0.8178
fast_cold_2v0     24.78     −12.71    −11.43    56.08      71.49      72.71    0.8274
hbt_wcs_cold_2v0  19.35     −15.24    −14.40    53.27      68.44      101.7    0.7936
hbt_wcs_cold_2v2  19.57     −15.26    −14.58    53.40      68.59      102.8    0.7943
hbt_wcs_hot_2v0   15.44     −16.13    −14.85    52.50      68.06      148.3    0.7850
hbt_wcs_hot_2v2   15.71     −16.31    −14.89    52.65      68.23      149.6    0.7851
hbt_bcs_cold_2v0  28.16     −12.70    −10.62    54.62      67.55      53.33    0.8086
hbt_bcs_cold_2v2  28.36     −12.62    −10.67    54.72      67.68      55.17    0.8091
hbt_bcs_hot_2v0   24.32     −14.38    −11.30    53.98      67.41      70.56    0.7985
hbt_bcs_hot_2v2   24.55     −14.38    −11.35    54.11      67.57      72.97    0.7993
================  ========  ========  ========  =========  =========  =======  ========

High gain, ``noise``; the stretch row of 5 dB is printed only:

================  ==========
Crossing          NF at
                  60 GHz (dB)
================  ==========
Limit             ≤ 6
slow_cold         4.023
fast_hot_2v0      4.127
fast_cold_2v0     2.833
hbt_wcs_cold_2v0  4.184
hbt_wcs_cold_2v2  4.150
hbt_wcs_hot_2v0   5.943
hbt_wcs_hot_2v2   5.889
hbt_bcs_cold_2v0  2.705
hbt_bcs_cold_2v2  2.689
hbt_bcs_hot_2v0   3.939
hbt_bcs_hot_2v2   3.912
================  ==========

High gain, ``bias``:

================  ========  ========  ========  ==========  ========  ========
Crossing          Largest   Least     Supply    Largest     Ic(Q1)/   Ic(Q3)/
                  Vce (V)   lower     (mA)      lower Vce   Ic(Q5)    Ic(Q6)
                            Vce (V)             EN low (V)
================  ========  ========  ========  ==========  ========  ========
Limit             ≤ 1.5     ≥ 0.8     tt only   ≤ 1.5
slow_cold         1.148     0.835     13.19     1.013       3.962     4.004
fast_hot_2v0      1.161     0.932     13.65     1.117       3.990     4.122
fast_cold_2v0     1.116     0.871     13.46     1.010       3.923     4.067
hbt_wcs_cold_2v0  1.144     0.839     13.31     1.001       3.934     4.011
hbt_wcs_cold_2v2  1.212     0.999     13.57     1.158       3.966     4.064
hbt_wcs_hot_2v0   1.147     0.885     13.33     1.104       3.965     4.033
hbt_wcs_hot_2v2   1.310     1.045     13.56     1.261       3.988     4.073
hbt_bcs_cold_2v0  1.118     0.868     13.35     1.022       3.962     4.056
hbt_bcs_cold_2v2  1.229     1.023     13.69     1.179       4.027     4.155
hbt_bcs_hot_2v0   1.172     0.929     13.48     1.133       4.008     4.100
hbt_bcs_hot_2v2   1.334     1.089     13.77     1.290       4.059     4.176
================  ========  ========  ========  ==========  ========  ========

Low gain, ``sparam``; S21 has no low-gain row and is printed only:

================  ========  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   S22 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      (dB)      edge       edge                max
                  (dB)                          (GHz)      (GHz)
================  ========  ========  ========  =========  =========  =======  ========
Limit             —         ≤ −10     ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         10.41     −18.55    −10.76    51.96      67.12      247.5    0.7848
fast_hot_2v0      9.69      −16.52    −11.45    55.71      73.43      177      0.8130
fast_cold_2v0     13.29     −13.75    −11.57    56.09      73.75      109      0.8239
hbt_wcs_cold_2v0  7.91      −18.35    −14.63    53.69      70.88      256.3    0.7892
hbt_wcs_cold_2v2  8.10      −18.20    −14.73    53.82      71.06      246.8    0.7898
hbt_wcs_hot_2v0   4.22      −20.11    −14.99    52.99      70.43      417.4    0.7850
hbt_wcs_hot_2v2   4.44      −20.25    −14.77    53.13      70.63      401.1    0.7851
hbt_bcs_cold_2v0  16.59     −14.56    −11.12    54.46      69.56      105.4    0.8017
hbt_bcs_cold_2v2  16.78     −14.37    −11.19    54.54      69.71      101.4    0.8024
hbt_bcs_hot_2v0   12.82     −17.32    −11.57    53.99      69.41      172.1    0.7913
hbt_bcs_hot_2v2   13.03     −17.18    −11.65    54.10      69.58      165.3    0.7922
================  ========  ========  ========  =========  =========  =======  ========

No limit is missed at any crossing. The worst value of each judged figure in
high gain is compared below with the worst of the five sign-off corners, all
from the same netlist and design: the S-parameter and noise figures of the
corners from the rows routes_* and the bias figures from the sign-off's own
bias rows, in ``signoff run signoff/lna.toml`` at commit ``8d5e73f`` on
2026-12-24.

=====================  ======  =====================  =============================
Figure                 Limit   Sign-off corners       Crossings
=====================  ======  =====================  =============================
S21 at 60 GHz (dB)     ≥ 14    17.29, slow_hot        15.44, hbt_wcs_hot_2v0
S11 max (dB)           ≤ −10   −12.58, fast_cold      −12.62, hbt_bcs_cold_2v2
S22 max (dB)           ≤ −10   −10.76, slow_cold      −10.62, hbt_bcs_cold_2v0
Lower edge (GHz)       ≤ 57    56.17, fast_cold       56.08, fast_cold_2v0
Upper edge (GHz)       ≥ 64    64.64, slow_hot        64.92, slow_cold
K min                  ≥ 1     52.28, slow_cold       52.28, slow_cold
\|Δ\| max              ≤ 1     0.8278, fast_cold      0.8274, fast_cold_2v0
NF at 60 GHz (dB)      ≤ 6     5.723, slow_hot        5.943, hbt_wcs_hot_2v0
Largest Vce (V)        ≤ 1.5   1.323, fast_hot        1.334, hbt_bcs_hot_2v2
Least lower Vce (V)    ≥ 0.8   0.835, slow_cold       0.835, slow_cold
Lower Vce, EN low (V)  ≤ 1.5   1.273, fast_hot        1.290, hbt_bcs_hot_2v2
=====================  ======  =====================  =============================

The crossings set the worst case of S21, S22, the noise figure and both
Vce maxima in high gain. S11, the band edges and \|Δ\| are worst at the
sign-off corners, and K and the least lower Vce at slow_cold, which is both.
When slow HBTs meet fast passives at 85 °C and 2.0 V, S21 falls to 15.44 dB,
1.44 dB of margin, against 17.29 dB at slow_hot, and the noise figure rises
to 5.943 dB, 0.057 dB of margin, against 5.723 dB at slow_hot. S22 keeps
0.62 dB when fast HBTs meet slow passives at −20 °C and 2.0 V. The supply
current stays between 13.19 and 13.77 mA.

In low gain every judged figure holds at every crossing. The least margins
are S22 at slow_cold (−10.76 dB), S11 at fast_cold_2v0 (−13.75 dB), the
lower edge at fast_cold_2v0 (56.09 GHz) and the upper edge at slow_cold
(67.12 GHz). K stays at or above 101.4 (hbt_bcs_cold_2v2) and \|Δ\| at or
under 0.8239 (fast_cold_2v0).

Not run
-------

The ``function`` and ``enable`` testbenches are not run at the crossings,
so the transient gain and the enable-edge ringing are known at the sign-off
corners only. The noise testbench runs in high gain alone, where the
specification's row applies; low gain's noise figure has only a stretch row. The slow process at 2.2 V,
supplies and temperatures between the ends, MOS corners other than tt against
split HBTs and passives, and mismatch are not run either. The bias testbench
over VCC at every sign-off corner is recorded in ``doc/bias.rst``.

Runs
----

``make crossings`` draws and extracts the core and runs
``python3 benches/crossings/run.py``. The script executes 44 ngspice runs,
three at a time with one thread each, and stops a run after 300 s for
``sparam`` and ``noise`` and 600 s for ``bias``. Each run has its own folder
``build/crossings/<crossing>_<bench>_<mode>`` with ``deck.sp`` and
``ngspice.log``.

A table is printed for each testbench and mode, and a figure that misses its
limit is marked with an asterisk. ``build/crossings/results.csv`` holds one
line per crossing, testbench, mode, figure and row, with the libraries, VCC,
temperature, value, limit and verdict (met, missed, printed or failed). The
script exits non-zero when a run fails, when a figure is missing or not
finite and when a limit is missed.

=====================  =========================================================
Option                 Use
=====================  =========================================================
``--corners LIST``     comma-separated crossings, all eleven unless given
``--modes LIST``       high, low or both (the default); high runs ``sparam``,
                       ``noise`` and ``bias``, low runs ``sparam``
``--schematic``        ``build/netlist/lna_core.spice`` in place of the extracted
                       core, for a trial of the script, never the record
=====================  =========================================================
