* Series RLC between the ports, a band-pass at 60 GHz
.param rser=5 lser=1n
.param w0={2*3.141592653589793*60e9}
.param cser={1/(w0*w0*lser)}
vp1 n1 0 dc 0 ac 1 portnum 1 z0 50
vp2 n2 0 dc 0 ac 0 portnum 2 z0 50
r1 n1 a {rser}
l1 a b {lser}
c1 b n2 {cser}
.control
set num_threads=1
sp lin 1491 1e9 150e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
