amber-vband stage 1, s-parameters and noise parameters
* the deck runs from its run folder build/friis/<run>, so paths go up three levels
.include setup.inc
.include coils.inc
.include ../../../design/coil_2pi.spice
.include ../../../build/netlist/lna_stage1.spice
.include ../../../build/netlist/lna_bias.spice
.include ../../../build/netlist/lna_gain.spice

* supply, reference sink and enable
vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2
iref iref 0 100u
riref iref 0 5meg
ciref iref 0 0.2p
ven enx 0 {vdd}
ren enx en 1k

* bias, vb2 is left open because only stage 2 uses it
xbias iref en vb1 vb2 vcc 0 lna_bias

* gain switch in high gain
vgain gainx 0 {vdd}
rgain gainx gain 1k
xgain gain casbd_hg casbd_lg vcc 0 lna_gain

* ports behind ideal dc blocks
vp1 p1 0 dc 0 ac 1 portnum=1 z0=50
cp1 p1 b1 1
cp2 c2 p2 1
vp2 p2 0 dc 0 ac 0 portnum=2 z0=50

* cascode with emitter and load coils
xs1 b1 e1 c2 vb1 vcc vs1 casbd_hg casbd_lg 0 lna_stage1
xle e1 0 0 coil_2pi l={le_l} rs={le_rs}
xlc1 c2 vs1 0 coil_2pi l={lc1_l} rs={lc1_rs}

* klu returns wrong noise parameters from the .sp analysis, so sparse is set
.options sparse

.control
set num_threads=1
sp lin 13 54e9 66e9 1
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2 NFmin Rn SOpt NF
.endc
.end
