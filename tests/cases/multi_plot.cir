* Three analyses of an R-C low-pass written as one raw file of three plots
vin in 0 dc 1 ac 1 pulse(0 1 0 1n 1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
op
ac dec 5 1e6 1e10
tran 0.1n 10n
write multi.raw op1.v(out) ac1.v(out) tran1.v(out)
set filetype=ascii
write multi_ascii.raw op1.v(out) ac1.v(out) tran1.v(out)
quit
.endc
.end
