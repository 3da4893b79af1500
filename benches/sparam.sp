amber-vband s-parameter bench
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

ven enx 0 {vdd}
ren enx en 1k

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
cmix rfout 0 30f

vin rfin 0 dc 0 ac 1 portnum=1 z0=50
vout rfout 0 dc 0 ac 0 portnum=2 z0=50

.control
sp lin 597 1e9 150e9 0
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
