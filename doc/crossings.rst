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
fixed and mismatch is off. ``--schematic`` runs the schematic netlist of the
core instead.

The S-parameter figures are computed with ``vband.sparam`` from the
``sparam.raw`` file the deck writes, and the bias figures are read from the
lines the testbench prints with ``echo``. The limits are the ``[[spec]]`` rows
of ``signoff/lna.limits.toml`` and ``signoff/lna.toml`` that name a
``sparam`` or ``bias`` figure. The supply current row (``idd_typ``) holds at
tt only, so its figure is printed and not judged. The mismatch row of S21 is
left out, and the mirror ratios have no row.

Results
-------

The figures come from the schematic netlists of the four leaves with their
estimated wire loads and the ``coil_2pi`` models, not from an extracted
layout. They must be made again with ``make crossings`` after a change of the
design.

================  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      edge       edge                max
                  (dB)                (GHz)      (GHz)
================  ========  ========  =========  =========  =======  ========
Limit             ≥ 14      ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         21.60     −13.23    50.97      65.42      16.16    0.8904
fast_hot_2v0      21.05     −14.29    54.70      70.40      28.38    0.8996
fast_cold_2v0     24.57     −12.14    55.70      70.59      16.51    0.9006
hbt_wcs_cold_2v0  19.18     −14.46    51.93      68.32      30.24    0.8919
hbt_wcs_cold_2v2  19.39     −14.49    52.08      68.45      29.93    0.8920
hbt_wcs_hot_2v0   15.40     −13.68    50.64      67.98      52.76    0.8888
hbt_wcs_hot_2v2   15.66     −14.07    50.80      68.13      52.29    0.8891
hbt_bcs_cold_2v0  27.86     −12.15    54.71      67.52      7.55     0.9009
hbt_bcs_cold_2v2  28.06     −12.07    54.83      67.62      7.46     0.9008
hbt_bcs_hot_2v0   24.12     −14.16    53.77      67.42      14.07    0.8994
hbt_bcs_hot_2v2   24.34     −14.17    53.91      67.54      13.96    0.8994
================  ========  ========  =========  =========  =======  ========

================  ========  ========  ========  ==========  ========  ========
Crossing          Largest   Least     Supply    Largest     Ic(Q1)/   Ic(Q3)/
                  Vce (V)   lower     (mA)      lower Vce   Ic(Q5)    Ic(Q6)
                            Vce (V)             EN low (V)
================  ========  ========  ========  ==========  ========  ========
Limit             ≤ 1.5     ≥ 0.8     tt only   ≤ 1.5
slow_cold         1.062     0.841     12.72     1.013       3.983     4.001
fast_hot_2v0      1.122     0.936     12.82     1.117       4.023     4.100
fast_cold_2v0     1.051     0.875     12.99     1.010       3.968     4.054
hbt_wcs_cold_2v0  1.065     0.844     12.76     1.001       3.936     3.984
hbt_wcs_cold_2v2  1.164     1.003     12.95     1.158       3.985     4.036
hbt_wcs_hot_2v0   1.110     0.890     12.42     1.104       3.960     3.999
hbt_wcs_hot_2v2   1.265     1.050     12.54     1.261       3.997     4.037
hbt_bcs_cold_2v0  1.046     0.875     12.93     1.022       4.016     4.053
hbt_bcs_cold_2v2  1.187     1.034     13.20     1.179       4.098     4.146
hbt_bcs_hot_2v0   1.140     0.934     12.64     1.133       4.054     4.090
hbt_bcs_hot_2v2   1.296     1.094     12.80     1.290       4.116     4.159
================  ========  ========  ========  ==========  ========  ========

No limit is missed at any crossing. The worst value of each judged figure is
compared below with the worst of the five sign-off corners.

=====================  ======  =====================  =============================
Figure                 Limit   Sign-off corners       Crossings
=====================  ======  =====================  =============================
S21 at 60 GHz (dB)     ≥ 14    17.54, slow_hot        15.40, hbt_wcs_hot_2v0
S11 max (dB)           ≤ −10   −12.02, fast_cold      −12.07, hbt_bcs_cold_2v2
Lower edge (GHz)       ≤ 57    55.82, fast_cold       55.70, fast_cold_2v0
Upper edge (GHz)       ≥ 64    65.13, slow_hot        65.42, slow_cold
K min                  ≥ 1     16.16, slow_cold       7.46, hbt_bcs_cold_2v2
\|Δ\| max              ≤ 1     0.9004, fast_cold      0.9009, hbt_bcs_cold_2v0
Largest Vce (V)        ≤ 1.5   1.278, fast_hot        1.296, hbt_bcs_hot_2v2
Least lower Vce (V)    ≥ 0.8   0.841, slow_cold       0.841, slow_cold
Lower Vce, EN low (V)  ≤ 1.5   1.273, fast_hot        1.290, hbt_bcs_hot_2v2
=====================  ======  =====================  =============================

The crossings set the worst case of S21, K, \|Δ\| and both Vce maxima. S21
loses 2.1 dB against slow_hot when slow HBTs meet fast passives at 85 °C, and
K halves when fast HBTs meet slow passives at −20 °C. The supply current stays
between 12.42 and 13.20 mA, under the 15 mA of the tt row.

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
``python3 benches/crossings/run.py``. The script executes 22 ngspice runs,
three at a time with one thread each, and stops a run after 300 s for
``sparam`` and 600 s for ``bias``. Each run has its own folder
``build/crossings/<crossing>_<bench>`` with ``deck.sp`` and ``ngspice.log``.

A table is printed for each testbench, and a figure that misses its limit is
marked with an asterisk. ``build/crossings/results.csv`` holds one line per
crossing, figure and row, with the libraries, VCC, temperature, value, limit
and verdict (met, missed, printed or failed). The script exits non-zero when
a run fails, when a figure is missing or not finite and when a limit is
missed.
