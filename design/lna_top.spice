* coils sit outside the drawn core; rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value)
.subckt lna_top rfin rfout iref en vcc gnd
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en vcc vs1 vs2 gnd lna_core

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=282p rs=6.2353

* input match
xlb rf1 b1 gnd coil_2pi l=196p rs=5.4332
xle e1 gnd gnd coil_2pi l=32.6p rs=1.0221

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=90.6p rs=2.7932
xlm m b3 gnd coil_2pi l=41.8p rs=1.3088

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=106p rs=3.2408
.ends lna_top
