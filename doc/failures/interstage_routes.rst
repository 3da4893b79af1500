Interstage and output routes of the first floorplan
===================================================

The first floorplan gave each stage its own region with fixed hand-off points
between them. As drawn, the chain from Q2's collector through cm to the m pin
and from the b3 pin to Q3's base was 127 um long, about 127 pH in series with
an interstage coil of 34 pH, so no value of Lm could absorb it. The rfout pin
sat on the right edge, 178 um of TopMetal2 away from cout, which adds an
unmodelled series inductance and 25 fF to the output, and cin sat 104 um from
the rf1 pin, which took half of Lb.

The core was redrawn with Q2's collector, cm, the m and b3 pins and Q3's base
together at the top edge, the rfout pin beside cout and cin at the top of the
rfin strip. The routes as now drawn are in the layout page.
