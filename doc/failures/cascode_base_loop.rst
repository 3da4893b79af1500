Cascode-base loop on the extracted core
=======================================

The first extracted core was stable without route inductance, but ``make
route-sweep`` with the drawn cascode-base loops (19.7 pH at cd1 and 17.6 pH at
cd2) gave a least K of -5.9 at 150 GHz at fast_cold, and -24 with 1.5 times the
loops. The output port goes active there: \|S22\| reaches 1.02. The decoupling
caps were 26 x 26 um (about 1 pF) behind 13 ohm of rppd, so above the loop's
series resonance near 36 GHz each cascode base saw an inductance that the
damping resistor hardly loaded.

A sweep of the cap size and the damping resistor on that extracted netlist,
with both resized in the netlist text and the loops at 1 and 1.5 times their
drawn length, showed that a larger rd helps up to about 23 ohm and then costs
gain, and that a smaller cap moves the loop's resonance up. The caps are now
16 x 16 um and ``rd1`` and ``rd2`` are rppd 20 x 1.5 um. With 1.5 times the
loops, that sweep gave K = 4.2 at fast_cold against 2.2 for the larger caps
with the same resistors, at 0.2 dB less S21 at tt. The smaller caps also
shorten the loops in the drawing. The figures that stand are those of ``make
route-sweep`` on the redrawn core (Route inductance at the decoupling caps).
