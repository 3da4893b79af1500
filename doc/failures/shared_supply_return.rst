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
through rppd (``rs1``, ``rs2``). With 10 ohm there, 50 pH at ``cdec``,
``cs1`` and ``cs2`` one at a time left K above 15 at fast_cold, but 50 pH at
all of them together still gave K of -0.6. With 20 ohm the same case gives
K of 6.0, at a cost of 0.1 V of headroom for Q2 and Q4. The match was set
again for the new returns, because the loop had added about 1.3 dB of gain at
tt.

The cascode-base decoupling is still sensitive. In trial sweeps with the
supply isolated, K stayed above 1 at fast_cold with 20 pH in series with
``cd1`` and ``cd2`` and fell below 1 from about 30 pH. As a rough estimate,
50 pH in a common-base return brings a negative resistance of about
2 pi fT L, near 80 ohm at an fT of 260 GHz. A damping resistor of about
110 ohm held K above 1 but cut S21 at tt to 14.3 dB. The damping therefore
stays at 15 ohm, and the drawn core must keep the route from ``cd1`` and
``cd2`` to the bases of Q2 and Q4 under 20 pH.
