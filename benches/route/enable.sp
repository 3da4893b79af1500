amber-vband route-inductance enable-edge bench
* the deck runs from build/route/<run>, which holds the variant leaves
.include setup.inc
.include ../../../design/coil_2pi.spice
.include lna_rfin.spice
.include lna_stage1.spice
.include lna_stage2.spice
.include lna_bias.spice
.include ../../../design/lna_core.spice
.include ../../../design/lna_top.spice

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

xdut rfin rfout iref en vcc 0 lna_top
rin rfin 0 50
rl rfout 0 50
cmix rfout 0 30f

.save v(xdut.xcore.xs1.c1) v(xdut.xcore.xs2.c3) v(rfout)

* trapezoidal integration is kept because gear damps a ring near 300 GHz
* at this step and could hide it
.options sparse

.control
set num_threads=1
tran 0.1p 36n 0 0.2p
write enable.raw v(xdut.xcore.xs1.c1) v(xdut.xcore.xs2.c3) v(rfout)
.endc
.end
