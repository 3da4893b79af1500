* Noise of the matched 10 dB pad at 85 C, 50 ohm source, noiseless load
.include pad10.lib
.temp 85
vin src 0 dc 0 ac 1
rs src in 50
xpad in out pad10
rl out 0 50 noisy=0
.noise v(out) vin lin 41 40e9 80e9
.control
set num_threads=1
run
setplot noise1
write noise.raw onoise_spectrum inoise_spectrum
quit
.endc
.end
