amber-vband model linearity, one and two tones at 60 GHz
.include model.spice

* two tones 100 MHz apart from one 50 ohm source
vone src mid dc 0 sin(0 1m 60g 0 0 0)
vtwo mid 0 dc 0 sin(0 0 60.1g 0 0 0)
rsrc src rfin 50
nlna rfin out 0 lna_fit
rload out 0 50
cmix out 0 30f

.control
pre_osdi lna.osdi
set num_threads=1

* one tone, available power in dBm
set appendwrite
foreach pin -40 -30 -28 -26 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -8 -6 -4 -2 0
  let peak = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vone[sin] = [ 0 $&peak 60g 0 0 0 ]
  tran 0.25p 1.2n 0.8n 0.25p
  write tones.raw v(src) v(out)
end

* two tones of equal power; one beat period after 2 ns of settling
foreach pin -40 -35 -30
  let peak = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
  alter @vone[sin] = [ 0 $&peak 60g 0 0 0 ]
  alter @vtwo[sin] = [ 0 $&peak 60.1g 0 0 0 ]
  tran 0.2p 12.05n 2n 0.2p
  write twotone.raw v(src) v(out)
end
.endc
.end
