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

The figures below come from the run of 2026-12-23 of ``make crossings``
(``python3 benches/crossings/run.py``) at commit ``460f9b3d3f``, on the
extracted core with its logged routes in series, rd1 and rdh at 10 Ω, rsh1 at
130 Ω and rsh2 at 200 Ω, and the coils of ``design/lna_coils.spice`` that
``make tune-coils`` set on that core (4 min 15 s with the extraction, three
runs side by side). It ended with every limit met at the eleven crossings in
both modes. Earlier, before the gain step, the first run with the coils tuned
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
slow_cold         21.44     −14.31    −10.76    51.65      64.90      52.53    0.7848
fast_hot_2v0      21.12     −15.20    −11.39    55.51      71.23      122.9    0.8158
fast_cold_2v0     24.71     −13.24    −11.44    56.06      71.50      73.48    0.8252
hbt_wcs_cold_2v0  19.27     −15.30    −14.40    53.25      68.44      103.3    0.7916
hbt_wcs_cold_2v2  19.50     −15.38    −14.57    53.38      68.59      104.4    0.7923
hbt_wcs_hot_2v0   15.36     −15.88    −14.85    52.49      68.07      151.4    0.7851
hbt_wcs_hot_2v2   15.64     −16.10    −14.89    52.64      68.24      152.8    0.7851
hbt_bcs_cold_2v0  28.12     −13.04    −10.62    54.61      67.54      53.65    0.8064
hbt_bcs_cold_2v2  28.33     −12.97    −10.66    54.71      67.67      55.59    0.8069
hbt_bcs_hot_2v0   24.27     −14.61    −11.30    53.97      67.42      71.35    0.7964
hbt_bcs_hot_2v2   24.51     −14.66    −11.35    54.10      67.57      73.88    0.7972
================  ========  ========  ========  =========  =========  =======  ========

High gain, ``bias``:

================  ========  ========  ========  ==========  ========  ========
Crossing          Largest   Least     Supply    Largest     Ic(Q1)/   Ic(Q3)/
                  Vce (V)   lower     (mA)      lower Vce   Ic(Q5)    Ic(Q6)
                            Vce (V)             EN low (V)
================  ========  ========  ========  ==========  ========  ========
Limit             ≤ 1.5     ≥ 0.8     tt only   ≤ 1.5
slow_cold         1.149     0.835     13.18     1.013       3.956     4.004
fast_hot_2v0      1.162     0.932     13.66     1.117       3.997     4.122
fast_cold_2v0     1.116     0.871     13.46     1.010       3.920     4.067
hbt_wcs_cold_2v0  1.144     0.839     13.30     1.001       3.924     4.011
hbt_wcs_cold_2v2  1.214     0.999     13.58     1.158       3.974     4.064
hbt_wcs_hot_2v0   1.148     0.885     13.33     1.104       3.967     4.033
hbt_wcs_hot_2v2   1.310     1.044     13.59     1.261       4.006     4.073
hbt_bcs_cold_2v0  1.118     0.868     13.35     1.022       3.964     4.056
hbt_bcs_cold_2v2  1.230     1.023     13.71     1.179       4.048     4.155
hbt_bcs_hot_2v0   1.172     0.929     13.50     1.133       4.024     4.100
hbt_bcs_hot_2v2   1.335     1.089     13.81     1.290       4.092     4.176
================  ========  ========  ========  ==========  ========  ========

Low gain, ``sparam``; S21 has no low-gain row and is printed only:

================  ========  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   S22 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      (dB)      edge       edge                max
                  (dB)                          (GHz)      (GHz)
================  ========  ========  ========  =========  =========  =======  ========
Limit             —         ≤ −10     ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         10.33     −18.72    −10.78    51.91      67.06      253.2    0.7848
fast_hot_2v0      9.61      −17.45    −11.45    55.69      73.43      182.5    0.8108
fast_cold_2v0     13.22     −14.48    −11.57    56.08      73.74      111.6    0.8215
hbt_wcs_cold_2v0  7.83      −18.90    −14.64    53.66      70.84      263.4    0.7871
hbt_wcs_cold_2v2  8.03      −18.83    −14.73    53.77      71.01      253.5    0.7877
hbt_wcs_hot_2v0   4.14      −20.01    −14.99    52.98      70.44      428.2    0.7851
hbt_wcs_hot_2v2   4.37      −20.27    −14.77    53.12      70.63      410.9    0.7851
hbt_bcs_cold_2v0  16.54     −15.14    −11.14    54.42      69.51      107.6    0.7991
hbt_bcs_cold_2v2  16.75     −14.94    −11.21    54.50      69.66      103.4    0.7997
hbt_bcs_hot_2v0   12.78     −17.94    −11.57    53.98      69.40      175.4    0.7891
hbt_bcs_hot_2v2   13.00     −17.84    −11.65    54.08      69.57      168.2    0.7899
================  ========  ========  ========  =========  =========  =======  ========

No limit is missed at any crossing. The worst value of each judged figure in
high gain is compared below with the worst of the five sign-off corners. The
S-parameter figures of the corners come from ``make coil-tolerance`` of
2026-12-23 with the coils at their own values, on the same netlist. The bias
figures of the corners come from ``signoff run signoff/lna.toml`` of
2026-12-22, before rd1, rdh, rsh1 and rsh2 changed. The bias figures of
slow_cold, a sign-off corner, are within 1 mV and 0.01 mA of those of the
crossings run of that day.

=====================  ======  =====================  =============================
Figure                 Limit   Sign-off corners       Crossings
=====================  ======  =====================  =============================
S21 at 60 GHz (dB)     ≥ 14    17.24, slow_hot        15.36, hbt_wcs_hot_2v0
S11 max (dB)           ≤ −10   −13.12, fast_cold      −12.97, hbt_bcs_cold_2v2
S22 max (dB)           ≤ −10   −10.76, slow_cold      −10.62, hbt_bcs_cold_2v0
Lower edge (GHz)       ≤ 57    56.15, fast_cold       56.06, fast_cold_2v0
Upper edge (GHz)       ≥ 64    64.65, slow_hot        64.90, slow_cold
K min                  ≥ 1     52.53, slow_cold       52.53, slow_cold
\|Δ\| max              ≤ 1     0.8256, fast_cold      0.8252, fast_cold_2v0
Largest Vce (V)        ≤ 1.5   1.324, fast_hot        1.335, hbt_bcs_hot_2v2
Least lower Vce (V)    ≥ 0.8   0.835, slow_cold       0.835, slow_cold
Lower Vce, EN low (V)  ≤ 1.5   1.273, fast_hot        1.290, hbt_bcs_hot_2v2
=====================  ======  =====================  =============================

The crossings set the worst case of S21, S11, S22 and both Vce maxima in
high gain. The band edges and \|Δ\| are worst at the sign-off corners, and
K and the least lower Vce at slow_cold, which is both. S21 falls to
15.36 dB when slow HBTs meet fast passives at 85 °C and 2.0 V, 1.36 dB of
margin, against 17.24 dB at slow_hot. S22 keeps 0.62 dB when fast HBTs meet
slow passives at −20 °C and 2.0 V. The supply current stays between 13.18
and 13.81 mA.

In low gain every judged figure holds at every crossing. The least margins
are S22 at slow_cold (−10.78 dB), S11 at fast_cold_2v0 (−14.48 dB), the
lower edge at fast_cold_2v0 (56.08 GHz) and the upper edge at slow_cold
(67.06 GHz). K stays at or above 103.4 (hbt_bcs_cold_2v2) and \|Δ\| at or
under 0.8215 (fast_cold_2v0).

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
