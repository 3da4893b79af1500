Order of stage 1's row
======================

The first drawing of the gain step kept Q5 and Q1 where they were and set the
three upper HBTs to their right as Qs, Q2a, Q2b, so that the c2 strip with cm
stayed beside Q3 and the m and b3 pins stayed close. Q2b then sat at the far
end of the row, although it passes six of Q1's eight parts of current in high
gain, whose rows have the least margin. ``make layout`` gave:

- a c1 strip of about 46 um on metal2 from Q1's collector to Q2b's emitter,
  which the capacitance-only extraction does not see as inductance;
- Q2b's base loop (casb_hg) of 56.6 um and Q2a's (cd1) of 37.2 um, counted
  both sides back to Le's gnd stack under Q1, where the plan holds each loop
  to 20 pH at 1 pH/um;
- the noise figure at slow_hot at 5.90 dB against 5.67 dB before the gain
  step, in a ``signoff run signoff/lna.toml`` with the coils of the core
  before the gain step.

The row was redrawn as Q5, Qs, Q1, Q2a, Q2b, so that every upper HBT stands
next to Q1, and Q2b's right end still holds cm next to Q3. Le's gnd pin moved
over the gap between Q1 and Q2a, with cd1 under it, cdl under Q1 and cdh under
Q2b. ``make layout`` now gives c1 branches of 9.6 um (Qs), 9.9 um (Q2a) and
24.1 um (Q2b), and loops of 14.2 um (cd1), 18.2 um (casb_hg) and 19.8 um
(casb_lg).

vdump's loop is 35.0 um, over the 20 pH. Qs is on the far side of Q1 from
Le's gnd pin, which must stand 10 um from the e1 pin over Q1's emitter strip,
and cdump stays under Qs so that Qs's collector reaches its top plate straight
down (9.0 um). The rest is the metal5 bar back to the gnd stack. In the first
drawing the same loop was 14.2 um, at the cost of Q2b's 56.6 um. The vdump
loop carries signal only in low gain, so the order that holds the high-gain
loops was kept, and ``make route-sweep`` applies 1.5 times the drawn 35.0 um
in both modes (Route inductance at the decoupling caps).
