.subckt pad10 p1 p2
.param kv={sqrt(10)}
.param rsh={50*(kv+1)/(kv-1)}
.param rse={50*(kv*kv-1)/(2*kv)}
r1 p1 0 {rsh}
r2 p1 p2 {rse}
r3 p2 0 {rsh}
.ends pad10
