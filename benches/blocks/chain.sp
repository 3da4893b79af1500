amber-vband whole chain, s-parameters and noise parameters
* the deck runs from its run folder build/friis/<run>, so paths go up three levels
.include setup.inc
.include ../../../design/coil_2pi.spice
.include ../../../build/netlist/lna_rfin.spice
.include ../../../build/netlist/lna_stage1.spice
.include ../../../build/netlist/lna_stage2.spice
.include ../../../build/netlist/lna_bias.spice
.include ../../../build/netlist/lna_gain.spice
.include ../../../design/lna_core.spice
.include ../../../design/lna_coils.spice
.include ../../../design/lna_top.spice

* supply, reference sink and enable
vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2
iref iref 0 100u
riref iref 0 5meg
ciref iref 0 0.2p
ven enx 0 {vdd}
ren enx en 1k

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

xdut rfin rfout iref en gain vcc 0 lna_top
cload rfout 0 30f

* ports
vp1 rfin 0 dc 0 ac 1 portnum=1 z0=50
vp2 rfout 0 dc 0 ac 0 portnum=2 z0=50

* klu returns wrong noise parameters from the .sp analysis, so sparse is set
.options sparse

.control
set num_threads=1
sp lin 13 54e9 66e9 1
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2 NFmin Rn SOpt NF
.endc
.end
