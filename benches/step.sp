amber-vband gain step bench
.include design/coil_2pi.spice
.include design/lna_coils.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

ven enx 0 {vdd}
ren enx en 1k

* high gain first, then low gain by alterparam
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
cmix rfout 0 30f

vin rfin 0 dc 0 ac 1 portnum=1 z0=50
vout rfout 0 dc 0 ac 0 portnum=2 z0=50

.control
* 59, 60 and 61 GHz, so that 60 GHz is a point of the sweep
sp lin 3 59e9 61e9 0
let s21_db = db(S_2_1)
meas sp s21_high_db find s21_db at=60e9
* kept in a variable, because reset starts a new plot
set high = $&s21_high_db

alterparam gain_high=0
reset
sp lin 3 59e9 61e9 0
let s21_db = db(S_2_1)
meas sp s21_low_db find s21_db at=60e9

let step = $high - s21_low_db
echo "step_db = $&step"
.endc
.end
