* Unsymmetric resistive pi pad of ideal resistors.
* Shunt 60 ohm at p1, series 40 ohm, shunt 300 ohm at p2.
* In a 50 ohm system S11 is negative (Zin = 34.8 ohm) and S22 positive
* (Zin = 55.0 ohm), so a swap of the ports or a sign error shows.
.subckt pad_unsym p1 p2
r1 p1 0 60
r2 p1 p2 40
r3 p2 0 300
.ends pad_unsym
