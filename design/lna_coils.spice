* the coils beside the drawn core, written by make tune-coils (benches/tune/coils.py)
* on build/extracted/lna_core.spice. rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value). Each l is the whole series
* inductance, the drawn routes to the core's pins included (Layout of the core,
* Routes in series with the coils).
.subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=289.2p rs=6.2124

* input match
xlb rf1 b1 gnd coil_2pi l=154.267p rs=4.5296
xle e1 gnd gnd coil_2pi l=36.2199p rs=1.1351

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=104.493p rs=3.1976
xlm m b3 gnd coil_2pi l=22.1574p rs=0.69549

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=106.947p rs=3.2678
.ends lna_coils
