* the coils beside the drawn core; rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value). Each l is the whole series
* inductance, the drawn routes to the core's pins included (doc/layout.rst),
* as make tune-coils sets it.
.subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=304.3p rs=6.1076

* input match
xlb rf1 b1 gnd coil_2pi l=181.5p rs=5.1475
xle e1 gnd gnd coil_2pi l=28.2p rs=0.88465

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=107.7p rs=3.2893
xlm m b3 gnd coil_2pi l=27.4p rs=0.85963

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=106.8p rs=3.2636
.ends lna_coils
