amber-vband route-inductance impedance probe at c1, c2 and c3
.include design/coil_2pi.spice
.include design/lna_coils.spice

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

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rin rfin 0 50
rl rfout 0 50
cmix rfout 0 30f

* 1 A probes, one driven at a time, so the node voltage is the impedance
iprobe1 0 xcore.xs1.c1 dc 0 ac 1
iprobe2 0 c2 dc 0 ac 0
iprobe3 0 xcore.xs2.c3 dc 0 ac 0

.options sparse

.control
set num_threads=1
ac lin 1197 1e9 300e9
write probe_c1.raw v(xcore.xs1.c1)
alter @iprobe1[acmag]=0
alter @iprobe2[acmag]=1
ac lin 1197 1e9 300e9
write probe_c2.raw v(c2)
alter @iprobe2[acmag]=0
alter @iprobe3[acmag]=1
ac lin 1197 1e9 300e9
write probe_c3.raw v(xcore.xs2.c3)
.endc
.end
