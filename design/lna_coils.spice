* the coils beside the drawn core; rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value). Each l is the whole series
* inductance, the drawn routes to the core's pins included (doc/layout.rst).
.subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=299.6p rs=6.1488

* input match
xlb rf1 b1 gnd coil_2pi l=176.4p rs=5.0393
xle e1 gnd gnd coil_2pi l=30.8p rs=0.96593

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=108.3p rs=3.3064
xlm m b3 gnd coil_2pi l=29.3p rs=0.91905

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=106.7p rs=3.2608
.ends lna_coils
