* Matched 10 dB resistive pi pad for 50 ohm, values from the closed form
* shunt = z0 (k + 1) / (k - 1), series = z0 (k^2 - 1) / (2 k), k = sqrt(10).
.subckt pad10 p1 p2
.param kv={sqrt(10)}
.param rsh={50*(kv+1)/(kv-1)}
.param rse={50*(kv*kv-1)/(2*kv)}
r1 p1 0 {rsh}
r2 p1 p2 {rse}
r3 p2 0 {rsh}
.ends pad10
