* the coils beside the drawn core; rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value)
.subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=287p rs=6.2212

* input match
xlb rf1 b1 gnd coil_2pi l=198p rs=5.47
xle e1 gnd gnd coil_2pi l=31.4p rs=0.98467

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=94p rs=2.8931
xlm m b3 gnd coil_2pi l=34.1p rs=1.069

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=138p rs=4.1186
.ends lna_coils
