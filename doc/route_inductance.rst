Route inductance at the decoupling caps
=======================================

The bases of the cascode HBTs Q2 and Q4 are fed from the rppd dividers at
casd1 and casd2. Each divider node is decoupled by a cap_cmim (cd1, cd2) and
reaches its base through a 15 Ω rppd damping resistor (rd1, rd2). The bias
leaf decouples VB1, VB2, VCC and the mirror gate line pg with four more
cap_cmim, and each stage decouples the return of its load coil (vs1, vs2).

======  ==============  =========  ======  ==========
Cap     Leaf            Node       Return  Size (µm)
======  ==============  =========  ======  ==========
cd1     ``lna_stage1``  casd1      gnd     26 × 26
cd2     ``lna_stage2``  casd2      gnd     26 × 26
cb1     ``lna_bias``    vb1        gnd     20 × 20
cb2     ``lna_bias``    vb2        gnd     20 × 20
cdec    ``lna_bias``    vcc        gnd     60 × 60
cs1     ``lna_stage1``  vs1        gnd     30 × 30
cs2     ``lna_stage2``  vs2        gnd     30 × 30
cpg     ``lna_bias``    pg         vcc     10 × 10
======  ==============  =========  ======  ==========

The route between such a cap and its node has 20 to 50 pH. Magic extracts no
inductance, so the K and Δ figures of the sign-off never see it. The runs on
this page add it to the schematic netlists and look for oscillation in three
independent ways.

Method
------

The run script copies the leaf netlists of ``build/netlist`` into every run
folder and places an inductor L in series with each of the eight caps, between
the cap and the node it decouples, on a new node per cap (casd1_cd1 for cd1).
Every other line of the leaves is kept exactly as netlisted. L is 0, 20 and
50 pH and is the same for all eight caps in a run. The script stops when one of
the eight caps is missing or connects other nodes, or when a leaf holds a
cap_cmim that is neither one of them nor one of the coupling caps cin, cm and
cout.

Stability factors
   The sign-off testbench ``benches/sparam.sp`` itself, an ``.sp`` analysis
   from 1 to 150 GHz in 597 points, run on the variant leaves. The least Rollett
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
fast_cold  0       16.330    67.00     0.900        150.00
fast_cold  20      8.336     150.00    0.935        150.00
fast_cold  50      −4.137    88.75     0.953        130.25
tt         0       20.517    64.00     0.896        150.00
tt         20      16.134    58.25     0.918        150.00
tt         50      −1.549    80.50     0.901        121.50
=========  ======  ========  ========  ===========  ========

With 0 and 20 pH K stays above 1 and \|Δ\| below 1 at both corners. With
50 pH K falls below zero between 80 and 90 GHz at both corners.

The enable-edge swings at fast_cold are given in mV, and the step after
1.1 ns was 0.2 ps in every run.

======  ======  ======  ========  =========  =========
L (pH)  Node    Early   Early HF  Late       Late HF
======  ======  ======  ========  =========  =========
0       c1      3.641   0.3809    0.5514     0.001043
0       c3      5.095   0.9751    0.6035     0.0011
0       rfout   0.4574  0.4467    0.003132   3.372e-06
20      c1      3.641   0.3785    0.5538     0.00104
20      c3      5.065   0.957     0.6063     0.001097
20      rfout   0.4374  0.4277    0.00313    3.384e-06
50      c1      3.642   0.3738    0.5538     0.00104
50      c3      5.031   0.9297    0.6063     0.001097
50      rfout   0.4086  0.4003    0.00313    3.384e-06
======  ======  ======  ========  =========  =========

The ringing decays at every L, so the LNA with its own 50 Ω terminations
does not oscillate even with 50 pH. K below 1 at 50 pH still means that some
passive source or load would make it oscillate.

The impedance probe at fast_cold finds no crossing of Im(Z) with Re(Z) < 0 at
c1 or c3 for any L.

In trial sweeps outside this script, made on the match before its last
retune and with 10 Ω supply isolation, with the inductance added to one group
of caps at a time, the failure at 50 pH came from ``cd1`` and ``cd2`` (K of
-0.7 at fast_cold), and 50 pH at ``cdec``, at ``cs1`` and ``cs2`` or at
``cb1``, ``cb2`` and ``cpg`` left K above 15. With 50 pH at all the supply
and bias caps together K was -0.6 with 10 Ω and 6.0 with the present 20 Ω. K fell below 1 from about 30 pH
at the cascode-base caps. On the present match, raising the damping resistors to about 110 Ω held K
at 2.6 with 50 pH but cut S21 at tt to 14.3 dB, so the damping stays at
15 Ω and the drawn core must keep the route from ``cd1`` and ``cd2`` to the
bases of Q2 and Q4 below 20 pH.

Runs
----

``make route-sweep`` makes the schematic netlists and runs
``python3 benches/route/route.py``. The script executes twelve ngspice runs,
at most three at a time and each on one thread, with a time-out of 900 s for
the transient and 300 s for the others. The decks are
``benches/sparam.sp`` and ``benches/route/enable.sp`` and ``impedance.sp``. Every run has
its own folder under ``build/route/``, named after the corner, L and the deck
(``fast_cold_20ph_enable``), which holds the variant leaves, the corner set-up
and the ngspice log. The corner set-up and the ngspice call come from
``benches/kit.py``, which the other recorded runs share. Every deck sets ``.options sparse``, and a run
whose log does not report the sparse solver fails.

The script prints the three tables and writes ``build/route/results.csv``,
with one row per corner and L. The transient and probe columns are empty in
the tt rows. The script exits non-zero when a run fails or times out, a raw
file or vector is missing, a figure is not finite, K is 1 or less, \|Δ\| is 1
or more, or the ringing does not decay. The run that made the tables above
exited non-zero on K at 50 pH.

Not covered
-----------

The following were not run:

* the extracted netlists, so the figures carry no layout parasitics
* inductance on the return side of the caps and mutual inductance between
  routes
* inductance in series with the coupling caps cin, cm and cout
* corners other than fast_cold and tt, and the enable edge and impedance
  probe at tt
* values of L other than 0, 20 and 50 pH
