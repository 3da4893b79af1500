amber-vband switching thresholds of GAIN and EN
.include design/coil_2pi.spice
.include design/lna_coils.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

* reference sink with its finite output impedance
vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

* each pin is driven through 1 kohm from a fraction of VCC, so that one
* sweep from 0 to 1 covers 0 V to VCC at every corner
ven enlevel 0 1
een enx 0 enlevel 0 {vdd}
ren enx en 1k

.param gain_high=1
vgain gainlevel 0 {gain_high}
egain gainx 0 gainlevel 0 {vdd}
rgain gainx gain 1k

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rin rfin 0 50
rl rfout 0 50
cmix rfout 0 30f

.save i(vsup) v(gain) v(en) v(xcore.xs1.casb_hg) v(xcore.xs1.casb_lg)
.save @q.xcore.xs1.xq2a.qnpn13g2[ic] @q.xcore.xs1.xq2b.qnpn13g2[ic]
.save @q.xcore.xs1.xqs.qnpn13g2[ic]

.options method=gear reltol=1e-4
.control
* GAIN up and down with EN high, then EN up and down with GAIN high
dc vgain 0 1 0.5m
write gain_up.raw
dc vgain 1 0 -0.5m
write gain_down.raw
dc ven 0 1 0.5m
write en_up.raw
dc ven 1 0 -0.5m
write en_down.raw
.endc
.end
