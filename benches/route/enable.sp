amber-vband route-inductance enable-edge bench
.include design/coil_2pi.spice
.include design/lna_coils.spice

* supply and reference sink
vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2
vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

* enable low, rising at 1 ns
ven enx 0 pwl(0 0 1n 0 1.1n {vdd})
ren enx en 1k

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rin rfin 0 50
rl rfout 0 50
cmix rfout 0 30f

.save v(xcore.xs1.c1) v(xcore.xs2.c3) v(rfout)

* trapezoidal integration is kept because gear damps a ring near 300 GHz
* at this step and could hide it
.options sparse

.control
set num_threads=1
tran 0.1p 36n 0 0.2p
write enable.raw v(xcore.xs1.c1) v(xcore.xs2.c3) v(rfout)
.endc
.end
