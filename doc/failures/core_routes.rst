Routes of the core in the simulation
====================================

Magic extracts capacitance only, so every row of the sign-off judged a core
without the inductance of its own routes. Once ``make layout`` logged each
route with its place and the command bench ``routes`` put them in series
there, the core of 2026-12-22 (ten placed routes, 164 pH in all, before the
grounds were redrawn) missed S11 at fast_cold (-9.38 dB), the upper band
edge at slow_cold and slow_hot (63.78 and 63.62 GHz), and S22 at slow_cold
(-9.67 dB, -9.23 dB in low gain). The decoupling loops at the cascode bases
add to the upper devices' base impedance, and the routes in series with cs1
and cs2, once drawn and logged, add to Lc1 and Lc2 with a reactance that
rises faster than a coil's, so each load tank's Q rises and the band
narrows.

Three attempts are recorded, each on the routed core at the five sign-off
corners in both gain modes:

1. The coils alone, set again by ``make tune-coils --no-tolerance
   --evaluations 90`` on the routed core of that day. The least margin stayed
   negative: the upper edge 63.92 GHz at slow_cold and 63.77 GHz at slow_hot
   (NF 5.98 dB there), S22 in low gain -9.74 dB at slow_cold. The upper edge
   and the noise figure at slow_hot bind against each other, and S22 has no
   coil of its own to give.
2. The same coils with the cascode-base damping of Q2a and Q2b (rd1, rdh)
   lowered from 23 to 10 Ω (rppd 20 x 0.5 um, the shortest that the layout
   takes) and rsh2 from 280 to 200 Ω, sizes changed in copies of the routed
   netlist. The noise figure at slow_hot fell to 5.71 dB and the upper edge
   rose to 64.76 GHz, because the upper devices' base network puts less
   noise and less loss at c1. The lower Q of the output network held S22 at
   -10.48 dB at worst. Every row held before the coils were set again.
3. The redrawn grounds with cs1's and cs2's returns (22.5 and 13.2 pH), the
   c2 and c3 branches and the crail and cdec loops logged, on top of 2. With
   the coils moved by the returns' values the band at slow_hot ran from 51.5
   to 63.2 GHz and the span across the corners was 6.3 GHz. rsh1 went from
   200 to 130 Ω (rppd 1.5 x 0.5 um), which widened the span to 8.7 GHz for
   0.18 dB of noise figure at slow_hot, and ``make tune-coils`` then set the
   coils with every binding row held.

The damping of cd1's and cdh's loops is now 10 Ω against 23 Ω before, so K
rests on the short loops. ``make route-sweep`` checks it with 1.5 times every
logged route (Route inductance at the decoupling caps).
