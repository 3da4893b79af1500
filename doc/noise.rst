Resistor noise in .noise
========================

The noise figure row is read from ngspice's ``.noise``, so a resistor model
that made no thermal noise would flatter it. The kit's rhigh and rppd are
r3_cmc devices loaded through OSDI. ``make noise-resistors`` runs
``benches/checks/noise_resistors.py``, which checks them twice at tt, 27 C and
60 GHz.

A lone resistor fed by a noiseless current source must show an open-circuit
noise density of sqrt(4kT Re Z), where Z is its impedance at the same
frequency. The body capacitance of the long rppd shunts it at 60 GHz, so Re Z
is far below its DC value.

========  ==========  =================  =================  =====================
Resistor  R DC (Ω)    Re Z, 60 GHz (Ω)   ngspice (nV/√Hz)   sqrt(4kT Re Z) (nV/√Hz)
========  ==========  =================  =================  =====================
rhigh     2525.2      2446.8             6.369              6.369
rppd      10397.8     693.9              3.392              3.392
========  ==========  =================  =================  =====================

The same script runs ``benches/noise.sp`` with per-device contributions and
lists the body thermal noise of every rhigh and rppd in the LNA at its output.
Every one is above zero. The largest share of the output noise power comes
from stage 1. The table below is from its run of 2026-12-23 at commit
``a2cb234497`` at tt in high gain, on the schematic netlist of the leaves,
which has no layout parasitics and no routes (the drawn core's budget is in
Noise budget of the drawn core).

=====================  =====================  ============================
Instance               Body thermal (nV/√Hz)  Share of output noise power
=====================  =====================  ============================
xs1.xrsh1 (shunt)      0.6725                 3.50 %
xs1.xrb1 (4.7k feed)   0.3736                 1.08 %
xs1.xrdh (damping)     0.3412                 0.902 %
xs2.xrsh2 (shunt)      0.2578                 0.515 %
xs2.xrd2 (damping)     0.2064                 0.330 %
xs1.xrdl (damping)     0.1394                 0.150 %
xs1.xrd1 (damping)     0.1282                 0.127 %
xs1.xrs1 (supply)      0.1263                 0.124 %
xs2.xrb2 (feed)        0.1261                 0.123 %
xs2.xrs2 (supply)      0.0525                 0.021 %
=====================  =====================  ============================

The bias resistors (rb5, rb6, re5a to re5c, rk1, rk2) and the divider
resistors each contribute less than 1e-5 of the output noise power. The
script fails if a resistor is silent or off its 4kT Re Z by more than 5 %.
