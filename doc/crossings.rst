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

The figures below come from ``make crossings`` on the extracted core of the
circuit before the gain step (one Q2 of eight emitters, no GAIN pin), in high
gain, with the ``coil_2pi`` models of ``design/lna_coils.spice`` as they were
then. They are replaced by a run of both modes on the drawn core with the
gain step, which does not exist yet. The first run on the extracted core, with the
coils tuned at the five sign-off corners alone, missed S11 (-9.76 dB) and S22
(-9.55 dB) at hbt_bcs_cold_2v0 and hbt_bcs_cold_2v2. The coils were tuned
again with both crossing types in the search (``make tune-coils``), and the
run below is the one with the coils it set.

================  ========  ========  ========  =========  =========  =======  ========
Crossing          S21 at    S11 max   S22 max   Lower      Upper      K min    \|Δ\|
                  60 GHz    (dB)      (dB)      edge       edge                max
                  (dB)                          (GHz)      (GHz)
================  ========  ========  ========  =========  =========  =======  ========
Limit             ≥ 14      ≤ −10     ≤ −10     ≤ 57       ≥ 64       ≥ 1      ≤ 1
slow_cold         20.43     −10.69    −11.00    50.54      64.35      19.91    0.8292
fast_hot_2v0      21.22     −12.83    −10.53    54.55      69.74      33.88    0.8488
fast_cold_2v0     25.05     −11.58    −10.41    55.17      69.75      21.09    0.8498
hbt_wcs_cold_2v0  18.63     −12.06    −13.88    52.23      67.61      37.31    0.8383
hbt_wcs_cold_2v2  18.91     −12.29    −13.67    52.36      67.73      36.90    0.8385
hbt_wcs_hot_2v0   14.55     −11.36    −14.01    51.46      67.43      62.86    0.8343
hbt_wcs_hot_2v2   14.87     −11.58    −13.77    51.62      67.58      62.14    0.8346
hbt_bcs_cold_2v0  28.07     −10.24    −10.32    53.62      66.24      10.14    0.8439
hbt_bcs_cold_2v2  28.34     −10.28    −10.29    53.73      66.34      10.03    0.8438
hbt_bcs_hot_2v0   23.96     −11.20    −11.14    52.97      66.35      16.97    0.8423
hbt_bcs_hot_2v2   24.26     −11.31    −10.96    53.11      66.48      16.82    0.8425
================  ========  ========  ========  =========  =========  =======  ========

================  ========  ========  ========  ==========  ========  ========
Crossing          Largest   Least     Supply    Largest     Ic(Q1)/   Ic(Q3)/
                  Vce (V)   lower     (mA)      lower Vce   Ic(Q5)    Ic(Q6)
                            Vce (V)             EN low (V)
================  ========  ========  ========  ==========  ========  ========
Limit             ≤ 1.5     ≥ 0.8     tt only   ≤ 1.5
slow_cold         1.060     0.840     12.79     1.013       4.009     4.004
fast_hot_2v0      1.120     0.935     13.00     1.117       4.072     4.119
fast_cold_2v0     1.051     0.875     13.10     1.010       4.022     4.069
hbt_wcs_cold_2v0  1.065     0.843     12.89     1.001       3.988     4.012
hbt_wcs_cold_2v2  1.162     1.003     13.09     1.158       4.038     4.064
hbt_wcs_hot_2v0   1.107     0.888     12.62     1.104       4.012     4.034
hbt_wcs_hot_2v2   1.263     1.048     12.75     1.261       4.050     4.073
hbt_bcs_cold_2v0  1.047     0.874     13.02     1.022       4.057     4.055
hbt_bcs_cold_2v2  1.184     1.034     13.30     1.179       4.141     4.149
hbt_bcs_hot_2v0   1.137     0.934     12.79     1.133       4.086     4.093
hbt_bcs_hot_2v2   1.293     1.094     12.97     1.290       4.150     4.163
================  ========  ========  ========  ==========  ========  ========

No limit is missed at any crossing. The worst value of each judged figure is
compared below with the worst of the five sign-off corners in ``signoff run``.

=====================  ======  =====================  =============================
Figure                 Limit   Sign-off corners       Crossings
=====================  ======  =====================  =============================
S21 at 60 GHz (dB)     ≥ 14    16.15, slow_hot        14.55, hbt_wcs_hot_2v0
S11 max (dB)           ≤ −10   −10.52, slow_hot       −10.24, hbt_bcs_cold_2v0
S22 max (dB)           ≤ −10   −10.31, fast_cold      −10.29, hbt_bcs_cold_2v2
Lower edge (GHz)       ≤ 57    55.28, fast_cold       55.17, fast_cold_2v0
Upper edge (GHz)       ≥ 64    64.29, slow_hot        64.35, slow_cold
K min                  ≥ 1     19.91, slow_cold       10.03, hbt_bcs_cold_2v2
\|Δ\| max              ≤ 1     0.850, fast_cold       0.8498, fast_cold_2v0
Largest Vce (V)        ≤ 1.5   1.276, fast_hot        1.293, hbt_bcs_hot_2v2
Least lower Vce (V)    ≥ 0.8   0.840, slow_cold       0.840, slow_cold
Lower Vce, EN low (V)  ≤ 1.5   1.274, fast_hot        1.290, hbt_bcs_hot_2v2
=====================  ======  =====================  =============================

The crossings set the worst case of S21, S11, S22, K and both Vce maxima.
S21 loses 1.6 dB against slow_hot when slow HBTs meet fast passives at 85 °C
and 2.0 V, which leaves 0.55 dB of margin, and S11 and S22 keep about 0.25 dB
when fast HBTs meet slow passives at −20 °C. The supply current stays between
12.62 and 13.30 mA.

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
