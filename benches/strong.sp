amber-vband strong-signal bench
.include design/coil_2pi.spice
.include design/lna_coils.spice

vsup vs 0 {vdd}
lsup vs vsr 0.5n
rsup vsr vcc 0.2

vpin iref irefs 0
iref irefs 0 100u
riref irefs 0 5meg
ciref irefs 0 0.2p

* enabled from the start
ven enx 0 {vdd}
ren enx en 1k

* gain high (1) or low (0), driven like en; the strong-signal rows run it low
.param gain_high=1
vgain gainx 0 {gain_high*vdd}
rgain gainx gain 1k

* -40 dBm available until 4 ns, then -15 dBm. The second source starts after
* a whole number of periods, in phase with the first, and adds the difference
* of the open-circuit peaks, vpk^2 / (8 * 50) being the available power.
.param weak_dbm=-40 strong_dbm=-15
.param weak_vpk={sqrt(8 * 50 * 1m * pwr(10, weak_dbm / 10))}
.param strong_vpk={sqrt(8 * 50 * 1m * pwr(10, strong_dbm / 10))}
vweak src tone 0 sin(0 {weak_vpk} 60g 0 0 0)
vstrong tone 0 0 sin(0 {strong_vpk - weak_vpk} 60g 4n 0 0)
rsrc src rfin 50

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 out iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rload out 0 50
cmix out 0 30f

.save v(src) v(out)
* collector and emitter of every npn13G2
.save v(xcore.xs1.c1) v(e1) v(c2) v(xcore.xs1.dio1)
.save v(xcore.xs1.vdump) v(xcore.xgain.park)
.save v(xcore.xs2.c3) v(c4) v(xcore.xs2.dio2)
.save v(xcore.vb1) v(xcore.xbias.e5) v(xcore.vb2)

.options method=gear reltol=1e-4
.control
* the gain settles within 2 ns of each power step and then drifts by under
* 1 mdB a nanosecond as the HBTs warm
tran 0.25p 20n 0 0.25p
write strong.raw v(src) v(out)

* collector-emitter voltage of every npn13G2 over the -15 dBm record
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
meas tran m_q1 max vce_q1 from=4n to=20n
meas tran m_q2a max vce_q2a from=4n to=20n
meas tran m_qs max vce_qs from=4n to=20n
meas tran m_q3 max vce_q3 from=4n to=20n
meas tran m_q4 max vce_q4 from=4n to=20n
meas tran m_q5 max vce_q5 from=4n to=20n
meas tran m_q6 max vce_q6 from=4n to=20n
meas tran m_d1 max vce_d1 from=4n to=20n
meas tran m_d2 max vce_d2 from=4n to=20n
meas tran m_dg max vce_dg from=4n to=20n
compose vce_each values $&m_q1 $&m_q2a $&m_qs $&m_q3 $&m_q4 $&m_q5 $&m_q6 $&m_d1 $&m_d2 $&m_dg
let vce_all = vecmax(vce_each)
echo "vce_max_v = $&vce_all"
.endc
.end
