Route inductance at the decoupling caps
=======================================

The bases of the cascode HBTs Q2 and Q4 are fed from the rppd dividers at
casd1 and casd2. Each divider node is decoupled by a cap_cmim (cd1, cd2) and
reaches its base through a 15 Ω rppd damping resistor (rd1, rd2). The bias
leaf decouples VB1, VB2, VCC and the mirror gate line pg with four more
cap_cmim.

======  ==============  =========  ======  ==========
Cap     Leaf            Node       Return  Size (µm)
======  ==============  =========  ======  ==========
cd1     ``lna_stage1``  casd1      gnd     26 × 26
cd2     ``lna_stage2``  casd2      gnd     26 × 26
cb1     ``lna_bias``    vb1        gnd     20 × 20
cb2     ``lna_bias``    vb2        gnd     20 × 20
cdec    ``lna_bias``    vcc        gnd     60 × 60
cpg     ``lna_bias``    pg         vcc     10 × 10
======  ==============  =========  ======  ==========

The route between such a cap and its node has 20 to 50 pH. Magic extracts no
inductance, so the K and Δ figures of the sign-off never see it. The runs on
this page add it to the schematic netlists and look for oscillation in three
independent ways.

Method
------

The run script copies the leaf netlists of ``build/netlist`` into every run
folder and places an inductor L in series with each of the six caps, between
the cap and the node it decouples, on a new node per cap (casd1_cd1 for cd1).
Every other line of the leaves is kept exactly as netlisted. L is 0, 20 and
50 pH and is the same for all six caps in a run. The script stops when one of
the six caps is missing or connects other nodes, or when a leaf holds a
cap_cmim that is neither one of them nor one of the coupling caps cin, cm and
cout.

Stability factors
   An ``.sp`` analysis from 1 to 150 GHz in 597 points, with the supply,
   reference sink, enable and load of ``benches/sparam.sp``. The least Rollett
   K and the largest \|Δ\| over the sweep are taken with ``vband.sparam``.
   K must stay above 1 and \|Δ\| below 1.

Enable edge
   A transient with EN low, then rising at 1 ns in 100 ps through 1 kΩ, as in
   ``benches/bias.sp``. The input is terminated in 50 Ω and the output in
   50 Ω with 30 fF across. The run lasts 36 ns, because the mirror gate line
   takes about 30 ns to settle the bias. The maximum step is 0.2 ps from the
   start, and the run fails if any step after 1.1 ns is longer than 0.3 ps.
   Trapezoidal integration is used, because gear damps a ring near 300 GHz
   at this step. The peak-to-peak swing of c1, c3 and rfout is taken in an
   early window (1.1 to 3.1 ns, just after the edge) and in a late window (34
   to 36 ns). The high-frequency swing is the peak-to-peak of what is left
   after a quadratic least-squares fit over the window is removed, which takes
   out the bias drift. The ringing decays when the late high-frequency swing
   of every node is below 1 mV and below its early one.

Impedance probe
   An AC analysis from 1 to 300 GHz in 1197 points with EN high and the
   terminations of the enable-edge run. A 1 A AC current is injected at c1,
   then at c3, so the node voltage is the impedance Z of the node to ground.
   The frequencies where Im(Z) crosses zero with Re(Z) < 0 are listed. Such a
   crossing hints at an internal oscillation but does not prove one, so it is
   reported and not judged.

The stability factors are run at fast_cold, which is the worst corner for
stability, and at tt. The enable edge and the impedance probe are run at
fast_cold only.

=========  =========  =========  =========  ===========  =====  ===========
Corner     HBT        Resistor   Capacitor  MOS (HV)     VDD    Temperature
=========  =========  =========  =========  ===========  =====  ===========
fast_cold  hbt_bcs    res_bcs    cap_bcs    mos_ff       2.2 V  −20 °C
tt         hbt_typ    res_typ    cap_typ    mos_tt       2.1 V  27 °C
=========  =========  =========  =========  ===========  =====  ===========

Results
-------

The figures come from the schematic netlists, without layout parasitics, with
the coils as ``coil_2pi`` models. They must be made again with
``make route-sweep`` after a change of the design. At 0 pH the inserted
inductors are shorts, so the 0 pH rows are those of the unchanged netlists.

=========  ======  ========  ========  ===========  ========
Corner     L (pH)  K min     at (GHz)  \|Δ\| max    at (GHz)
=========  ======  ========  ========  ===========  ========
fast_cold  0       6.394     64.00     0.904        150.00
fast_cold  20      −8.757    88.00     0.928        150.00
fast_cold  50      −5.351    75.50     0.962        132.00
tt         0       10.399    61.75     0.900        150.00
tt         20      −7.589    76.50     3.086        62.25
tt         50      −5.826    71.00     0.900        123.00
=========  ======  ========  ========  ===========  ========

Without route inductance K stays above 1 and \|Δ\| below 1 at both corners.
With 20 pH and 50 pH K falls below zero between 70 and 90 GHz at both
corners, and \|Δ\| exceeds 1 at tt with 20 pH.

The enable-edge swings at fast_cold are given in mV, and the step after
1.1 ns was 0.2 ps in every run.

======  ======  ======  ========  =========  =========
L (pH)  Node    Early   Early HF  Late       Late HF
======  ======  ======  ========  =========  =========
0       c1      3.487   0.3768    0.5274     0.001049
0       c3      5.313   1.793     0.5465     0.001075
0       rfout   1.032   1.022     0.0005543  6.289e-07
20      c1      3.496   0.3725    177.4      178
20      c3      5.323   1.706     822.7      822.9
20      rfout   0.9479  0.9489    1391       1398
50      c1      3.499   0.3636    632.6      632.7
50      c3      5.329   1.591     1435       1440
50      rfout   0.852   0.8502    1293       1295
======  ======  ======  ========  =========  =========

At 0 pH the ringing decays. At 20 pH and 50 pH the amplifier oscillates once
the bias has come up, with 1.3 to 1.4 V peak-to-peak at the output.

The impedance probe at fast_cold finds these crossings of Im(Z) with
Re(Z) < 0.

======  ===========  ===========
L (pH)  c1 (GHz)     c3 (GHz)
======  ===========  ===========
0       none         none
20      62.1         64.5
50      none         58.2
======  ===========  ===========

Runs
----

``make route-sweep`` makes the schematic netlists and runs
``python3 benches/route/route.py``. The script executes twelve ngspice runs,
at most three at a time and each on one thread, with a time-out of 900 s for
the transient and 300 s for the others. The decks are
``benches/route/sparam.sp``, ``enable.sp`` and ``impedance.sp``. Every run has
its own folder under ``build/route/``, named after the corner, L and the deck
(``fast_cold_20ph_enable``), which holds the variant leaves, the corner set-up
and the ngspice log. The corner set-up and the ngspice call are shared with
``benches/blocks/friis.py``. Every deck sets ``.options sparse``, and a run
whose log does not report the sparse solver fails.

The script prints the three tables and writes ``build/route/results.csv``,
with one row per corner and L. The transient and probe columns are empty in
the tt rows. The script exits non-zero when a run fails or times out, a raw
file or vector is missing, a figure is not finite, K is 1 or less, \|Δ\| is 1
or more, or the ringing does not decay. The run that made the tables above
exited non-zero on K, \|Δ\| and the ringing.

Not covered
-----------

The following were not run:

* the extracted netlists, so the figures carry no layout parasitics
* inductance on the return side of the caps and mutual inductance between
  routes
* inductance in series with the coupling caps cin, cm and cout
* one cap at a time, so the tables do not say which cap sets the result
* corners other than fast_cold and tt, and the enable edge and impedance
  probe at tt
* values of L other than 0, 20 and 50 pH
