Shared supply return of the load coils
======================================

Lc1 and Lc2 first returned to the common VCC node, which the bias leaf
decouples with ``cdec``. ``make route-sweep`` puts a route inductance in
series with every decoupling cap. With 20 pH at ``cdec`` alone, K fell to
-9.1 at fast_cold, and the enable-edge transient with 20 pH at every cap
oscillated with 0.8 V peak-to-peak at c3. The VCC node then carries the
signal currents of both load coils, so the output of stage 2 feeds back into
stage 1. The Friis block runs showed the same path as 0.6 dB more gain in the
whole chain than in the cascade of its blocks.

Each stage now returns its load coil and its shunt resistor to a local node
(vs1, vs2) with its own 1.36 pF cap_cmim (``cs1``, ``cs2``), fed from VCC
through 10 ohm of rppd (``rs1``, ``rs2``). In trial sweeps of this circuit
before the match was set again, 50 pH at ``cdec`` alone, or at ``cs1`` and
``cs2`` together, left K above 20 at fast_cold. The match was set again for the new
returns, because the loop had added about 1.3 dB of gain at tt.

The cascode-base decoupling is still sensitive. With the supply isolated, K
stays above 1 at fast_cold with 20 pH in series with ``cd1`` and ``cd2``, and
falls below 1 near 150 GHz from 30 pH. At fT of about 260 GHz, 50 pH in a
common-base return gives a negative resistance near 80 ohm, which a damping
resistor of 15 to 40 ohm cannot cancel. The drawn core must therefore keep
the route from ``cd1`` and ``cd2`` to the bases of Q2 and Q4 under 20 pH.
