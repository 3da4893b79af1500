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
       from cin's top plate to the rf1 pin. Both strips are 10 um wide and
       keep 5 um from the ground pad and from each other, which the kit
       requires beside TopMetal2 wider than 5 um over more than 50 um of run
       (TM2.bR).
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
       Qs with rdump below it. cs1 upright between cdh and cd2, cs2 under Q4
       and cout, crail under cdl and cd1. The dividers onto qd1 and qd2, rs1
       and rs2. A ground plane under each stage's caps (Grounds).
   * - Middle
     - The gain switch: one NWell with mpl and mph, mql and mqh, mpa and mpb,
       then mna and mnb with their substrate tap, rtg, rlg and qdg.
       casbd_lg and casbd_hg run down on Metal4 from the feed columns of rdl
       and rdh, clear of the RF strips. casbd_lg turns left at y = 222 um,
       above casbd_hg, to reach the gain switch's bus.
   * - Lower right
     - The bias block: the PMOS row, mn0 and mp3, cpg, rk1 and rk2, cb1, cb2
       and cdec, with the vcc, iref, gain, en and gnd pins on the bottom edge,
       rpu beside the gain wire and rpd beside the en wire.

The pins on the top edge are, from left to right: gnd, rfin, rf1, b1, e1,
gnd, c2, m, b3, vs1, c4, rfout and vs2. The two pins of every coil are at
least 10 um apart, and gnd pins sit beside those of Lesd and Le.

The c1 strip on Metal2 leaves Q1's collector at both ends, to the left into
the emitters of Qs and to the right through those of Q2a into Q2b's. Stage 2,
rs1 and the vs1 pin are drawn 37.6 um right of where the floorplan with one
upper HBT had them. Q2b stands
at the right end of stage 1, and cm and the m pin sit on the right end of its
collector, 10 um right of its first emitter, to leave room for Le's gnd pin
left of the c2 pin. The m and b3 pins are 20.7 um apart centre to centre and
10.7 um apart at their edges.

Matching
--------

Q5 sits in the same row and orientation as Q1, with Qs between them, and Q6
beside Q3. rb5 and rb6 are each four units of rb1's and rb2's size (1 x 3.2
and 1 x 1.6 um rhigh) in series, in the drawing as in the schematic, so that
the 4:1 ratio includes the resistor heads and LVS compares equal bodies. The
PMOS mirror is one row of 5 um fingers at 1.38 um pitch with a dummy finger at
each end:

::

   dummy | mp1a x12 | mp2a x13 || mp0a || mp2c || mp0b || mp2b x13 | mp1b x12 | dummy

mp2's odd finger sits on the row's axis between mp0's two, so every device is
mirrored about the axis. The breaks (``||``) end a diffusion island where a
group would otherwise end on a drain next to another device. LVS merges the
halves of mp1 and mp2 with their twins and drops the dummies, whose gate,
source and drain are on vcc.

Grounds
-------

Ground is one net, but each stage returns its signal currents to a ground of
its own under its row. Stage 1's emitter ground is Le's gnd stack, which
drops from the pin between Q1 and Q2a onto Metal5 and the tap bar. Stage 2's
is Q3's emitter strip, which Metal2 joins to the tap bar under Q3 and cd2's
stack joins to cd2's bottom plate. Stage 2 has no gnd pin of its own: the top
edge over Q3's emitters holds the b3 and vs1 pins, and the only free slot, the
10.7 um between m and b3, stands over Q6.

Under each row the caps' bottom plates on Metal5 lie on a plane of Metal1 to
Metal4, tied to them through via arrays and to the tap bar along its top
edge:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Stage
     - Plates and plane
   * - Stage 1
     - The plates of cdump, cdl, cd1 and cdh join on Metal5 over the damping
       resistors' feed columns, and cs1's and crail's plates join them from
       the side and from below. Metal1 to Metal4 lie under cdl, cd1 and cdh
       between the feed columns, Metal3 and Metal4 under cdump over re5's
       wiring, and Metal1 to Metal4 under cs1 (Metal1 and Metal2 only beside
       vb2's riser, Metal2 alone along its left edge).
   * - Stage 2
     - cd2's plate, and cs2's plate, joined to it on Metal5 over rd2's feed
       column. Metal1 to Metal4 lie under both, joined on Metal2 to Metal4
       under rd2's foot.

The planes keep 0.6 um from every other net, as the kit requires beside metal
wider than 5 um, and none is wider than 30 um, past which the metal would need
slits. Their via arrays stay 0.6 um inside the plane's edge, so that their
cuts never meet those of the bar or a column out of step. The buses and
straps (the bus at y = 226 to 232 um, g1, G2, the bottom strip and the right
column) still join both stages to the pads, the bias and the gain switch, but
no signal return is counted through them.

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
     - rfin 112.5
     - 112.5
     - 276.0
     - 234.6
     - 122.1
   * - Lb
     - rf1 99.5, b1 15.2
     - 114.7
     - 170.7
     - 169.5
     - 54.8
   * - Le
     - e1 9.2, Le's ground 12.8
     - 22.0
     - 31.8
     - 36.0
     - 14.0
   * - Lc1
     - c2 8.2, vs1 37.3
     - 45.5
     - 78.7
     - 82.8
     - 37.3
   * - Lm
     - c2 to cm 4.1, m to cm 4.8, b3 to Q3 10.3
     - 19.1
     - 23.5
     - 22.2
     - 3.1
   * - Lc2
     - c4 10.2, vs2 36.2
     - 46.3
     - 93.8
     - 94.5
     - 48.2

The tuned totals come from ``make tune-coils`` (``benches/tune/coils.py``), a
Nelder-Mead search over the six coils on the extracted core with its logged
routes (Route log) in high gain. It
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
2026-12-23 at commit ``43b076a`` on the extracted core with its logged routes
(``benches/tune/coils.py --workers 5``, about 20 min). Started from the
column before tuning, the set that a run on the drawing before the rsh
strips were logged had found, the first search tried 144 coil sets and left
a least margin of 0.632. The second search tried 147 sets and wrote the
table's totals, with a least margin at the nominal values of 0.446: the noise
figure at slow_hot was 5.78 dB, the upper band edge there 64.65 GHz and the
lower edge at fast_cold 56.15 GHz, with rb1 1.6 um long (it is 3.2 um now,
Noise figure where slow HBTs meet fast passives). It did not hold the tolerance, but missed
it by 0.06 dB or GHz at most (Coil tolerance, Search with the tolerance).
The routes in series with cs1 and cs2 (cs1_return and cs2_return) are not
coil routes: they lie at the caps, in the netlist that the search simulates,
and the coils are smaller by about their values (Routes of the core in the
simulation). The size of cout (7.12 um) came from the same kind of search
with it free, edited in the extracted netlist's text, on the core before the
gain step. rsh1 (1.5 x 0.5 um, about 130 Ω) and rsh2 (1 x 0.5 um, about
200 Ω) were set by runs of the routed core at the five corners in both modes
(Routes of the core in the simulation).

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
gain. Both collectors join on Metal3, Q2b's straight under the stack (c2_q2b,
2.0 um) and Q2a's over 4.4 um of Metal3 (c2_q2a, 6.4 um), and c2's route is
the stack from Metal3 to the pin (8.2 um). That Metal3 strip, its via stack and Qs's collector stack to Metal6
stand 0.96 um and more above the row's lower edge, clear of c1's Metal2 strip,
because c1's capacitance to c2 and vdump cost the upper band edge at slow_hot
(Loading of stage 1's middle node c1).

The b1 pin stands 2 um left of e1, so b1's route is 15.2 um and Lb's two
pins are 46.6 um apart at their edges.

c1 runs on Metal2 and is not in series with a coil, but it lies between Q1
and each upper emitter and Magic does not extract its inductance either. Each
branch is counted from the end of Q1's collector to the near end of the
emitter strip, the rise from the collector to the strip included (c1_qs
9.6 um, c1_q2a 9.9 um, c1_q2b 24.1 um). c1_q2b runs through Q2a's emitter
strip on its way, so its first 9.9 um carry both branches. Stage 2's c3 link
from Q3's collector to Q4's emitter is drawn the same way (9.6 um).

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
plate's edge to the edge of Le's gnd stack. A cap counts as a point. Where the feed
and the ground leave on opposite sides, the current also crosses the plates
without being counted, about 14 um in cdl and 30 um in crail.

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
     - 9.1
     - 3.1
     - 12.2
   * - casb_hg (Q2b)
     - 9.1
     - 7.1
     - 16.2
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
way. The base sides of cd1 and casb_hg are 2 um shorter than the others'
because rd1 and rdh are 0.5 um long (about 10 Ω) where rdl and rd2 are 1.5 um
(about 23 Ω). Every loop is in the netlist that the rows judge, and ``make
route-sweep`` applies 1.5 times every logged route (Route inductance at the
decoupling caps).

Supply and rail caps
--------------------

The supply and rail caps are counted as the cascode-base loops are, from
where their top plate is fed:

.. list-table::
   :header-rows: 1

   * - Cap
     - Fed from
     - Feed side (um)
     - Ground side (um)
     - Logged (pH)
   * - cs1 (vs1)
     - vs1 pin
     - 37.3, in Lc1
     - 22.5
     - 22.5
   * - cs2 (vs2)
     - vs2 pin
     - 36.2, in Lc2
     - 13.2
     - 13.2
   * - crail (the gain switch's rail)
     - the drivers' end of the rail
     - 46.1
     - 23.5
     - 69.6
   * - cdec (vcc)
     - the stages' supply rail
     - 174.5
     - 47.7
     - 222.2

cs1 is 15 x 60 um and stands upright in the gap between cdh and cd2. Its
bottom plate joins cdh's on Metal5 and reaches Le's gnd stack through cdh's
plate and the bridge over the feed columns, 19.4 um on Metal5 and the 3.1 um
stack. No 30 x 30 um cap fits that close, because the cascode-base caps fill
the band under the row. The vs1 pin stays between b3 and c4, since Lc1 and Lm
would otherwise cross, and a TopMetal2 strip brings vs1 down and left to
cs1's upper left corner, where the plate leaves for the stack. That strip is
in series with Lc1 and is taken off its value.

cs2 stands under Q4 and cout. Its plate reaches cd2's on Metal5 over rd2's
feed column, 10.1 um from its upper left corner to Q3's emitter strip, and a
TopMetal2 strip from the vs2 pin feeds the same corner.

crail decouples the gain switch's upper rail, which carries the drivers'
share of the casbd_hg and casbd_lg currents. That current returns through cdh
and cdl to stage 1's ground, so crail stands under cdl and cd1 with its plate
joined to theirs from below (20.4 um on Metal5 to Le's gnd stack). The
rail side, from the first driver along the rail and up a TopMetal1 strap to
the cap's lower left corner, is 41.7 um, because the gain switch lies about
24 um below the cap.

cdec (60 x 60 um) stays at the supply entry beside the vcc and gnd pins on
the bottom edge. The stages' feeds (rs1, rs2, rdump and the dividers) reach
VCC on the supply rail at y = 234 to 237 um, so cdec's loop is counted from
that rail down the vcc trunk and the spine to cdec's top plate, and from its
bottom plate along the bottom strip to the gnd pin beside it. The spine and
vcc_stage2 are logged as parts of that loop. At 222 um it is the longest
logged loop, and cdec was not moved.

Route log
---------

``make layout`` prints every measured route to ``build/layout/lna_core.log``
as one line:

::

   route NAME LENGTH um (A lateral, B in vias) PLACE

LENGTH is A plus B, counted from the coordinates that the script paints. A is
the run in the plane of the metal and B the via stacks at their height in
the kit's cross-section (``metal_z``). At 1 pH/um, both sides of a loop
together, LENGTH in um is the route's inductance in pH. PLACE says where the
route lies in the extracted netlist (``build/extracted/lna_core.spice``, flat
names):

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Place
     - Meaning
   * - ``at cap NODE RETURN``
     - In series with the one cap_cmim between NODE and RETURN.
   * - ``at res NODE RETURN``
     - In series with the one resistor between NODE and RETURN.
   * - ``at DEVICE PIN``
     - In series with pin c, b or e of the npn13G2 instance DEVICE.
   * - ``in coil NAME``
     - In series with a coil outside the core and already taken off its
       value.
   * - ``part of NAME``
     - A piece of the logged route NAME.
   * - ``dc``
     - Carries no 60 GHz current.

No two routes share a place. Where two pieces lie at one place, their sum is
logged there and the pieces as ``part of`` it. The routes as ``make layout``
printed them on 2026-12-24 for the drawing that this page describes:

============================  ===========  =====  ==========================
Route                         Length (um)  pH     Place
============================  ===========  =====  ==========================
rfin                          112.50       112.5  in coil xlesd
rf1                           99.49        99.5   in coil xlb
e1                            9.23         9.2    in coil xle
b1                            15.19        15.2   in coil xlb
le_gnd                        12.78        12.8   in coil xle
c1_qs                         9.60         9.6    at xs1_xqs e
c1_q2a                        9.94         9.9    at xs1_xq2a e
c1_q2b                        24.11        24.1   at xs1_xq2b e
c2                            8.20         8.2    in coil xlc1
c2_q2a                        6.38         6.4    at xs1_xq2a c
c2_q2b                        1.99         2.0    at xs1_xq2b c
c2_to_cm                      4.05         4.0    in coil xlm
m_to_cm_top                   4.80         4.8    in coil xlm
rsh1_strip                    69.89        69.9   at res vs1 c2
cd1_loop_base                 9.13         9.1    part of cd1_loop
cd1_loop_ground               3.09         3.1    part of cd1_loop
cd1_loop                      12.22        12.2   at cap xs1_casd1 gnd
casb_hg_loop_base             9.13         9.1    part of casb_hg_loop
casb_hg_loop_ground           7.09         7.1    part of casb_hg_loop
casb_hg_loop                  16.22        16.2   at cap casbd_hg gnd
casb_lg_loop_base             11.13        11.1   part of casb_lg_loop
casb_lg_loop_ground           8.63         8.6    part of casb_lg_loop
casb_lg_loop                  19.76        19.8   at cap casbd_lg gnd
vdump_loop_collector          9.01         9.0    part of vdump_loop
vdump_loop_ground             25.96        26.0   part of vdump_loop
vdump_loop                    34.98        35.0   at cap xs1_vdump gnd
vs1                           37.30        37.3   in coil xlc1
cs1_return                    22.53        22.5   at cap vs1 gnd
b3_to_q3_base                 10.29        10.3   in coil xlm
c3                            9.60         9.6    at xs2_xq4 e
c4_to_pin                     10.19        10.2   in coil xlc2
c4_to_cout                    4.05         4.0    part of c4_to_rfout
cout_to_rfout                 4.80         4.8    part of c4_to_rfout
c4_to_rfout                   8.85         8.8    at cap rfout c4
cd2_loop_top                  11.13        11.1   part of cd2_loop
cd2_loop_bottom               3.57         3.6    part of cd2_loop
cd2_loop                      14.70        14.7   at cap xs2_casd2 gnd
vs2                           36.15        36.1   in coil xlc2
cs2_return                    13.17        13.2   at cap vs2 gnd
rsh2_strip                    24.54        24.5   at res vs2 c4
crail_loop_rail               46.13        46.1   part of crail_loop
crail_loop_ground             23.49        23.5   part of crail_loop
crail_loop                    69.62        69.6   at cap xgain_rail gnd
gain_pin                      293.70       293.7  dc
en_pin                        77.00        77.0   dc
iref_mn0                      69.15        69.2   dc
iref_pin                      76.60        76.6   dc
vb2_stage2                    67.00        67.0   dc
rk2_vcc                       38.50        38.5   dc
cpg_pg                        17.12        17.1   dc
vcc_spine                     112.00       112.0  part of cdec_loop
vcc_stage2                    24.00        24.0   part of cdec_loop
vcc_row                       60.00        60.0   dc
vb1_stage1                    158.50       158.5  dc
rk1_vb1                       32.00        32.0   dc
vcc_rk1                       47.00        47.0   dc
cdec_loop_supply              174.50       174.5  part of cdec_loop
cdec_loop_ground              47.72        47.7   part of cdec_loop
cdec_loop                     222.22       222.2  at cap vcc gnd
============================  ===========  =====  ==========================

The bias wires (``dc``) are counted along their centre lines without their
via stacks. The spine runs from the vcc pin, and only its upper 43 um lie on
cdec's loop.

Checks
------

``signoff run signoff/lna_core.toml`` judges the drawn core: the kit's KLayout
DRC deck with zero errors, LVS by Magic and netgen against
``build/netlist/lna_core.spice``, the extraction (capacitance only) that
``signoff/lna.toml`` simulates, the row core_vce_max on the core alone, and
the planted layout fault. The fault draws re5's ground bar on Metal1 instead
of Metal2, which shorts Q5's emitter resistors, and LVS catches it.

The deck as that run uses it reports no TM2.bR item (5 um beside TopMetal2
wider than 5 um over more than 50 um of run), not even where a drawing breaks
the rule (Rule faults met while drawing the core), so the rfin and rf1
strips keep that spacing by their coordinates in ``layout/lna_core.tcl``. A
KLayout separation check of that rule, run on this drawing's GDS outside the
project's tests on 2026-12-24, found no edge pair.

``tests/faults/cs1_on_distant_bus.patch`` is a planted layout slip for the
benches that insert the logged routes. It ties cs1's bottom plate to ground
only through a stack down to the bus at its foot, as before cs1 stood beside
cdh, and logs the return that the script measures for that drawing, along
the bus, up stage 2's Metal2 column and along the bars and plates to Le's gnd
stack: cs1_return 90.9 um against 22.5 um. The patched core passes DRC and
LVS. No ``[[fault]]`` entry runs it. Density
and antenna rules are not run by that configuration. The rule faults met while
drawing are listed in Rule faults met while drawing the core.
