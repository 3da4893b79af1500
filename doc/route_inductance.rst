Route inductance at the decoupling caps
=======================================

The bases of the cascode HBTs Q2a and Q4 are fed from the rppd dividers at
casd1 and casd2. Each divider node is decoupled to ground by a 16 x 16 um
cap_cmim (cd1, cd2) and reaches its base through an rppd damping resistor of
20 x 1.5 um, about 23 Ω (rd1, rd2). The switched bases of Q2b and Qs are
decoupled the same way at casbd_hg and casbd_lg (cdh and rdh, cdl and rdl),
and the collector of Qs dumps into vdump, which cdump decouples. The loop from
the base or collector through its cap and the ground back to the lower HBT
has inductance that Magic does not extract. Above the loop's series resonance
the base sees an inductance, which makes the common-base stage's output
resistance negative, so the K and Δ figures of the sign-off would never see
an instability that this loop causes.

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
the branches from c1 to the emitters of Q2a, Q2b and Qs, Q2a's collector
branch to c2 and the link from c4 to cout, and the sweep takes whatever the
log holds, so a route that the drawing adds is swept without a change to the
script. The place is the last clause of each ``route`` line:

======================  ===================================================  =====
Place                   Route                                                Swept
======================  ===================================================  =====
``at cap NODE RETURN``  in series with the cap_cmim from NODE to RETURN, on  yes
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

The figures below come from the run of 2026-12-22 of ``python3
benches/route/route.py --workers 2``, the script that ``make route-sweep``
runs, on the extracted core of the drawn circuit with the gain step and the
coils that ``make tune-coils`` set that day (27 min, two runs side by side).
That version of the script placed the five decoupling loops only, and the
loops it read from the drawing are cd1 14.2 pH, cd2 14.7 pH, casb_hg
18.2 pH, casb_lg 19.8 pH and vdump 35.0 pH.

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

K stays at least 18.3 in high gain and 91.7 in low gain with 1.5 times every
loop, against the 1.5 that is asked for. In low gain, where Qs's common-base
stage sees the vdump loop, K falls from 472 to 92 at fast_cold and its least
value moves to 138.5 GHz as the loops grow. The enable-edge swings are given
in mV, and the step after 1.1 ns was 0.2 ps in every run.

=========  =====  =====  ======  ======  ========  ==========  =========
Corner     Gain   Scale  Node    Early   Early HF  Late        Late HF
=========  =====  =====  ======  ======  ========  ==========  =========
fast_cold  high   0      c1      1.453   0.3397    0.3968      0.0008931
fast_cold  high   0      c3      2.345   0.8291    0.4892      0.001017
fast_cold  high   0      rfout   0.1373  0.1349    0.001015    1.254e-06
fast_cold  high   1      c1      1.452   0.3396    0.3968      0.0008931
fast_cold  high   1      c3      2.345   0.8291    0.4892      0.001017
fast_cold  high   1      rfout   0.1373  0.1348    0.001015    1.254e-06
fast_cold  high   1.5    c1      1.452   0.3395    0.3968      0.0008931
fast_cold  high   1.5    c3      2.345   0.829     0.4892      0.001017
fast_cold  high   1.5    rfout   0.1373  0.1348    0.001015    1.254e-06
fast_cold  low    0      c1      1.451   0.3393    0.3729      0.0008884
fast_cold  low    0      c3      2.347   0.8305    0.4741      0.0009979
fast_cold  low    0      rfout   0.1376  0.1351    0.0009937   1.256e-06
fast_cold  low    1      c1      1.451   0.3392    0.3729      0.0008884
fast_cold  low    1      c3      2.347   0.8305    0.4741      0.0009979
fast_cold  low    1      rfout   0.1376  0.1351    0.0009937   1.256e-06
fast_cold  low    1.5    c1      1.451   0.3392    0.3729      0.0008884
fast_cold  low    1.5    c3      2.347   0.8305    0.4741      0.0009979
fast_cold  low    1.5    rfout   0.1375  0.1351    0.0009937   1.256e-06
fast_hot   high   0      c1      1.291   0.3274    1.394       0.00152
fast_hot   high   0      c3      2.038   0.7152    1.737       0.001691
fast_hot   high   0      rfout   0.1255  0.123     0.001428    3.767e-07
fast_hot   high   1      c1      1.291   0.3273    1.394       0.00152
fast_hot   high   1      c3      2.037   0.7152    1.737       0.001691
fast_hot   high   1      rfout   0.1254  0.123     0.001428    3.767e-07
fast_hot   high   1.5    c1      1.291   0.3273    1.394       0.00152
fast_hot   high   1.5    c3      2.037   0.7152    1.737       0.001691
fast_hot   high   1.5    rfout   0.1254  0.123     0.001428    3.767e-07
fast_hot   low    0      c1      1.29    0.3266    1.363       0.001527
fast_hot   low    0      c3      2.04    0.7164    1.72        0.001687
fast_hot   low    0      rfout   0.1257  0.1233    0.001421    3.988e-07
fast_hot   low    1      c1      1.29    0.3264    1.363       0.001527
fast_hot   low    1      c3      2.04    0.7164    1.72        0.001687
fast_hot   low    1      rfout   0.1257  0.1232    0.001421    3.989e-07
fast_hot   low    1.5    c1      1.29    0.3264    1.363       0.001527
fast_hot   low    1.5    c3      2.04    0.7163    1.72        0.001687
fast_hot   low    1.5    rfout   0.1257  0.1232    0.001421    3.989e-07
=========  =====  =====  ======  ======  ========  ==========  =========

The ringing decays in every run. The impedance probe finds no crossing of
Im(Z) with Re(Z) < 0 at c1 or c3 at either corner, in either mode, at any
scale.

vdump's drawn loop of 35.0 pH is over the 20 pH that the plan holds each
loop to (Order of stage 1's row), and stands in ``signoff/pending`` with the
K of this run.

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
not report the sparse solver fails. With ten routes placed and four runs side
by side the sweep takes about 16 min, most of it in the twelve transients.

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
