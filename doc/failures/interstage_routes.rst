Interstage, output and input routes of the first floorplans
===========================================================

The first floorplan gave each stage its own region with fixed hand-off points
between them. As drawn, the chain from Q2's collector through cm to the m pin
and from the b3 pin to Q3's base was 127 um long, about 127 pH in series with
an interstage coil of 34 pH, so no value of Lm could absorb it. The rfout pin
sat on the right edge, 178 um of TopMetal2 away from cout, which adds an
unmodelled series inductance and 25 fF to the output.

The core was redrawn with Q2's collector, cm, the m and b3 pins and Q3's base
together at the top edge, and with the rfout pin over cout. That redraw also
moved cin to the top of the 110 um strip from the signal pad, which put the
strip in series with the signal, where no coil absorbs it and the extraction
does not see it. cin went back beside the signal pad, so that the strip to the
rfin pin lies in series with Lesd and the strip from cin to the rf1 pin in
series with Lb. The routes as now drawn are in the layout page.
