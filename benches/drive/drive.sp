amber-vband drive bench
.include design/coil_2pi.spice
.include design/lna_coils.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

* enabled from the start
ven enx 0 {vdd}
ren enx en 1k

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

* available power from 50 ohm is vpk^2 / (8 * 50), vpk the open-circuit peak
.param pin_dbm=-30
.param vpk={sqrt(8 * 50 * 1m * pwr(10, pin_dbm / 10))}
vtone src 0 dc 0 sin(0 {vpk} 60g 0 0 0)
rsrc src rfin 50

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 out iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rload out 0 50
cmix out 0 30f

* the run script saves the collector and emitter of every npn13G2 after this line
.save v(src) v(out)

.options method=gear reltol=1e-4
.control
* longer steps damp the tanks and read the peak Vce low by several mV
* the last 2 ns are measured, after 8 ns of settling
tran 1p 10n 7.5n 0.25p
write drive.raw
.endc
.end
