Corner crossings
================

The sign-off corners tie the supply to the process. The slow corners run at
2.0 V and the fast corners at 2.2 V, and the HBTs, resistors and capacitors
always sit at the same end. The specification allows any process with VCC
from 2.0 to 2.2 V and any temperature from −20 to 85 °C, so combinations that
no corner holds are run once at the crossings below. They are run outside CI
and are not rows of ``signoff run``.

The runs use the two shortest sign-off testbenches, ``benches/sparam.sp`` and
``benches/bias.sp``, and take the same figures from them as the sign-off.
Both run in high gain, and ``sparam`` runs once more in low gain for the
match, K and Δ of that mode.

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
library, ``.temp`` and ``.param vdd``. The extracted core
``build/extracted/lna_core.spice`` (from ``signoff extract``) and the design
files of the testbench are included by absolute path, and the body of the
testbench follows with ``set num_threads=1`` at the head of its ``.control``
section. The extracted core is flat, so the script writes its inner probes
as the sign-off does (xcore.xs1_c1 for xcore.xs1.c1). The sign-off also loads
cornerMOSlv and cornerDIO, which no device of the core uses. Every value is
fixed and mismatch is off. The low-gain run adds ``.param gain_high=0`` after
the testbench's own line, as a row with ``at = {gain_high = 0}`` does in the
sign-off.

The S-parameter figures are computed with ``vband.sparam`` from the
``sparam.raw`` file the deck writes, and the bias figures are read from the
lines the testbench prints with ``echo``. The limits are the ``[[spec]]`` rows
of ``signoff/lna.limits.toml`` and ``signoff/lna.toml`` that name a
``sparam`` or ``bias`` figure. The supply current row (``idd_typ``) holds at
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

The figures below come from the run of 2026-12-22 of ``python3
benches/crossings/run.py``, the script that ``make crossings`` runs, on the
extracted core of the drawn circuit with the gain step and the coils of
``design/lna_coils.spice`` as ``make tune-coils`` set them that day (2 min 45
s, three runs side by side). It ended with every limit met at the eleven
crossings. Earlier, before the gain step, the first run with the coils tuned
at the five sign-off corners alone missed S11 (-9.76 dB) and S22 (-9.55 dB)
at hbt_bcs_cold_2v0 and hbt_bcs_cold_2v2, and the coil search has held both
crossing types since.

High gain, ``sparam``:

================  ========  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   S22 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      (dB)      edge       edge                max
                  (dB)                          (GHz)      (GHz)
================  ========  ========  ========  =========  =========  =======  ========
Limit             ≥ 14      ≤ −10     ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         20.17     −15.30    −11.13    51.14      64.16      28.88    0.8039
fast_hot_2v0      20.57     −12.18    −10.61    54.96      69.64      51.03    0.8191
fast_cold_2v0     24.18     −10.21    −10.47    55.59      69.72      32.09    0.8191
hbt_wcs_cold_2v0  18.28     −14.27    −14.05    52.70      67.38      54.29    0.8124
hbt_wcs_cold_2v2  18.53     −14.08    −13.83    52.83      67.50      53.73    0.8122
hbt_wcs_hot_2v0   14.33     −16.73    −14.19    51.90      67.14      90.47    0.8090
hbt_wcs_hot_2v2   14.63     −16.57    −13.95    52.05      67.28      89.56    0.8090
hbt_bcs_cold_2v0  27.37     −10.59    −10.32    54.17      66.25      15.47    0.8138
hbt_bcs_cold_2v2  27.61     −10.44    −10.29    54.28      66.36      15.32    0.8133
hbt_bcs_hot_2v0   23.46     −12.67    −11.18    53.49      66.28      25.50    0.8130
hbt_bcs_hot_2v2   23.74     −12.53    −11.00    53.62      66.41      25.30    0.8127
================  ========  ========  ========  =========  =========  =======  ========

High gain, ``bias``:

================  ========  ========  ========  ==========  ========  ========
Crossing          Largest   Least     Supply    Largest     Ic(Q1)/   Ic(Q3)/
                  Vce (V)   lower     (mA)      lower Vce   Ic(Q5)    Ic(Q6)
                            Vce (V)             EN low (V)
================  ========  ========  ========  ==========  ========  ========
Limit             ≤ 1.5     ≥ 0.8     tt only   ≤ 1.5
slow_cold         1.148     0.835     13.18     1.013       3.954     4.004
fast_hot_2v0      1.162     0.932     13.66     1.117       3.995     4.122
fast_cold_2v0     1.116     0.871     13.45     1.010       3.917     4.067
hbt_wcs_cold_2v0  1.144     0.839     13.29     1.001       3.922     4.011
hbt_wcs_cold_2v2  1.214     0.999     13.58     1.158       3.972     4.064
hbt_wcs_hot_2v0   1.148     0.884     13.33     1.104       3.966     4.033
hbt_wcs_hot_2v2   1.311     1.044     13.59     1.261       4.005     4.073
hbt_bcs_cold_2v0  1.118     0.868     13.35     1.022       3.961     4.056
hbt_bcs_cold_2v2  1.230     1.023     13.71     1.179       4.046     4.155
hbt_bcs_hot_2v0   1.173     0.929     13.49     1.133       4.022     4.100
hbt_bcs_hot_2v2   1.335     1.089     13.81     1.290       4.090     4.176
================  ========  ========  ========  ==========  ========  ========

Low gain, ``sparam``; S21 has no low-gain row and is printed only:

================  ========  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   S22 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      (dB)      edge       edge                max
                  (dB)                          (GHz)      (GHz)
================  ========  ========  ========  =========  =========  =======  ========
Limit             —         ≤ −10     ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         8.54      −15.65    −10.74    51.27      65.94      374.3    0.8051
fast_hot_2v0      8.41      −12.93    −10.60    54.74      71.10      655.4    0.8202
fast_cold_2v0     11.88     −10.87    −10.51    55.17      71.14      471.1    0.8209
hbt_wcs_cold_2v0  6.32      −14.61    −13.80    52.79      69.05      648.3    0.8138
hbt_wcs_cold_2v2  6.53      −14.39    −13.60    52.90      69.17      648.3    0.8136
hbt_wcs_hot_2v0   2.71      −17.40    −13.96    52.10      68.74      950.1    0.8101
hbt_wcs_hot_2v2   2.95      −17.15    −13.73    52.23      68.88      952.6    0.8100
hbt_bcs_cold_2v0  14.90     −11.44    −10.31    53.77      67.81      251.0    0.8150
hbt_bcs_cold_2v2  15.12     −11.27    −10.31    53.85      67.90      251.5    0.8145
hbt_bcs_hot_2v0   11.28     −13.68    −11.14    53.31      67.88      358.0    0.8137
hbt_bcs_hot_2v2   11.51     −13.49    −11.06    53.41      68.00      359.4    0.8134
================  ========  ========  ========  =========  =========  =======  ========

No limit is missed at any crossing. The worst value of each judged figure in
high gain is compared below with the worst of the five sign-off corners,
taken from the run of ``signoff run signoff/lna.toml`` of 2026-12-22.

=====================  ======  =====================  =============================
Figure                 Limit   Sign-off corners       Crossings
=====================  ======  =====================  =============================
S21 at 60 GHz (dB)     ≥ 14    16.00, slow_hot        14.33, hbt_wcs_hot_2v0
S11 max (dB)           ≤ −10   −10.06, fast_cold      −10.21, fast_cold_2v0
S22 max (dB)           ≤ −10   −10.37, fast_cold      −10.29, hbt_bcs_cold_2v2
Lower edge (GHz)       ≤ 57    55.69, fast_cold       55.59, fast_cold_2v0
Upper edge (GHz)       ≥ 64    64.02, slow_hot        64.16, slow_cold
K min                  ≥ 1     28.88, slow_cold       15.32, hbt_bcs_cold_2v2
\|Δ\| max              ≤ 1     0.8187, fast_hot       0.8191, fast_cold_2v0
Largest Vce (V)        ≤ 1.5   1.324, fast_hot        1.335, hbt_bcs_hot_2v2
Least lower Vce (V)    ≥ 0.8   0.835, slow_cold       0.835, slow_cold
Lower Vce, EN low (V)  ≤ 1.5   1.273, fast_hot        1.290, hbt_bcs_hot_2v2
=====================  ======  =====================  =============================

The crossings set the worst case of S21, S22, K, \|Δ\| and both Vce maxima
in high gain; S11, the band edges and the least lower Vce are worst at the sign-off
corners. S21 falls to 14.33 dB when slow HBTs meet fast passives at 85 °C
and 2.0 V, 0.33 dB of margin, against 16.00 dB at slow_hot. S22 keeps
0.29 dB when fast HBTs meet slow passives at −20 °C. The supply current
stays between 13.18 and 13.81 mA. In low gain S11, S22, both band edges and K hold at every crossing, with the least margin in S22
(-10.31 dB at hbt_bcs_cold_2v0 and hbt_bcs_cold_2v2), and K stays above 250.

Not run
-------

The ``noise``, ``function`` and ``enable`` testbenches are not run at the
crossings, so the noise figure, the transient gain and the enable-edge
ringing are known at the sign-off corners only. The slow process at 2.2 V,
supplies and temperatures between the ends, MOS corners other than tt against
split HBTs and passives, and mismatch are not run either. The bias testbench
over VCC at every sign-off corner is recorded in ``doc/bias.rst``.

Runs
----

``make crossings`` draws and extracts the core and runs
``python3 benches/crossings/run.py``. The script executes 33 ngspice runs,
three at a time with one thread each, and stops a run after 300 s for
``sparam`` and 600 s for ``bias``. Each run has its own folder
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
``--modes LIST``       high, low or both (the default); high runs ``sparam`` and
                       ``bias``, low runs ``sparam``
``--schematic``        ``build/netlist/lna_core.spice`` in place of the extracted
                       core, for a trial of the script, never the record
=====================  =========================================================
