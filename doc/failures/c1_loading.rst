Loading of stage 1's middle node c1
===================================

With Qs drawn on the c1 strip, ``signoff run signoff/lna.toml`` on the
extracted core missed ``band_high`` at slow_hot: the upper -3 dB edge came to
63.99 GHz (at least 64) and the noise figure at 60 GHz stood at 5.95 dB, with
the coils set before the gain step.

Cause. c1 is a low-impedance node, but every femtofarad on it shunts Q1's
collector current at 60 GHz and pulls the stage-1 gain down at the band's top.
Runs of the sign-off's sparam and noise decks at slow_hot on copies of the
extracted core, each with named capacitances removed, gave:

- Qs's own junction capacitance on c1 costs about 0.38 dB of noise figure and
  0.5 GHz of the upper band edge; it is the price of steering at c1, which the
  gain step needs (amber-vband architecture, section Gain step);
- c1's wiring capacitance, 6.3 fF to gnd, 4.2 fF to c2 and 3.2 fF to vdump,
  removed together, gives a noise figure of 5.77 dB and an upper edge of
  64.91 GHz; the c1 to c2 coupling alone is worth 0.65 GHz, because c2 swings
  in antiphase to c1 and the coupling counts about twice (Miller);
- lowering the stage-1 damping resistor rsh1 from 200 to 170 ohm gives
  0.31 GHz for 0.07 dB of noise figure, and lowering rsh2 gives only 0.2 GHz
  for 1.2 dB less S21, so neither was taken.

Fix. In ``layout/lna_core.tcl`` c2's metal3 strip from Q2a to Q2b, its via
stack to metal7, and Qs's collector stack to metal6 and its metal6 bar were
raised by 0.67 um, away from c1's metal2 strip under them. The extraction now
gives 3.59 fF from c1 to c2 (was 4.19) and 2.88 fF from c1 to vdump (was
3.18). With the same coils, at slow_hot, the upper edge went to 64.11 GHz and
the noise figure to 5.946 dB, and ``signoff run signoff/lna_core.toml`` still
ends in SIGNOFF PASS (87,300 um2). The coils were then set again on this
drawing with ``make tune-coils``.
