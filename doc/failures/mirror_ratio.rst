Mirror ratios at the fast corners
=================================

The two 4:1 mirrors are to hold Ic(Q1)/Ic(Q5) and Ic(Q3)/Ic(Q6) within
4 ± 3 % at every corner. On the extracted core the ``bias`` testbench, read
140 to 150 ns after the enable edge, gives:

========== ============= =============
Corner     Ic(Q1)/Ic(Q5) Ic(Q3)/Ic(Q6)
========== ============= =============
tt         4.059         4.074
slow_cold  4.010         4.004
slow_hot   4.021         4.017
fast_cold  4.119         4.182
fast_hot   4.155         4.213
========== ============= =============

Both ratios leave the window at fast_hot, and Ic(Q3)/Ic(Q6) at fast_cold too.
These are the best figures reached, and the item stays open.

Cause
-----

Each mirror HBT is diode-connected through its base resistor, so its
collector sits at VB1 or VB2, 0.80 to 0.88 V. The amplifier HBTs sit at the
cascode's lower Vce, 0.96 V at tt and 1.09 V at fast_hot, because the
divider sets that Vce as a share of VCC. The larger Vce raises Q1's and Q3's
current through the Early effect and through their larger self-heating. The
gap is 0.09 V at tt and 0.29 V at fast_hot, which is where the ratios are
high.

A diagnostic run held each mirror HBT's collector at its amplifier HBT's
collector voltage with an ideal voltage-controlled source in a copy of the
extracted netlist. Both ratios then fell to 4.02 to 4.09 at every corner, so
the collector voltage accounts for the error. The source is a test element
only and is not part of the design.

Attempts
--------

Each was run with the ``bias`` testbench on a copy of the extracted netlist
at the five corners (``build/tune/bias/ratio.py``, not committed).

1. rb1 and rb2 lengthened from 1.6 to 1.7 and 1.8 um, to drop more of Q1's
   and Q3's base voltage. The shift follows the base current, so it is twice
   as large at the slow corners as at the fast ones. At 1.7 um
   Ic(Q3)/Ic(Q6) spans 3.915 to 4.168 and at 1.8 um 3.818 to 4.125, wider
   than the window in both cases.
2. re5 shortened from 0.5 to 0.45 and 0.40 um, to raise Q5's current for a
   shift that hardly depends on the corner. At 0.40 um Ic(Q1)/Ic(Q5) spans
   3.982 to 4.122, still 0.002 over at fast_hot, and the kit's rule Rppd.e
   allows no rppd body shorter than 0.5 um. Ic(Q3)/Ic(Q6) has no emitter
   resistor to trim.
3. re5 drawn 24 um wide instead of 20 um in the schematic and the layout
   script, which lowers it by about 17 %. DRC stays clean, but LVS finds
   Q5's emitter shorted to ground, because the wider heads reach the metal1
   ground around the resistors. It would need the ground cut back around re5,
   and it would still leave Ic(Q3)/Ic(Q6) outside.

The fix is a mirror whose reference HBT sees the amplifier's Vce, for
example Q6 cascoded from the stage's own divider, with a follower that
brings VB2 back down to Q3's base level. That adds two HBTs to each mirror
and changes the enable path, so it is a change to the bias block, and it is
not made here. The supply current and
every row of the specification hold at all corners with the ratios as they
are.
