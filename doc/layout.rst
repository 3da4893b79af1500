Layout of the core
==================

``lna_core`` holds the GSG pad, cin, both cascodes with their dividers and
decoupling, the gain step's Q2b and Qs with theirs, Q5 and Q6 with their
resistors, the PMOS mirror row, the EN switches, the gain switch and the
supply and bias decoupling. It is drawn by one Magic Tcl script,
``layout/lna_core.tcl``, which places every device and draws every wire. The
coils stay outside the core as lumped models and join it at labelled
TopMetal2 pins on its top edge.

.. image:: lna_core.png
   :width: 600

``make layout`` builds ``build/layout/lna_core.gds`` in three steps. KLayout
makes the npn13G2 cells from the kit's PCell, one size a run
(``layout/npn_cell.py``), for 1, 2, 4, 6 and 8 emitters. Magic reads them
with ``gds readonly true``, draws the rest with the kit's device generators and
writes the GDS. A KLayout step (``layout/mark_layers.py``) then adds the
layers that Magic leaves out of its GDS: EXTBlock over both resistor kinds,
nSD over rhigh, and the pad marker over the whole pad metal. ``make
layout-picture`` draws the picture above from the GDS.

The core is 291 x 300 um, 87,300 um² (``lna_core.area_um2`` from ``signoff
run signoff/lna_core.toml``). The area binds nothing.

Floorplan
---------

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Region
     - Contents
   * - Left edge
     - Three 60 x 60 um TopMetal2 pads at 100 um pitch, ground, signal and
       ground, with cin beside the signal pad and its bottom plate on the pad
       side. A TopMetal2 strip runs from the pad to the rfin pin and another
       from cin's top plate to the rf1 pin.
   * - Top row
     - Every HBT of the amplifier in one row with its first emitter 8 um under
       the top edge: Q5 (base up), Qs (collector up), Q1 (base up), Q2a and
       Q2b (collector up), Q6, Q3 (base up) and Q4 (collector up). Each pin
       sits straight over the terminal it serves.
   * - Under the row
     - The cascode-base caps, each fed from its damping resistor, which stands
       in a gap beside its upper HBT: cdl under Q1 (rdl, right of Qs), cd1
       under Le's ground pin between Q1 and Q2a (rd1, right of Q2a), cdh under
       Q2b (rdh, left of Q2b) and cd2 over Q3 (rd2, left of Q4). cdump under
       Qs with rdump below it. The dividers onto qd1 and qd2, cs1 and cs2,
       rs1 and rs2.
   * - Middle
     - The gain switch: one NWell with mpl and mph, mql and mqh, mpa and mpb,
       then mna and mnb with their substrate tap, rtg, rlg, qdg and crail.
       casbd_lg and casbd_hg run down on Metal4 from the feed columns of rdl
       and rdh, clear of the RF strips. casbd_lg turns left at y = 222 um,
       above casbd_hg, to reach the gain switch's bus.
   * - Lower right
     - The bias block: the PMOS row, mn0 and mp3, cpg, rk1 and rk2, cb1, cb2
       and cdec, with the vcc, iref, gain, en and gnd pins on the bottom edge,
       rpu beside the gain wire and rpd beside the en wire.

The pins on the top edge are, from left to right: gnd, rfin, rf1, b1, e1,
gnd, c2, m, b3, vs1, c4, rfout and vs2. The two pins of every coil are at
least 10 um apart, and gnd pins sit beside those of Lesd and Le. Ground is one
net: Metal1 and Metal2 buses and straps, with a substrate tap beside every HBT
and the ground pads tied in through TopMetal2 tabs.

The c1 strip on Metal2 leaves Q1's collector at both ends, to the left into
the emitters of Qs and to the right through those of Q2a into Q2b's. Stage 2
and the parts of stage 1 under it (cs1, rs1 and the vs1 pin) are drawn
37.6 um right of where the floorplan with one upper HBT had them. Q2b stands
at the right end of stage 1, and cm and the m pin sit on the right end of its
collector, 10 um right of its first emitter, to leave room for Le's gnd pin
left of the c2 pin. The m and b3 pins are 20.7 um apart centre to centre and
10.7 um apart at their edges.

Matching
--------

Q5 sits in the same row and orientation as Q1, with Qs between them, and Q6
beside Q3. rb5 and rb6 are each four units of rb1's and rb2's size (1 x 1.6 um
rhigh) in series, in the drawing as in the schematic, so that the 4:1 ratio
includes the resistor heads and LVS compares equal bodies. The PMOS mirror is
one row of 5 um fingers at 1.38 um pitch with a dummy finger at each end:

::

   dummy | mp1a x12 | mp2a x13 || mp0a || mp2c || mp0b || mp2b x13 | mp1b x12 | dummy

mp2's odd finger sits on the row's axis between mp0's two, so every device is
mirrored about the axis. The breaks (``||``) end a diffusion island where a
group would otherwise end on a drain next to another device. LVS merges the
halves of mp1 and mp2 with their twins and drops the dummies, whose gate,
source and drain are on vcc.

Routes in series with the coils
-------------------------------

Magic extracts capacitance only, so the inductance of every route between a
coil's pin and the device it feeds is missing from the extracted netlist. Each
such route is measured in the drawing and printed by ``make layout``
(``build/layout/lna_core.log``), counted at 1 pH/um with the via stacks at
their height in the kit's cross-section. The coil values in
``design/lna_coils.spice`` are the whole series inductance that the match
needs, so the coil to be built is that value less its routes.

.. list-table::
   :header-rows: 1
   :widths: 12 36 12 14 14 12

   * - Coil
     - Routes (um)
     - Routes (pH)
     - Before tuning (pH)
     - Tuned total (pH)
     - Coil to build (pH)
   * - Lesd
     - rfin 109.5
     - 109.5
     - 294.5
     - 289.2
     - 179.7
   * - Lb
     - rf1 99.5, b1 15.2
     - 114.7
     - 155.3
     - 154.3
     - 39.6
   * - Le
     - e1 9.2, Le's ground 12.8
     - 22.0
     - 33.2
     - 36.2
     - 14.2
   * - Lc1
     - c2 10.2 (14.6 from Q2a), vs1 24.3
     - 34.4
     - 103.6
     - 104.5
     - 70.1
   * - Lm
     - c2 to cm 4.1, m to cm 4.8, b3 to Q3 10.3
     - 19.1
     - 22.1
     - 22.2
     - 3.1
   * - Lc2
     - c4 10.2, vs2 4.8
     - 15.0
     - 106.8
     - 106.9
     - 91.9

The tuned totals come from ``make tune-coils`` (``benches/tune/coils.py``), a
Nelder-Mead search over the six coils on the extracted core in high gain. It
maximises the least margin of the binding rows at the five sign-off corners
and at the two crossings that bound S21 and S11 (hbt_wcs_hot_2v0 and
hbt_bcs_cold_2v2), with the noise figure taken at slow_hot, while it holds
S22 near -10.3 dB. Each coil must keep 3 pH beside its routes and resonate
above 150 GHz, also at 0.97 and 1.03 times its value. A margin is counted in
dB or GHz, with S21's at half weight, K's at a third and the noise figure's
at twice. Each search tries at most 170 coil sets.

A second search, started from the set that the first one found, also holds
band_low, band_high, S11 and S22 with every coil at 0.97 and at 1.03 times
its value, each with the series resistance of its scaled value (Coil
tolerance). These four margins are taken only at the corner that decides
each row at each end, found by running the first set at every corner at both
ends, and the band is widened where they need it. S21 at slow_hot may fall
at most 1 dB under the first set's, which enters the search as one more
margin. The script then runs the set it found at every corner at all three
factors, prints every figure, and prints each row and corner that still
misses at either end with the loss of S21 at slow_hot, which is how far the
search got where the tolerance costs more than the 1 dB. A set on which a
binding row misses at the nominal values is not written. Otherwise the set
is written into ``design/lna_coils.spice``, whose heading names the script
and the netlist. ``--no-tolerance`` stops after the first search,
``--evaluations N`` sets the count of each search, and ``--schematic``
writes ``build/tune/lna_coils.spice`` instead, for a trial of the script.

The totals in the table come from the run of ``make tune-coils`` of
2026-12-22 on the drawn core with the gain step (``benches/tune/coils.py
--workers 7``, 8 min 54 s). Started from the column before tuning, the set
that the first search of the run before it had found, the first search tried 161 coil sets and left a least margin of 0.037. The second
search tried 141 sets and wrote the table's totals, with a least margin at
the nominal values of 0.022: the upper band edge at slow_hot is 64.02 GHz and
the noise figure there 5.976 dB, and these two trade against each other
through Lc1 and Lb. It did not hold the tolerance (Coil tolerance, Search
with the tolerance). The sizes of cout (7.12 um), rsh1 (1 x 0.54 um) and rsh2
(1 x 0.82 um) came from the same kind of search with them free, edited in the
extracted netlist's text, before they were drawn, on the core before the gain
step.

Lm's total is 22.2 pH against 19.1 pH of routes, so the coil to build there is
little more than the link between the m and b3 pins.

On the core before the gain step, with ``--no-s22``, which drops the S22
term, the same search started from the
set it had found left a least margin of 0.41 with S22 between -6.2 and -10.2 dB over the
corners and crossings. Holding the output match costs the upper band edge at
slow_hot 0.12 GHz (64.29 against 64.41 GHz), S21 at hbt_wcs_hot_2v0 0.27 dB
(14.55 against 14.82 dB) and S11 at hbt_bcs_cold_2v2 0.59 dB (-10.28 against
-10.87 dB), while every binding row still holds at every corner and
crossing, so the set with the output match is the one used.

cout lies straight on Q4's collector with the rfout pin over its top plate
(4.1 um and 4.8 um of via stack), and cm lies the same way on the right end of
Q2b's collector under the m pin. The c2 stack and pin sit on the left end of
Q2b's collector, which carries six of the eight emitters' current in high
gain. Q2a's collector joins it over 4.4 um of Metal3, so in low gain, where
Q2a carries the whole signal, its route is 14.6 um. The route column counts
Q2b's. That Metal3 strip, its via stack and Qs's collector stack to Metal6
stand 0.96 um and more above the row's lower edge, clear of c1's Metal2 strip,
because c1's capacitance to c2 and vdump cost the upper band edge at slow_hot
(Loading of stage 1's middle node c1).

The b1 pin stands 2 um left of e1, so b1's route is 15.2 um and Lb's two
pins are 52.6 um apart at their edges.

c1 runs on Metal2 and is not in series with a coil, but it lies between Q1
and each upper emitter and Magic does not extract its inductance either.
``make layout`` prints each branch from the end of Q1's collector to the near
end of the emitter strip, the rise from the collector to the strip included:

=======  ===========
Branch   Length (um)
=======  ===========
c1_qs    9.6
c1_q2a   9.9
c1_q2b   24.1
=======  ===========

Cascode-base loops
------------------

Each cascode-base decoupling loop runs from the upper HBT's base through its
damping resistor and the decoupling cap's top plate, through the cap, and from
its bottom plate back to the emitter ground of its stage. The drawing keeps
each one short because its inductance makes the common-base stage's output
resistance negative at high frequency. vdump's loop runs the same way from
Qs's collector through cdump, whose top plate is reached over Qs on
TopMetal1.

Stage 1's emitter ground is where Le's gnd pin lands. The pin stands 10 um
right of e1, over the gap between Q1 and Q2a, and its stack drops straight
onto Metal5 and the ground bar (12.8 um). The bar runs under the row in pieces
between the damping resistors' feed columns, each piece a substrate tap with
its stack up to Metal5, and the caps' bottom plates join the pieces on Metal5
over the columns' tops. The ground side of a stage-1 loop is the stack from
the bottom plate down to the bar (3.1 um) and the run on Metal5 from the
plate's edge to the edge of Le's gnd stack.

cd1 lies straight under Le's gnd stack, with cdl under Q1 on its left and cdh
under Q2b on its right. For that, rdl stands right of Qs and rd1 right of Q2a,
and the feed columns of rd1 and rdh stand side by side between cd1 and cdh.
Only the lower part of rd1's column and the upper part of rdh's carry
TopVia1, so that their TopMetal1 straps keep their spacing, and rd1's foot is
2.2 um lower than rdh's, so that rd1 drawn with w and l swapped passes under
rdh. cd1's top edge sits 1.1 um below those of the other caps, clear of
the gnd stack's TopMetal1. The loops as printed by ``make layout``
(1 pH/um):

.. list-table::
   :header-rows: 1

   * - Loop
     - Base or collector side (um)
     - Ground side (um)
     - Total (pH)
   * - cd1 (Q2a)
     - 11.1
     - 3.1
     - 14.2
   * - casb_hg (Q2b)
     - 11.1
     - 7.1
     - 18.2
   * - casb_lg (Qs)
     - 11.1
     - 8.6
     - 19.8
   * - vdump (Qs's collector)
     - 9.0
     - 26.0
     - 35.0
   * - cd2 (Q4)
     - 11.1
     - 3.6
     - 14.7

The ground sides include 4.0 um on Metal5 for casb_hg, 5.5 um for casb_lg and
22.9 um for vdump. cd2's loop is counted to the bar under Q3, which carries
Q3's emitters.

vdump's loop is 15.0 pH over the 20 pH held for it (amber-vband
architecture, section Gain step). Le's gnd stack cannot stand over Q1, because
e1 covers Q1's emitter strip and the two pins of Le must be 10 um apart, so it
stands between Q1 and the Q2 pair, and only the plate under it and those on
either side come within 6 um of it. cdl reaches under Q1 from rdl's column,
but cdump has to stay under Qs, where Qs's collector reaches its top plate
straight down in 9.0 um, and Qs lies on the far side of Q1. K at fast_cold in
low gain falls below 1 with about 120 pH in this loop (same section).

cd1 lies left of its feed column, under Le's gnd pin, while cdl and cdh lie
right of theirs and cd2 left of its own, and the base side is the same either
way. ``make route-sweep`` applies the cd1 and cd2 loops of the table, and 1.5
times them (Route inductance at the decoupling caps).

Checks
------

``signoff run signoff/lna_core.toml`` judges the drawn core: the kit's KLayout
DRC deck with zero errors, LVS by Magic and netgen against
``build/netlist/lna_core.spice``, the extraction (capacitance only) that
``signoff/lna.toml`` simulates, the row core_vce_max on the core alone, and
the planted layout fault. The fault draws re5's ground bar on Metal1 instead
of Metal2, which shorts Q5's emitter resistors, and LVS catches it. Density
and antenna rules are not run by that configuration. The rule faults met while
drawing are listed in Rule faults met while drawing the core.
