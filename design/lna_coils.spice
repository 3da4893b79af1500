* the coils beside the drawn core, written by make tune-coils (benches/tune/coils.py)
* on build/routed/lna_core.spice. rs sets the whole model's Q to 12 at 60 GHz
* (python3 -m vband.coil gives rs for a value). Each l is the whole series
* inductance, the drawn routes to the core's pins included (Layout of the core,
* Routes in series with the coils).
.subckt lna_coils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 gnd

* esd shunt, also tunes out the pad and cin's bottom plate
xlesd rfin gnd gnd coil_2pi l=275.964p rs=6.2417

* input match
xlb rf1 b1 gnd coil_2pi l=170.664p rs=4.9133
xle e1 gnd gnd coil_2pi l=31.7734p rs=0.99633

* stage 1 load and interstage
xlc1 c2 vs1 gnd coil_2pi l=78.703p rs=2.4391
xlm m b3 gnd coil_2pi l=23.5404p rs=0.73881

* stage 2 load
xlc2 c4 vs2 gnd coil_2pi l=93.7866p rs=2.8869
.ends lna_coils
