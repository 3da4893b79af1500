* S-parameters of the unsymmetric pad, port 1 on p1
.include pad_unsym.lib
vp1 n1 0 dc 0 ac 1 portnum 1 z0 50
vp2 n2 0 dc 0 ac 0 portnum 2 z0 50
xpad n1 n2 pad_unsym
.control
set num_threads=1
sp lin 150 1e9 150e9
write sparam.raw S_1_1 S_2_1 S_1_2 S_2_2
set filetype=ascii
write sparam_ascii.raw S_1_1 S_2_1 S_1_2 S_2_2
quit
.endc
.end
