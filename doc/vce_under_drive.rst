Collector-emitter voltage under drive
=====================================

The specification holds the collector-emitter voltage of every npn13G2 to at
most 1.5 V (row ``vce_max``). The sign-off judges that row in the ``bias``
testbench, which applies no signal. Under a large 60 GHz input the stages
swing and the peak Vce rises, so this page gives, in each gain mode and at
the five sign-off corners, the largest available input power at 60 GHz for
which every npn13G2 of the extracted core stays at or below 1.5 V. The same
runs give the input 1 dB compression point of each mode.

In low gain, Qs carries six eighths of Q1's current into vdump, so stage 2
sees about 12 dB less signal and Q1's own swing sets the compression. The
low-gain 1 dB point must lie at least 7 dB above the high-gain one at every
corner.

Results
-------

The table below comes from the run of 2026-12-22 of ``python3
benches/drive/run.py --workers 3``, the script that ``make vce-drive`` runs,
on the extracted core of the drawn circuit with the gain step and the coils
that ``make tune-coils`` set that day, in both modes at the five corners
(270 runs, 104 min, three side by side). It ended with every corner and mode
found and the 7 dB held at every corner.

That run predates the routes of the core in the simulation (Routes of the core
in the simulation): the damping at Q2a's and Q2b's bases, rsh1, rsh2, the
coils and rb1 and rb5 (now 3.2 um long) have changed since, and the script now
simulates the extracted core with its logged routes. A run of it on a later
design, with rb1 still 1.6 um long, was started on 2026-12-23 and stopped
after about 190 of its runs, before any corner and mode had been written up,
so the table below is still that of 2026-12-22. The stopped run (commit
``f9822c2``, 188 runs, the 2 dB grid of every corner and mode without the 0.5
dB steps) had Q3 in place of Q4 as the limiting device at fast_hot in both
modes, the largest high-gain input at fast_cold between -22 and -20 dBm, and
the low-gain 1 dB point 8.5 (slow_hot) to 11.4 dB (fast_hot) above high gain's
on that grid. These are read from its raw files with the script's own
measurement and are not a record.

==========  =====  ========  =======  ========  =======  ========  =======  ========
Corner      Gain   Largest   Worst    Peak Vce  Output   Gain      1 dB     Gain at
                   input     device   (V)       (dBm)    there     point    −40 dBm
                   (dBm)                                 (dB)      (dBm)    (dB)
==========  =====  ========  =======  ========  =======  ========  =======  ========
tt          high   −8.0      Q2a      1.4983    5.19     13.19     −21.79   21.17
tt          low    0.0       Q4       1.4938    3.88     3.88      −11.80   9.11
slow_cold   high   −1.0      Qs       1.4852    4.54     5.54      −21.58   20.08
slow_cold   low    4.5       Q1       1.4812    3.62     −0.88     −12.20   8.47
slow_hot    high   0.5       Qs       1.4867    3.48     2.98      −18.50   15.90
slow_hot    low    5.5       Q1       1.4995    1.68     −3.82     −10.57   4.68
fast_cold   high   −21.5     Q4       1.4949    1.73     23.23     −22.39   24.42
fast_cold   low    −9.0      Q4       1.4852    1.50     10.51     −11.83   12.13
fast_hot    high   −15.5     Q4       1.4905    3.31     18.81     −19.24   20.84
fast_hot    low    −3.0      Q4       1.4979    3.26     6.26      −9.07    8.67
==========  =====  ========  =======  ========  =======  ========  =======  ========

The input is the power available from the 50 Ω source, the output the power
of the 60 GHz fundamental in the 50 Ω load, and the gain their ratio. The
next grid power, 0.5 dB above each largest input, takes the worst device over
1.5 V (1.5007 to 1.5350 V).

=========  ===========  ===========  ===========  =======
Corner     1 dB point,  1 dB point,  Low above    Verdict
           high (dBm)   low (dBm)    high (dB)    (≥ 7)
=========  ===========  ===========  ===========  =======
tt         −21.79       −11.80       9.99         pass
slow_cold  −21.58       −12.20       9.39         pass
slow_hot   −18.50       −10.57       7.93         pass
fast_cold  −22.39       −11.83       10.56        pass
fast_hot   −19.24       −9.07        10.17        pass
=========  ===========  ===========  ===========  =======

The low-gain 1 dB point lies 7.9 to 10.6 dB above high gain's, not the 12 dB
of the step, because in low gain Q1's own swing sets the compression; it
comes closest at slow_hot, as the review's runs found (Design review, R16).

Q4, stage 2's common-base HBT, limits at the 2.2 V corners in both modes,
because its collector carries the swing of the Lc2 tank. At the 2.0 V
corners the stages compress before Q4 reaches 1.5 V, and the limit moves to
stage 1: in high gain to Qs, which is off but sees c1's swing against vdump
near VCC, and in low gain to Q1, at +4.5 and +5.5 dBm. At tt Q2a limits in
high gain at −8.0 dBm. In every case the limit lies above the 1 dB point of
its mode: by 0.9 dB at fast_cold in high gain, 2.8 dB at fast_cold in low
gain, 3.7 dB at fast_hot in high gain and 6 dB or more elsewhere.

On the core before the gain step, the same record at the two 2.2 V corners in
high gain gave −16.0 dBm at fast_hot and −22.5 dBm at fast_cold, both limited
by Q4.

Testbench
---------

``benches/drive/drive.sp`` has the fixture of the ``function`` testbench:
the supply through 0.5 nH and 0.2 Ω, the 100 µA IREF sink with 5 MΩ and
0.2 pF across it, EN and GAIN through 1 kΩ, a 60 GHz sine from a 50 Ω source
into rfin, and 50 Ω with 30 fF at the output. The extracted core and the
coils of ``design/lna_coils.spice`` sit at the deck's top level. EN is at VCC
from the start, so the transient begins at the enabled operating point. The
input is set by ``pin_dbm``, the available power, and the source's
open-circuit peak voltage is sqrt(8 · 50 Ω · P). A low-gain run sets
``.param gain_high=0`` after the deck's own line.

The run script lists every npn13G2 of the netlist with its collector and
emitter nets and adds a ``.save`` of each net to the deck, so a device added
to the circuit is measured without a change of the deck. Its Vce is the
difference of the two node voltages. The run stops when a device of the
table below is missing from the netlist.

===========  ============  ============================  ==================
Device       Extracted     Role                          Vce
===========  ============  ============================  ==================
Q1           xs1_xq1       stage 1, common emitter       xs1_c1 − e1
Q2a          xs1_xq2a      stage 1, common base, fixed   c2 − xs1_c1
Q2b          xs1_xq2b      stage 1, common base, high    c2 − xs1_c1
Qs           xs1_xqs       current steering, low gain    xs1_vdump − xs1_c1
Q3           xs2_xq3       stage 2, common emitter       xs2_c3
Q4           xs2_xq4       stage 2, common base          c4 − xs2_c3
Q5           xbias_xq5     mirror for Q1                 vb1 − xbias_e5
Q6           xbias_xq6     mirror for Q3                 vb2
qd1          xs1_xqd1      diode of stage 1's divider    xs1_dio1
qd2          xs2_xqd2      diode of stage 2's divider    xs2_dio2
qdg          xgain_xqdg    park diode of the gain leaf   xgain_park
===========  ============  ============================  ==================

Record and grid
---------------

Every run is a 10 ns transient with Gear integration, reltol 1e-4 and a step
of at most 0.25 ps (1/67 of a period), saved from 7.5 ns. The last 2 ns
(120 periods) are measured, 8 ns after the start. The peak Vce is the largest
value of a cubic spline through the saved points, evaluated at 64 points per
period. The output tone is the fundamental of ``v(out)`` over the same 120
periods. A run in which the peak Vce of any device differs by more than 5 mV
between the two halves of the window has not settled, and it fails the target
when it lies at or below the first power over the limit.

The grid of each corner and mode starts at −40 dBm in 2 dB steps, up to
−10 dBm in high gain and 0 dBm in low gain. Where a corner and mode has not
yet found both its first power over 1.5 V and a gain 1 dB under that at
−40 dBm, the grid is extended by three more steps at a time, up to +16 dBm.
Then 0.5 dB steps fill the 2 dB span across the first power over the limit
and the span across the 1 dB drop. The largest input is the highest power
below the first one over the limit. The 1 dB point is interpolated between
the two grid powers around the first 1 dB drop, on a log scale of the loss
where both have lost gain (``vband.model.p1db_in``), so it comes from a span
of 0.5 dB.

The step limit matters. On the core before the gain step, the deck was run
by hand at fast_hot and −16 dBm with the step limit changed, and Q4's peak
came out at 1.4894 V with 1.04 ps, 1.4943 V with 0.25 ps (as recorded),
1.4957 V with 0.125 ps and 1.4978 V with 0.0625 ps. The peaks may therefore
read up to about 4 mV low.

Runs
----

``make vce-drive`` draws and extracts the core and runs ``python3
benches/drive/run.py``. The script runs three ngspice at a time with one
thread each and stops a run after 900 s. Each run has its own folder
``build/drive/<corner>_<mode>_<power>dBm`` with ``deck.sp``, ``ngspice.log``
and ``drive.raw``. A table is printed per corner and mode with the output
power, gain and peak Vce of every device at every power, then one line per
corner with both 1 dB points, both largest inputs, their difference and pass
or miss against the 7 dB. ``build/drive/results.csv`` holds every run with
the source's peak voltage, the worst device, the settling change and the
verdict.

The script exits non-zero when a run fails, when the source does not deliver
the grid power within 0.01 dB, when a deciding run has not settled, when a
corner and mode finds no power over 1.5 V or no 1 dB drop up to +16 dBm, or
when the low-gain 1 dB point misses the 7 dB at any corner.

=====================  =========================================================
Option                 Use
=====================  =========================================================
``--corners LIST``     comma-separated sign-off corners, all five unless given
``--modes LIST``       high, low or both (the default); the 7 dB is judged only
                       where both run
``--schematic``        ``build/netlist/lna_core.spice`` in place of the extracted
                       core, for a trial of the script, never the record
=====================  =========================================================

The crossings, mismatch and frequencies other than 60 GHz are not run.
