amber-vband model fit, noise and 60 GHz tones on the transistors
.include design/coil_2pi.spice
.include design/lna_coils.spice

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

* 50 ohm source, noisy at the bench temperature
vin src 0 dc 0 ac 1 sin(0 1m 60g 0 0 0)
rsrc src rfin 50

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 out iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rload out 0 50 noisy=0
cmix out 0 30f

.options method=gear reltol=1e-4
.control
set num_threads=1
noise v(out) vin lin 5 58e9 62e9
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum

* available power in dBm; the last 20 periods of each record are read
set appendwrite
foreach pin -40 -27 -24 -21 -18 -15
  let peak = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vin[sin] = [ 0 $&peak 60g 0 0 0 ]
  tran 0.25p 1.2n 0.8n 0.25p
  write tones.raw v(src) v(out)
end
.endc
.end
