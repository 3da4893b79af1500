amber-vband stage 2, s-parameters and noise parameters
* the deck runs from its run folder build/friis/<run>, so paths go up three levels
.include setup.inc
.include coils.inc
.include ../../../design/coil_2pi.spice
.include ../../../build/netlist/lna_stage2.spice
.include ../../../build/netlist/lna_bias.spice

* supply, reference sink and enable
vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2
iref iref 0 100u
riref iref 0 5meg
ciref iref 0 0.2p
ven enx 0 {vdd}
ren enx en 1k

* bias, vb1 is left open because only stage 1 uses it
xbias iref en vb1 vb2 vcc 0 lna_bias

* ports behind ideal dc blocks, the load is 50 ohm with 30 fF across it
vp1 p1 0 dc 0 ac 1 portnum=1 z0=50
cp1 p1 c2 1
cp2 rfout p2 1
vp2 p2 0 dc 0 ac 0 portnum=2 z0=50
cload rfout 0 30f

* c2 and rfout have no dc path inside this block, so 1 H chokes hold them
* at the levels they have in the chain (vcc through lc1, 0 V at the load)
lchoke2 c2 vcc 1
lchokeout rfout 0 1

* interstage, cascode, load coil and output block
xs2 c2 m b3 c4 rfout vb2 vcc vs2 0 lna_stage2
xlm m b3 0 coil_2pi l={lm_l} rs={lm_rs}
xlc2 c4 vs2 0 coil_2pi l={lc2_l} rs={lc2_rs}

* klu returns wrong noise parameters from the .sp analysis, so sparse is set
.options sparse

.control
set num_threads=1
sp lin 13 54e9 66e9 1
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2 NFmin Rn SOpt NF
.endc
.end
