Route inductance at the decoupling caps
=======================================

The bases of the cascode HBTs Q2a and Q4 are fed from the rppd dividers at
casd1 and casd2. Each divider node is decoupled to ground by a 16 x 16 um
cap_cmim (cd1, cd2) and reaches its base through an rppd damping resistor. The
switched bases of Q2b and Qs are decoupled the same way at casbd_hg and
casbd_lg (cdh and rdh, cdl and rdl), and the collector of Qs dumps into vdump,
which cdump decouples. rd1 and rdh, at the bases of Q2a and Q2b, are rppd 20 x
0.5 um, about 10 Ω, the shortest that the layout takes, because the damping at
the upper devices' bases adds noise and loss at c1. rd2 and rdl are rppd 20 x
1.5 um, about 23 Ω. The loop from the base or collector through its cap and
the ground back to the lower HBT has inductance that Magic does not extract.
Above the loop's series resonance the base sees an inductance, which makes the
common-base stage's output resistance negative, so the K and Δ figures of the
sign-off would never see an instability that this loop causes.

The drawing keeps each loop short and measures it (Layout of the core,
Cascode-base loops), and it logs every other route that carries RF current
with its place in the circuit. ``make route-sweep`` puts every logged route
that has a place in the netlist in series in the extracted core, scales them
together and looks for oscillation in three independent ways, in high and in
low gain. K must stay at least 1.5 with 1.5 times every route at fast_cold and
fast_hot in both modes. Where it does not, the damping at the node is raised,
or the route is shortened or its cap enlarged, but the limit is kept.

========  ===========  ============  ======  =====================================
Cap       Node         Loop          Return  Decouples
========  ===========  ============  ======  =====================================
cd1       xs1_casd1    cd1_loop      gnd     Q2a's base, on in both modes
cd2       xs2_casd2    cd2_loop      gnd     Q4's base, on in both modes
cdh       casbd_hg     casb_hg_loop  gnd     Q2b's base, on in high gain
cdl       casbd_lg     casb_lg_loop  gnd     Qs's base, on in low gain
cdump     xs1_vdump    vdump_loop    gnd     Qs's collector, on in low gain
========  ===========  ============  ======  =====================================

The nodes are those of the extracted core. Beside these loops the log places
the branches from c1 to the emitters of Q2a, Q2b and Qs, the collector
branches of Q2a and Q2b to c2, the branch from c3 to Q4's emitter, the link
from c4 to rfout, the returns of cs1 and cs2, the strips in series with rsh1
and rsh2, and the loops of crail and of the supply decoupling cdec. The sweep
takes whatever the log holds, so a route that the drawing adds is swept
without a change to the script. The place is the last clause of each
``route`` line:

======================  ===================================================  =====
Place                   Route                                                Swept
======================  ===================================================  =====
``at cap NODE RETURN``  in series with the cap_cmim from NODE to RETURN, on  yes
                        NODE's side
``at res NODE RETURN``  in series with the resistor from NODE to RETURN, on  yes
                        NODE's side
``at DEVICE PIN``       in series with pin c, b or e of the npn13G2 DEVICE   yes
``in coil NAME``        part of coil NAME's value (Layout of the core,       no
                        Routes in series with the coils)
``part of NAME``        a piece of route NAME, which holds its length        no
``dc``                  carries DC only                                      no
======================  ===================================================  =====

The script stops when a line of the log cannot be read, no route has a place
in the netlist, two routes share a place, or a place is found nowhere or more
than once in the netlist.

Method
------

The run script reads the ``route`` lines that ``make layout`` writes into
``build/layout/lna_core.log`` (in um, at 1 pH/um) and copies the extracted
netlist ``build/extracted/lna_core.spice`` into every run folder with an
inductor in series at the place of each route, on a new node named after the
route (xs1_casd1_cd1_loop for cd1_loop, xs1_c1_c1_q2b for the branch from c1
to Q2b's emitter). Every other line of the netlist is kept as extracted. The
inductance is 0, 1 and 1.5 times the logged length, all routes scaled
together, so the run at 1 times simulates the netlist of the records
(``build/routed/lna_core.spice``) and the run at 0 times the extracted core
alone. The coils are those of ``design/lna_coils.spice``, beside the core at
the deck's top level. Every deck is run in high gain as it stands and in low
gain with ``.param gain_high=0`` after its own line, as the sign-off's
low-gain rows run it.

Stability factors and match
   The sign-off testbench ``benches/sparam.sp`` itself, an ``.sp`` analysis
   from 1 to 150 GHz in 597 points, run on the variant core. The least Rollett
   K and the largest \|Δ\| over the sweep, S21 at 60 GHz, the worst S11 and
   S22 from 57 to 64 GHz and both −3 dB edges of S21 are taken with
   ``vband.sparam``, as the sign-off takes them. The match and band figures
   are printed for every run and not judged here. The rows at 1.5 times show
   how far a row moves if the routes are longer than drawn.

Enable edge
   A transient with EN low, then rising at 1 ns in 100 ps through 1 kΩ, as in
   ``benches/bias.sp``. The input is terminated in 50 Ω and the output in
   50 Ω with 30 fF across. The run lasts 36 ns with a maximum step of 0.2 ps,
   and it fails if any step after 1.1 ns is longer than 0.3 ps. Trapezoidal
   integration is used, because gear damps a ring near 300 GHz at this step.
   The peak-to-peak swing of c1, c3 and rfout is taken in an early window (1.1
   to 3.1 ns) and in a late window (34 to 36 ns). The high-frequency swing is
   what is left after a quadratic least-squares fit over the window is
   removed. The ringing decays when the late high-frequency swing of every
   node is below 1 mV and below its early one.

Impedance probe
   An AC analysis from 1 to 300 GHz in 1197 points with EN high and the
   terminations of the enable-edge run. A 1 A AC current is injected at c1,
   then at c2 and then at c3, so the node voltage is the impedance of the node
   to ground. c1 stays Q1's own collector, because the routes there are placed
   at the upper emitters, and c2 is the stage-1 load node at the core's pin.
   The frequencies where Im(Z) crosses zero with Re(Z) < 0 are listed. Such a
   crossing hints at an internal oscillation but does not prove one, so it is
   reported and not judged.

All three are run at fast_cold and fast_hot, in both modes and at every
scale. fast_cold is the worst corner for stability, and the low-gain K falls
first at fast_hot when the vdump loop grows.

Results
-------

The figures below come from the run of 2026-12-23 of ``python3
benches/route/route.py --workers 3``, the script that ``make route-sweep``
runs, at commit ``f9822c2f75`` (25.0 min, three runs side by side). The core
is the extracted core of the drawn circuit with rd1 and rdh at 10 Ω, rsh1 at
130 Ω, rsh2 at 200 Ω and rb1 1.6 um long (3.2 um since, Noise figure where
slow HBTs meet fast passives; the sweep has not been run again on that
design), and the coils are those of
``design/lna_coils.spice`` that ``make tune-coils`` set on the core with its
logged routes. The log placed 18 routes, 590.3 pH in all at 1 times:

==============  ===================  ===========  ============
Route           Place                Length (um)  At 1 x (pH)
==============  ===================  ===========  ============
c1_qs           xs1_xqs e            9.60         9.6
c1_q2a          xs1_xq2a e           9.94         9.9
c1_q2b          xs1_xq2b e           24.11        24.1
c2_q2a          xs1_xq2a c           6.38         6.4
c2_q2b          xs1_xq2b c           1.99         2.0
rsh1_strip      res vs1 c2           69.89        69.9
cd1_loop        cap xs1_casd1 gnd    12.22        12.2
casb_hg_loop    cap casbd_hg gnd     16.22        16.2
casb_lg_loop    cap casbd_lg gnd     19.76        19.8
vdump_loop      cap xs1_vdump gnd    34.98        35.0
cs1_return      cap vs1 gnd          22.53        22.5
c3              xs2_xq4 e            9.60         9.6
c4_to_rfout     cap rfout c4         8.85         8.8
cd2_loop        cap xs2_casd2 gnd    14.70        14.7
cs2_return      cap vs2 gnd          13.17        13.2
rsh2_strip      res vs2 c4           24.54        24.5
crail_loop      cap xgain_rail gnd   69.62        69.6
cdec_loop       cap vcc gnd          222.22       222.2
==============  ===================  ===========  ============

S21 is taken at 60 GHz, S11 and S22 are the worst from 57 to 64 GHz, and K
and \|Δ\| are taken from 1 to 150 GHz.

=========  ====  =====  =====  ======  ======  =====  =====  ========  ========  =========  ========
Corner     Gain  Scale  S21    S11     S22     Lower  Upper  K min     at (GHz)  \|Δ\| max  at (GHz)
                        (dB)   (dB)    (dB)    edge   edge
                                               (GHz)  (GHz)
=========  ====  =====  =====  ======  ======  =====  =====  ========  ========  =========  ========
fast_cold  high  0      17.42  −14.25  −6.72   59.65  78.78  79.401    76.00     0.822      150.00
fast_cold  high  1      24.91  −13.12  −11.35  56.15  71.64  71.966    147.75    0.826      150.00
fast_cold  high  1.5    25.63  −12.88  −15.25  53.20  70.86  13.803    66.25     0.785      1.00
fast_cold  low   0      6.06   −14.96  −6.73   59.40  79.60  784.147   78.50     0.823      150.00
fast_cold  low   1      13.43  −14.26  −11.49  56.16  73.91  106.128   100.00    0.822      150.00
fast_cold  low   1.5    15.31  −14.14  −15.59  53.60  73.01  26.544    81.75     0.785      1.00
fast_hot   high  0      13.98  −17.42  −6.76   58.85  78.44  127.073   75.75     0.820      150.00
fast_hot   high  1      21.35  −15.18  −11.27  55.62  71.39  120.197   70.25     0.817      150.00
fast_hot   high  1.5    22.25  −14.46  −15.03  52.74  70.06  22.488    65.25     0.785      1.00
fast_hot   low   0      2.67   −18.63  −6.76   58.71  79.27  1116.407  78.50     0.821      150.00
fast_hot   low   1      9.83   −17.28  −11.34  55.79  73.62  174.553   79.00     0.812      150.00
fast_hot   low   1.5    11.85  −16.81  −15.26  53.32  72.01  47.777    78.75     0.785      1.00
=========  ====  =====  =====  ======  ======  =====  =====  ========  ========  =========  ========

With rd1 and rdh at 10 Ω, K stays at least 13.8 in high gain and 26.5 in
low gain with 1.5 times every route, against the 1.5 that is asked for, and
the ringing decays and the probe finds no crossing in every run. The short
cascode-base loops (12.2 to 19.8 pH as drawn) hold the common-base stages
stable with the lower damping. K falls most between 1 and 1.5 times the
routes. At fast_cold in high gain it goes from 72.0, least at 147.75 GHz, to
13.8 at 66.25 GHz, just above the gain peak, which moves from 63.75 to
62.5 GHz. In low gain it goes from 106.1 to 26.5, least at 81.75 GHz.

The rows at 0 times are the extracted core alone with coils that were set
for the core with its routes, so S22 is −6.7 dB and the band lies at 59 to
79 GHz there. With 1.5 times every route the band moves down to 52.7 to
70.1 GHz in high gain and still holds 57 to 64 GHz at both corners, S11
stays at or under −12.88 dB and S22 at or under −15.03 dB. The enable-edge
swings are given in mV, and the step after 1.1 ns was 0.2 ps in every run.

=========  ====  =====  =====  =======  ========  ========  =========
Corner     Gain  Scale  Node   Early    Early HF  Late      Late HF
=========  ====  =====  =====  =======  ========  ========  =========
fast_cold  high  0      c1     1.453    0.339     0.3957    0.000893
fast_cold  high  0      c3     2.333    0.8395    0.4881    0.001017
fast_cold  high  0      rfout  0.1385   0.136     0.001008  1.246e-06
fast_cold  high  1      c1     1.439    0.3016    0.3956    0.0008928
fast_cold  high  1      c3     2.342    0.6814    0.488     0.001016
fast_cold  high  1      rfout  0.093    0.09454   0.001008  1.246e-06
fast_cold  high  1.5    c1     1.416    0.285     0.3955    0.0008927
fast_cold  high  1.5    c3     2.394    0.6237    0.488     0.001016
fast_cold  high  1.5    rfout  0.09603  0.09209   0.001008  1.245e-06
fast_cold  low   0      c1     1.451    0.3388    0.3731    0.0008889
fast_cold  low   0      c3     2.336    0.841     0.4732    0.0009975
fast_cold  low   0      rfout  0.1388   0.1363    0.000987  1.248e-06
fast_cold  low   1      c1     1.438    0.2993    0.3731    0.0008889
fast_cold  low   1      c3     2.344    0.6827    0.473     0.0009973
fast_cold  low   1      rfout  0.09316  0.09471   0.000987  1.248e-06
fast_cold  low   1.5    c1     1.414    0.2818    0.373     0.0008888
fast_cold  low   1.5    c3     2.397    0.6249    0.473     0.0009972
fast_cold  low   1.5    rfout  0.09622  0.09227   0.000987  1.248e-06
fast_hot   high  0      c1     1.291    0.3268    1.392     0.00152
fast_hot   high  0      c3     2.021    0.7243    1.736     0.001691
fast_hot   high  0      rfout  0.1265   0.1241    0.001419  3.747e-07
fast_hot   high  1      c1     1.277    0.2918    1.392     0.00152
fast_hot   high  1      c3     2.033    0.5908    1.736     0.001691
fast_hot   high  1      rfout  0.08678  0.08536   0.001419  3.747e-07
fast_hot   high  1.5    c1     1.254    0.2751    1.392     0.00152
fast_hot   high  1.5    c3     2.075    0.5388    1.736     0.001691
fast_hot   high  1.5    rfout  0.08884  0.08476   0.001419  3.746e-07
fast_hot   low   0      c1     1.29     0.3261    1.364     0.001528
fast_hot   low   0      c3     2.023    0.7256    1.719     0.001687
fast_hot   low   0      rfout  0.1268   0.1243    0.001411  3.963e-07
fast_hot   low   1      c1     1.276    0.289     1.364     0.001528
fast_hot   low   1      c3     2.035    0.5919    1.719     0.001687
fast_hot   low   1      rfout  0.08695  0.08551   0.001411  3.963e-07
fast_hot   low   1.5    c1     1.253    0.2714    1.364     0.001528
fast_hot   low   1.5    c3     2.077    0.5398    1.719     0.001687
fast_hot   low   1.5    rfout  0.08898  0.08489   0.001411  3.966e-07
=========  ====  =====  =====  =======  ========  ========  =========

The high-frequency swing of c3 after the edge falls from 0.84 mV at 0 times
to 0.62 mV at 1.5 times at fast_cold, and the late swing of every node is
under 0.002 mV. The impedance probe finds no crossing of Im(Z) with
Re(Z) < 0 at c1, c2 or c3 up to 300 GHz at either corner, in either mode, at
any scale.

vdump's drawn loop of 35.0 pH is over the 20 pH that the plan holds each
loop to (Order of stage 1's row) and stands in ``signoff/pending``. In low
gain, where Qs's common-base stage sees that loop, K with 1.5 times every
route is 26.5 at fast_cold and 47.8 at fast_hot.

With 23 Ω damping and the loops alone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The run of 2026-12-22 of ``python3 benches/route/route.py --workers 2`` took
the core with rd1 and rdh at 23 Ω and the coils set that day, and its
version of the script placed the five decoupling loops alone (cd1 14.2 pH,
cd2 14.7 pH, casb_hg 18.2 pH, casb_lg 19.8 pH and vdump 35.0 pH). Its K is
kept for the comparison. The ringing decayed and the probe found no crossing
in every run.

=========  =====  =====  ========  ========  ===========  ========
Corner     Gain   Scale  K min     at (GHz)  \|Δ\| max    at (GHz)
=========  =====  =====  ========  ========  ===========  ========
fast_cold  high   0      31.806    65.50     0.819        150.00
fast_cold  high   1      23.395    65.50     0.840        150.00
fast_cold  high   1.5    18.335    65.75     0.815        147.75
fast_cold  low    0      472.333   68.25     0.820        150.00
fast_cold  low    1      320.769   150.00    0.844        150.00
fast_cold  low    1.5    91.671    138.50    0.813        146.50
fast_hot   high   0      50.658    65.50     0.819        150.00
fast_hot   high   1      38.550    65.50     0.832        150.00
fast_hot   high   1.5    31.181    65.75     0.801        145.00
fast_hot   low    0      658.620   68.25     0.820        150.00
fast_hot   low    1      537.649   67.75     0.835        150.00
fast_hot   low    1.5    206.600   138.00    0.801        143.75
=========  =====  =====  ========  ========  ===========  ========

The two runs differ in the damping, the routes placed and the coils, so the
drop of the least K from 18.3 to 13.8 is not the damping's alone.

Before the gain step
~~~~~~~~~~~~~~~~~~~~

These figures come from ``make route-sweep`` on the extracted core of the
circuit before the gain step (one Q2 of eight emitters, no GAIN pin), with its
two loops, at fast_cold and tt, and are kept for the comparison.

=========  =====  ======  ========  ===========  ========
Corner     Scale  K min   at (GHz)  \|Δ\| max    at (GHz)
=========  =====  ======  ========  ===========  ========
fast_cold  0      20.891  65.75     0.850        150.00
fast_cold  1      15.178  65.75     0.871        150.00
fast_cold  1.5    11.879  66.00     0.861        142.25
tt         0      25.006  62.50     0.840        150.00
tt         1      18.845  62.50     0.843        150.00
tt         1.5    15.397  62.50     0.818        137.50
=========  =====  ======  ========  ===========  ========

K stays at 11.9 at fast_cold with 1.5 times the loops, against the 1.5 that
is asked for. The enable-edge swings at fast_cold are given in mV, and the
step after 1.1 ns was 0.2 ps in every run.

=====  ======  ======  ========  ======  =========
Scale  Node    Early   Early HF  Late    Late HF
=====  ======  ======  ========  ======  =========
0      c1      1.54    0.3358    0.4232  0.0009201
0      c3      2.461   0.9008    0.4548  0.0009627
0      rfout   0.154   0.151     0.0010  1.231e-06
1      c1      1.54    0.3357    0.4256  0.000919
1      c3      2.461   0.9009    0.4576  0.0009615
1      rfout   0.154   0.151     0.0010  1.235e-06
1.5    c1      1.54    0.3356    0.4256  0.000919
1.5    c3      2.461   0.901     0.4576  0.0009615
1.5    rfout   0.154   0.151     0.0010  1.235e-06
=====  ======  ======  ========  ======  =========

The ringing decays at every scale. The impedance probe at fast_cold finds no
crossing of Im(Z) with Re(Z) < 0 at c1 or c3 for any scale.

cd1's loop is counted to the tap bar under Q1. Counted on to Le's gnd pin
it is about 26.5 um, and ``make route-sweep`` with cd1's loop at that length
gave K = 12.35 at 1 times and 7.62 at 1.5 times the loops at fast_cold (15.87 and
10.87 at tt), with the ringing decaying and no probe crossing in every run.

On the first extracted core, with 26 x 26 um caps behind 13 Ω and loops of
19.7 and 17.6 pH, the same run gave K = -5.9 at 150 GHz at fast_cold with the
loops as drawn (Cascode-base loop on the extracted core). That led to the
present caps and damping resistors and to the shorter loops of the redrawn
core.

Runs
----

``make route-sweep`` makes the layout, extracts it with ``signoff extract``
and runs ``python3 benches/route/route.py``. The script executes 36 ngspice
runs (two corners, two modes, three scales and three decks), at most three at
a time unless ``--workers`` is given and each on one thread, with a time-out
of 900 s for the transient and 300 s for the others. The decks are
``benches/sparam.sp`` and ``benches/route/enable.sp`` and ``impedance.sp``,
prepared as the sign-off prepares its own. Every run has its own folder under
``build/route/``, named after the corner, the mode, the scale and the deck
(``fast_cold_low_x1p5_enable``), which holds the variant core, the deck and
the ngspice log. Every deck sets ``.options sparse``, and a run whose log does
not report the sparse solver fails. With 18 routes placed and three runs side
by side the sweep takes about 25 min, most of it in the twelve transients.

The script prints the routes that it placed, the S-parameter, enable-edge
and probe tables, and its run time, and it writes
``build/route/results.csv`` with the mode of each run and the inductance of
every route. It exits non-zero when a run fails or times out, a raw file or
vector is missing, a figure is not finite, K is under 1.5 with 1.5 times the
routes or under 1 anywhere, \|Δ\| is 1 or more, or the ringing does not
decay.

=====================  ==========================================================
Option                 Use
=====================  ==========================================================
``--route NAME=UM``    a length in um in place of the logged one, NAME a logged
                       route with an ``at`` place, repeated for several
``--corners LIST``     comma-separated sign-off corners, fast_cold,fast_hot unless
                       given
``--modes LIST``       high, low or both (the default)
``--workers N``        ngspice runs side by side, 3 unless given
=====================  ==========================================================

The places name the flat nodes and devices of the extracted core, so the
script refuses ``--schematic`` and ``--no-routes``.

Not covered
-----------

The following were not run:

* inductance of a route that the layout's log does not place in the netlist,
  other than the coil routes, which are in the coil values
* mutual inductance between routes, and between the routes and the coils
* corners other than fast_cold and fast_hot, unless ``--corners`` is given
