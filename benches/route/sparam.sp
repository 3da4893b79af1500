amber-vband route-inductance s-parameter bench
* the deck runs from build/route/<run>, which holds the variant leaves
.include setup.inc
.include ../../../design/coil_2pi.spice
.include lna_rfin.spice
.include lna_stage1.spice
.include lna_stage2.spice
.include lna_bias.spice
.include ../../../design/lna_core.spice
.include ../../../design/lna_top.spice

* supply, reference sink and enable
vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2
vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p
ven enx 0 {vdd}
ren enx en 1k

xdut rfin rfout iref en vcc 0 lna_top
cmix rfout 0 30f

* ports
vin rfin 0 dc 0 ac 1 portnum=1 z0=50
vout rfout 0 dc 0 ac 0 portnum=2 z0=50

.options sparse

.control
set num_threads=1
sp lin 597 1e9 150e9 0
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
