amber-vband core bias bench, coils as their series resistance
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

* gain high (1) or low (0), driven like en
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core

* the coil models, which are their series resistance at dc
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rl rfout 0 50

.save i(vsup) v(xcore.xs1.c1) v(e1) v(c2) v(xcore.xs2.c3) v(c4)
.save v(xcore.vb1) v(xcore.xbias.e5) v(xcore.vb2) v(xcore.xs1.dio1) v(xcore.xs2.dio2)
.save v(xcore.xs1.vdump) v(xcore.xgain.park)
.options method=gear reltol=1e-4
.control
tran 10p 20n

let vce_q1 = v(xcore.xs1.c1) - v(e1)
* q2b shares q2a's collector and emitter
let vce_q2a = v(c2) - v(xcore.xs1.c1)
let vce_qs = v(xcore.xs1.vdump) - v(xcore.xs1.c1)
let vce_q3 = v(xcore.xs2.c3)
let vce_q4 = v(c4) - v(xcore.xs2.c3)
let vce_q5 = v(xcore.vb1) - v(xcore.xbias.e5)
let vce_q6 = v(xcore.vb2)
let vce_d1 = v(xcore.xs1.dio1)
let vce_d2 = v(xcore.xs2.dio2)
let vce_dg = v(xcore.xgain.park)
meas tran m_q1 avg vce_q1 from=15n to=20n
meas tran m_q2a avg vce_q2a from=15n to=20n
meas tran m_qs avg vce_qs from=15n to=20n
meas tran m_q3 avg vce_q3 from=15n to=20n
meas tran m_q4 avg vce_q4 from=15n to=20n
meas tran m_q5 avg vce_q5 from=15n to=20n
meas tran m_q6 avg vce_q6 from=15n to=20n
meas tran m_d1 avg vce_d1 from=15n to=20n
meas tran m_d2 avg vce_d2 from=15n to=20n
meas tran m_dg avg vce_dg from=15n to=20n
compose vce_each values $&m_q1 $&m_q2a $&m_qs $&m_q3 $&m_q4 $&m_q5 $&m_q6 $&m_d1 $&m_d2 $&m_dg
let vce_all = vecmax(vce_each)
echo "vce_max_v = $&vce_all"
meas tran idd avg i(vsup) from=15n to=20n
let idd_on = -idd*1000
echo "idd_ma = $&idd_on"
.endc
.end
