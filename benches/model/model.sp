amber-vband model, fitted at the corner
.include model.spice

* s-parameters, with the mixer's input at the output
vin1 rfin1 0 dc 0 ac 1 portnum=1 z0=50
vout1 rfout1 0 dc 0 ac 0 portnum=2 z0=50
nport rfin1 rfout1 0 lna_fit
cmix1 rfout1 0 30f

* noise and tones from a 50 ohm source
vin src 0 dc 0 ac 1 sin(0 1m 60g 0 0 0)
rsrc src rfin 50
ndrive rfin out 0 lna_fit
rload out 0 50 noisy=0
cmix out 0 30f

.control
pre_osdi lna.osdi
set num_threads=1
sp lin 81 50e9 70e9 0
write model_sparam.raw S_1_1 S_2_1 S_1_2 S_2_2

noise v(out) vin lin 5 58e9 62e9
setplot noise1
write model_noise.raw onoise_spectrum inoise_spectrum

set appendwrite
foreach pin -40 -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4
  let peak = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vin[sin] = [ 0 $&peak 60g 0 0 0 ]
  tran 0.25p 1.2n 0.8n 0.25p
  write model_tones.raw v(src) v(out)
end
.endc
.end
