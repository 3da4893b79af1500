* the coils beside the drawn core, written by make tune-coils
* (benches/tune/coils.py) on the extracted core with its logged routes in series
* (build/routed/lna_core.spice). rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value). Each l is the whole series
* inductance, the drawn routes to the core's pins included (Layout of the core,
* Routes in series with the coils).
.subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=234.614p rs=6.0087

* input match
xlb rf1 b1 gnd coil_2pi l=169.511p rs=4.8875
xle e1 gnd gnd coil_2pi l=36.0184p rs=1.1288

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=82.8459p rs=2.5631
xlm m b3 gnd coil_2pi l=22.1642p rs=0.6957

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=94.5422p rs=2.909
.ends lna_coils
