Negative output resistance of Q4 at the fast corner
===================================================

After the match was redone at tt, the ``sparam`` bench at fast_cold gave
\|S22\| of +0.6 dB at 62 GHz and a least K of -1.4 inside the band. Q4 is a
common-base device whose emitter sees the collector capacitance of Q3, and
with the excess phase of its current gain this gives a negative real part at
its collector. Grounding Q4's base through an ideal 100 pF left S22 above
0 dB, so the cascode-base network was not the cause, and a 1 kohm shunt at the
collector was too light to help.

Each load coil now has an rppd resistor across it (``rsh1``, 365 ohm, across
Lc1 and ``rsh2``, 350 ohm, across Lc2). The resistors also flatten the band so
that it covers 57 to 64 GHz at the slow and fast corners, at a cost of about
1 dB of gain. The match was then set with K of at least 2 at tt and the four
extreme corners as a constraint.
