amber-vband enable bench
.include design/coil_2pi.spice
.include design/lna_coils.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

* enable rises at 1 ns through 1 kohm with a 100 ps edge
ven enx 0 pwl(0 0 1n 0 1.1n {vdd})
ren enx en 1k

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

rsrc rfin 0 50
* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 out iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rload out 0 50
cmix out 0 30f

* an oscillation at a cascode's middle node need not show at the ports, so
* the middle nodes are watched too, stepped finely enough for 300 GHz
.save v(xcore.xs1.c1) v(xcore.xs2.c3) v(out)
.options method=trap reltol=1e-4
.control
tran 0.25p 40n 37n 0.25p
let c1 = v(xcore.xs1.c1)
let c3 = v(xcore.xs2.c3)
write enable.raw c1 c3 v(out)
.endc
.end
