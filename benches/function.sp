amber-vband function bench
.include design/coil_2pi.spice
.include design/lna_coils.spice

* 1 tohm from every node moves no figure, and lets the operating point of the
* core with its routes converge where ngspice's stepping alone can fail
.options rshunt=1e12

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

* -40 dBm available from 50 ohm is 6.32 mV peak open circuit
vtone src 0 dc 0 sin(0 6.325m 60g 0 0 0)
rsrc src rfin 50

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 out iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rload out 0 50
cmix out 0 30f

.save v(src) v(out) i(vsup)
.options method=gear reltol=1e-4
.control
tran 0.25p 40n 37n 0.25p
write function.raw v(src) v(out) i(vsup)
.endc
.end
