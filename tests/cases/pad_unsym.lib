* in 50 ohm s11 is negative (34.8 ohm) and s22 positive (55.0 ohm), so a swap
* of the ports or a sign error shows
.subckt pad_unsym p1 p2
r1 p1 0 60
r2 p1 p2 40
r3 p2 0 300
.ends pad_unsym
