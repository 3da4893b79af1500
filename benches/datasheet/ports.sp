amber-vband port levels
.include design/coil_2pi.spice
.include design/lna_coils.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

* reference sink with its finite output impedance
vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

* enable low 20 ns, high 20 to 200 ns, low again from 200 ns
ven enx 0 pwl(0 0 20n 0 20.1n {vdd} 200n {vdd} 200.1n 0)
ren enx en 1k

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rin rfin 0 50
rl rfout 0 50
cmix rfout 0 30f

.save i(vsup) i(ven) v(iref) v(en) v(vcc)

.options method=gear reltol=1e-4
.control
tran 10p 350n

* each level is averaged over the last 20 ns of its phase, and over the 20 ns
* before that, so that the run shows whether it has settled
meas tran iref_high avg v(iref) from=180n to=200n
meas tran iref_high_early avg v(iref) from=160n to=180n
meas tran idd_high avg i(vsup) from=180n to=200n
meas tran idd_high_early avg i(vsup) from=160n to=180n
meas tran ien_high avg i(ven) from=180n to=200n
meas tran ien_high_early avg i(ven) from=160n to=180n
meas tran idd_low avg i(vsup) from=330n to=350n
meas tran idd_low_early avg i(vsup) from=310n to=330n
meas tran iref_low avg v(iref) from=330n to=350n
meas tran en_high avg v(en) from=180n to=200n
meas tran en_low avg v(en) from=330n to=350n

* currents into the core, so the signs of the sources are turned
let iref_v = iref_high
let iref_early_v = iref_high_early
let idd_on = -idd_high*1000
let idd_on_early = -idd_high_early*1000
let idd_off = -idd_low*1000
let idd_off_early = -idd_low_early*1000
let ien_on = -ien_high*1e9
let ien_on_early = -ien_high_early*1e9
let iref_off_v = iref_low
let en_on = en_high
let en_off = en_low
echo "iref_v = $&iref_v"
echo "iref_early_v = $&iref_early_v"
echo "idd_en_high_ma = $&idd_on"
echo "idd_en_high_early_ma = $&idd_on_early"
echo "idd_en_low_ma = $&idd_off"
echo "idd_en_low_early_ma = $&idd_off_early"
echo "ien_high_na = $&ien_on"
echo "ien_high_early_na = $&ien_on_early"
echo "iref_en_low_v = $&iref_off_v"
echo "en_high_v = $&en_on"
echo "en_low_v = $&en_off"
.endc
.end
