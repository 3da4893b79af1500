* symmetric 2-pi coil model, Q set by rs at 60 GHz
* oxide capacitance 0.03 fF per pH, split 1:2:1 and returned through 100 ohm
.subckt coil_2pi a b gnd l=100p rs=1
.param cox={0.03e-15*l/1e-12}

r1 a a1 {rs/2}
l1 a1 m {l/2}
l2 m b1 {l/2}
r2 b1 b {rs/2}

ca a sa {cox/4}
rsa sa gnd 100
cm m sm {cox/2}
rsm sm gnd 100
cb b sb {cox/4}
rsb sb gnd 100
.ends coil_2pi
