Gain peak near 30 GHz with K below 1
====================================

The first match was optimised over 50 to 70 GHz only. A sweep from 1 to
150 GHz of that circuit (the ``sparam`` bench at tt) showed 29.7 dB at 33 GHz,
8 dB above the 60 GHz gain, and a least Rollett K of -1.0 near 30 GHz. The
double-tuned interstage (Lc1, Cm and Lm) had a second resonance there.

Lowering the cascode-base damping resistors to 0.5 ohm raised K to 1.7, while
more damping made it worse (K = -1.5 with 35 ohm). The damping is still needed
against route inductance, so the resistors stayed at 15 ohm and the match was
redone over 1 to 150 GHz with K as a constraint. The interstage is now a
small Cm (42 fF) and a short Lm (42 pH), and no gain peak outside the band
reaches the 60 GHz gain.
