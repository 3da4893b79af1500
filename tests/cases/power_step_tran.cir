* 60 GHz tone from -40 dBm to -15 dBm available at 4 ns into a matched load,
* then through a gain of 2 that halves at 4 ns: the transducer gain is
* 20 log10(2) = 6.0206 dB before the step and 0 dB after it
vweak src tone 0 sin(0 0.006324555320336759 60e9 0 0 0)
vstrong tone 0 0 sin(0 0.10614370971773306 60e9 4e-9 0 0)
rs src in 50
rl in 0 50
bout out 0 v = 2 * v(in) * (time < 4e-9 ? 1 : 0.5)
rout out 0 50
.control
set num_threads=1
tran 0.25p 4.5n
write strong.raw v(src) v(out)
quit
.endc
.end
