Enable switch in series with the mirror
=======================================

The first bias leaf gated each PMOS mirror output with an HV NMOS in series
(gate on EN, source on VB1 or VB2). With EN at 2.1 V and the source near
0.85 V the NMOS had only 1.25 V of gate drive. It dropped about 1 V, the mirror
output fell into triode at 0.21 V across it, and the supply current came out
at 7.6 mA instead of about 12.4 mA in a DC trial of the whole LNA at tt.

The switch now sits on the mirror's gate line. ``mn0`` passes the IREF diode's
gate voltage when EN is high and ``mp3`` pulls the gate line to VCC when EN is
low, so the output devices see the full headroom and the reference diode keeps
conducting the bench's 100 uA in either state.
