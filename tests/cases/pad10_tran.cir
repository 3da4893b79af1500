* 60 GHz tone through the matched 10 dB pad and a series 100 pH coil
* pad and source act as 50 ohm behind vsrc/sqrt(10), so the transducer gain
* is -10 dB + 20 log10(100 / |100 + j w 100p|) = -10.5772 dB at 60 GHz
.include pad10.lib
vsrc src 0 dc 0 sin(0 0.1 60e9)
rs src in 50
xpad in mid pad10
lser mid out 100p
rl out 0 50
.control
set num_threads=1
tran 0.25p 600p
write function.raw v(src) v(out)
quit
.endc
.end
