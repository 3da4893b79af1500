amber-vband input network, s-parameters and noise parameters
* the deck runs from its run folder build/friis/<run>, so paths go up three levels
.include setup.inc
.include coils.inc
.include ../../../design/coil_2pi.spice
.include ../../../build/netlist/lna_rfin.spice

* ports behind ideal dc blocks
vp1 p1 0 dc 0 ac 1 portnum=1 z0=50
cp1 p1 rfin 1
cp2 b1 p2 1
vp2 p2 0 dc 0 ac 0 portnum=2 z0=50

* pad, esd coil, dc block and base coil
xrfin rfin rf1 0 lna_rfin
xlesd rfin 0 0 coil_2pi l={lesd_l} rs={lesd_rs}
xlb rf1 b1 0 coil_2pi l={lb_l} rs={lb_rs}

* klu returns wrong noise parameters from the .sp analysis, so sparse is set
.options sparse

.control
set num_threads=1
sp lin 13 54e9 66e9 1
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2 NFmin Rn SOpt NF
.endc
.end
