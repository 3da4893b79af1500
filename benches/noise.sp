amber-vband noise bench
.include design/coil_2pi.spice
.include design/lna_core.spice
.include design/lna_top.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

ven enx 0 {vdd}
ren enx en 1k

* 50 ohm source, noisy at the bench temperature
vin src 0 dc 0 ac 1
rsrc src rfin 50

xdut rfin rfout iref en vcc 0 lna_top
rload rfout 0 50 noisy=0
cmix rfout 0 30f

.control
noise v(rfout) vin lin 25 54e9 66e9
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
.endc
.end
