* Non-reciprocal two-port of ideal elements
* s21 and s12 differ, so a mix-up of the two shows, and k and |delta| vary
* with frequency
vp1 n1 0 dc 0 ac 1 portnum 1 z0 50
vp2 n2 0 dc 0 ac 0 portnum 2 z0 50
r1 n1 0 100
r2 n2 0 200
c2 n2 0 50f
rf n1 n2 1k
cf n1 n2 5f
g1 n2 0 n1 0 40m
.control
set num_threads=1
sp lin 150 1e9 150e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
