* the ip: the drawn core with the coils beside it
.subckt lna_top rfin rfout iref en gain vcc gnd
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 gnd lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd lna_coils
.ends lna_top
