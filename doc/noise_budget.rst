Noise budget of the drawn core
==============================

The noise figure of the LNA at 60 GHz is set by Q1 and the input network in
high gain and by the devices behind the gain step in low gain. This page
splits the output noise at 60 GHz into its sources, on the extracted core
with every route that the layout logs with a place in series (Layout of the
core, Routes in series with the coils), in both gain modes at the five
sign-off corners. The budget of the schematic blocks by Friis' formula is
given in Noise budget.

Method
------

The noise testbench of the sign-off is run with its control section replaced
by a ``.noise`` analysis at 60 GHz alone with a summary count of 1. Its
source of 50 Ω at the corner temperature, its noiseless load of 50 Ω with
30 fF, its supply and pin networks and the corner set-up are kept. ngspice
then prints the output noise density of every device and adds them as
uncorrelated powers. The share of a source is its output noise power over
the total output noise power, and the shares of a group are added. The
sources must add up to the total within 1 %, so a lost or doubly counted
source fails the run.

The noise figure is taken from the input-referred noise of the same run and
referred to 290 K with ``vband.noise``. It must agree within 0.05 dB with the
noise figure that ``vband.noise`` takes from the noise testbench's own run
(25 points from 54 to 66 GHz) at the same corner and mode.

Groups
------

The resistors of the flat extracted netlist are named by number, so each is
identified by its model and the two nets at the ends of its series chain. A
chain runs through inner nets that only two resistors of one model touch (rb5
and rb6 are each drawn as four rhigh in series). Parasitic capacitors,
floating-net ties and route inductors are left out of that count, and a route
inductor joins its pin to the net it was cut from. A noise source that no
rule places fails the run.

==================  ==========================================================
Group               Contains
==================  ==========================================================
source              the 50 Ω source resistor
Q1 to Q4, Qs        each npn13G2 of the signal path by name, with the
                    substrate resistors of the PDK's npn13G2 subcircuit
mirror and diodes   Q5, Q6, qd1, qd2 and qdg
Lesd to Lc2         each coil's series and substrate resistors
rsh1, rsh2          the resistor across each load coil
damping             rd1, rdh, rdl and rd2, between each cascode base and its
                    decoupling cap
base feeds          rb1, rb2, rb5, rb6 and any other rhigh to an npn13G2 base
dividers            rt1, rl1, rt2, rl2, rtg and rlg
other resistors     rs1, rs2, rdump, re5, rk1, rk2, rpd, rpu and the
                    floating-net ties of the extraction
MIM caps            the series resistance of the PDK's cap_cmim model
MOSFETs             the bias mirror, the enable and the gain switch
testbench           the supply, IREF, EN and GAIN resistors of the testbench
==================  ==========================================================

The record lists the members of every group with their instances in the
netlist that was run.

Record
------

.. the record below is written by make noise-budget (benches/noise_budget/run.py)

The record below comes from ``make noise-budget`` at commit ``a2cb234497`` on
2026-12-23, on ``build/routed/lna_core.spice``, the extracted core with every
route that the layout logs with a place in series. The 10 budget runs and as
many runs of the noise testbench took 18 s. Shares are in percent of the
output noise power at 60 GHz, and the noise figures are referred to 290 K.

High gain:

====================  ====  =========  ========  =========  ========
Group (%)             tt    slow_cold  slow_hot  fast_cold  fast_hot
====================  ====  =========  ========  =========  ========
source                40.8  36.5       31.1      49.1       44.2
Q1                    21.8  23.3       22.7      19.1       19.7
Q2a                   4.7   6.0        6.6       3.3        3.7
Q2b                   9.3   11.6       13.4      5.9        7.4
Qs                    0.3   0.5        0.6       0.2        0.2
Q3                    5.0   4.8        6.4       4.2        5.8
Q4                    0.7   1.0        1.8       0.3        0.5
mirror and diodes     0.0   0.0        0.0       0.0        0.0
Lesd                  1.7   1.6        1.3       2.1        1.9
Lb                    5.6   5.0        4.3       6.9        6.2
Le                    0.6   0.5        0.4       0.8        0.7
Lc1                   1.2   1.2        1.4       1.0        1.2
Lm                    0.1   0.1        0.1       0.1        0.1
Lc2                   0.1   0.1        0.2       0.0        0.1
rsh1                  3.3   3.0        3.7       2.9        3.6
rsh2                  0.2   0.1        0.3       0.1        0.2
damping               2.6   3.2        3.6       1.9        2.1
base feeds            0.8   0.5        0.6       1.1        1.3
dividers              0.0   0.0        0.0       0.0        0.0
other resistors       1.0   1.0        1.2       0.9        1.1
MIM caps              0.1   0.1        0.1       0.1        0.1
MOSFETs               0.0   0.0        0.0       0.0        0.0
testbench             0.0   0.0        0.0       0.0        0.0
NF (dB), this run     3.98  4.02       5.72      2.80       4.09
NF (dB), noise bench  3.98  4.02       5.72      2.80       4.09
====================  ====  =========  ========  =========  ========

Low gain:

====================  =====  =========  ========  =========  ========
Group (%)             tt     slow_cold  slow_hot  fast_cold  fast_hot
====================  =====  =========  ========  =========  ========
source                7.5    6.5        5.6       9.0        8.1
Q1                    4.0    4.2        4.1       3.5        3.6
Q2a                   38.8   42.2       38.3      38.2       35.1
Q2b                   0.4    0.6        0.8       0.2        0.3
Qs                    10.1   10.0       8.3       11.3       9.7
Q3                    12.4   11.5       14.9      10.2       14.3
Q4                    1.6    2.0        3.7       0.7        1.3
mirror and diodes     0.0    0.0        0.0       0.0        0.0
Lesd                  0.3    0.3        0.2       0.4        0.3
Lb                    1.0    0.9        0.8       1.3        1.1
Le                    0.1    0.1        0.1       0.2        0.1
Lc1                   2.4    2.2        2.7       2.1        2.6
Lm                    0.3    0.2        0.3       0.3        0.3
Lc2                   0.2    0.2        0.3       0.1        0.2
rsh1                  6.7    5.8        7.0       6.1        7.7
rsh2                  0.4    0.3        0.7       0.3        0.5
damping               11.3   10.6       9.5       13.8       11.3
base feeds            0.3    0.2        0.3       0.3        0.5
dividers              0.0    0.0        0.0       0.0        0.0
other resistors       2.1    1.9        2.3       1.9        2.4
MIM caps              0.1    0.1        0.1       0.1        0.2
MOSFETs               0.1    0.1        0.1       0.1        0.1
testbench             0.0    0.0        0.0       0.0        0.0
NF (dB), this run     11.41  11.31      13.40     9.93       11.75
NF (dB), noise bench  11.41  11.31      13.40     9.93       11.75
====================  =====  =========  ========  =========  ========

The three largest groups of every run (%):

=========  ==============================  ===============================
Corner     high gain                       low gain
=========  ==============================  ===============================
tt         source 40.8, Q1 21.8, Q2b 9.3   Q2a 38.8, Q3 12.4, damping 11.3
slow_cold  source 36.5, Q1 23.3, Q2b 11.6  Q2a 42.2, Q3 11.5, damping 10.6
slow_hot   source 31.1, Q1 22.7, Q2b 13.4  Q2a 38.3, Q3 14.9, damping 9.5
fast_cold  source 49.1, Q1 19.1, Lb 6.9    Q2a 38.2, damping 13.8, Qs 11.3
fast_hot   source 44.2, Q1 19.7, Q2b 7.4   Q2a 35.1, Q3 14.3, damping 11.3
=========  ==============================  ===============================

The members of each group in this netlist:

=================  ===========================================================
Group              Members
=================  ===========================================================
source             rsrc
Q1                 Q1 (xs1_xq1)
Q2a                Q2a (xs1_xq2a)
Q2b                Q2b (xs1_xq2b)
Qs                 Qs (xs1_xqs)
Q3                 Q3 (xs2_xq3)
Q4                 Q4 (xs2_xq4)
mirror and diodes  Q5 (xbias_xq5), Q6 (xbias_xq6), qd1 (xs1_xqd1), qd2
                   (xs2_xqd2), qdg (xgain_xqdg)
Lesd               xlesd (r1, r2, rsa, rsb, rsm)
Lb                 xlb (r1, r2, rsa, rsb, rsm)
Le                 xle (r1, r2, rsa, rsb, rsm)
Lc1                xlc1 (r1, r2, rsa, rsb, rsm)
Lm                 xlm (r1, r2, rsa, rsb, rsm)
Lc2                xlc2 (r1, r2, rsa, rsb, rsm)
rsh1               rsh1 (x116)
rsh2               rsh2 (x115)
damping            rd1 (x4), rd2 (x46), rdh (x92), rdl (x6)
base feeds         rb1 (x24), rb2 (x43), rb5 (x9, x23, x64, x91), rb6 (x26,
                   x27, x80, x106)
dividers           rl1 (x99), rl2 (x16), rlg (x45), rt1 (x113), rt2 (x39), rtg
                   (x100)
other resistors    floating-net ties (32 instances), rdump (x85), re5 (x25,
                   x47, x50), rk1 (x84), rk2 (x117), rpd (x37), rpu (x2), rs1
                   (x59), rs2 (x77)
MIM caps           cap_cmim (15 instances)
MOSFETs            sg13_hv_nmos (x8, x62, x83), sg13_hv_pmos (68 instances)
testbench          ren, rgain, riref, rsup
=================  ===========================================================

.. end of the record

Where the noise comes from
--------------------------

In high gain the source is the largest share at every corner, and Q1 comes
next at 19 to 23 %. The source's share is least at slow_hot (about 31 %),
where the devices are noisiest and the gain of stage 1 is lowest, and
largest at fast_cold. Q2b, the cascode that carries six eighths of the
signal in high gain, follows at 6 to 13 %, and Q2a, Q3 and Lb, the largest
coil, give 3 to 7 % each. rsh1 gives 3 to 4 % and the damping group 2 to
3.6 %, mostly rdh, Q2b's base damping, now that rd1 and rdh are 10 Ω. Lesd
gives up to 2.1 % and the base feeds up to 1.3 %, mostly rb1, Q1's feed of
about 4.7 kΩ (Noise figure where slow HBTs meet fast passives), and the
other resistors about 1 %,
mostly rs1, the 20 Ω feed of vs1. Q4, Le, Lc1 and everything in stage 2
behind Q3 are each under 2 %.

In low gain the signal is divided at c1 before it reaches the load, and the
noise that enters behind the step dominates. Q2a, which carries the signal
in that mode, takes 35 to 42 %. Q3 and the damping group follow at 10 to
15 % and 9.5 to 14 %, the damping mostly from rd1 and rdl, Qs's base damping
at 23 Ω. Qs and rsh1 follow, and the source falls to 5.5 to 9 %. The shares of
every member of a group, rd1 and rdh among them, are in the results file of
the run.

The mirror and diodes, the dividers, the MOSFETs and the testbench's own
resistors stay at or under 0.1 % in both modes, because each of them reaches
the signal path only through a decoupled node or a base feed of rhigh.

Runs
----

``make noise-budget`` extracts the core and runs ``python3
benches/noise_budget/run.py``. The script executes 20 ngspice runs (five
corners, two modes, the budget and the noise testbench), three at a time with
one thread each, and stops a run after 300 s. Each run has its own folder
``build/noise_budget/<corner>_<mode>_<kind>`` (``slow_hot_high_budget``). The
whole record takes a few seconds.

The script prints the shares of every group and the noise figures of both
runs at every corner and mode, and the members of every group. It writes
``build/noise_budget/results.csv`` with one line per corner, mode and group
or member share, the total output noise and both noise figures, and
replaces the record above between its two comment lines. It exits non-zero
when a run fails, a value is missing, not finite or cannot be read, a noise
source is placed by no rule, a group has no source, the sources miss the
total by more than 1 %, or the two noise figures differ by more than
0.05 dB.

=====================  =========================================================
Option                 Use
=====================  =========================================================
``--corners LIST``     comma-separated corners, all five unless given
``--modes LIST``       high, low or both (the default)
``--schematic``        ``build/netlist/lna_core.spice`` in place of the
                       extracted core
``--no-routes``        the extracted core without the logged routes
``--workers N``        ngspice runs side by side, 3 unless given, at most 4
=====================  =========================================================

A run with any of the first four options writes
``build/noise_budget/record.rst`` and leaves this page alone.

Not covered
-----------

The budget is taken at 60 GHz only. ngspice adds every source as
uncorrelated power, and the budget has no term for correlated noise. The coils are the lumped
models of ``design/lna_coils.spice`` with a Q of 12, and the route inductors
are noiseless.
