Bias spread
===========

The bias is a PMOS mirror from IREF into two 4:1 npn13G2 mirrors (Q5 for Q1,
Q6 for Q3). Each cascode base comes from an rppd divider onto a diode, so the
lower HBT's collector-emitter voltage is rho (VCC - Vbe) with rho about 0.8,
whatever EN does. ``make bias-spread`` runs the ``bias`` testbench over 20
fixed-seed mismatch samples at tt, and at VCC of 2.0, 2.1 and 2.2 V at every
corner. The figures below come from the schematic netlists with their
estimated wire loads, made before the core was drawn. The target now
simulates the extracted core and has not been run on it; the sign-off's own
``bias`` figures on the extracted core are in the README.

Supply
------

========== ====== ============= ============== ========== =============
Corner     VCC    Largest Vce   Least lower    Supply     Ic(Q1)/Ic(Q5)
           (V)    (V)           Vce (V)        (mA)
========== ====== ============= ============== ========== =============
tt         2.0    1.068         0.884          12.75      3.990
tt         2.2    1.224         1.044          12.93      4.044
slow_cold  2.0    1.062         0.841          12.72      3.983
slow_cold  2.2    1.178         1.001          12.86      4.019
slow_hot   2.0    1.127         0.883          12.27      3.997
slow_hot   2.2    1.283         1.044          12.32      4.023
fast_cold  2.0    1.051         0.875          12.99      3.968
fast_cold  2.2    1.173         1.035          13.31      4.060
fast_hot   2.0    1.122         0.936          12.82      4.023
fast_hot   2.2    1.278         1.095          13.04      4.096
========== ====== ============= ============== ========== =============

The largest Vce is that of Q1 or Q3 with EN low, when each cascode carries
only the trickle current of ``rk1`` and ``rk2``. The least lower Vce is taken
with EN high and falls with VCC, so slow_cold at 2.0 V sets it.

Mismatch
--------

Over 20 samples at tt the largest Vce is 1.140 to 1.158 V and the least lower
Vce 0.942 to 0.974 V. The supply current spreads from 12.19 to 14.97 mA
(sigma 0.75 mA), and Ic(Q1)/Ic(Q5) from 3.47 to 5.01 (sigma 0.38), with
Ic(Q3)/Ic(Q6) from 3.49 to 5.42. The small mirror devices (Q5 and Q6 at
Nx = 2, the IREF PMOS diode) set this spread. The supply-current row is held
at tt without mismatch, but the worst sample lies 0.03 mA under its 15 mA
limit, and S21 over the same samples stays above 20.8 dB.
