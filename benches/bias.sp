amber-vband bias bench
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

* enable low 10 ns, high 10 to 160 ns, low again from 160 ns. The supply
* current still rises 0.2 mA from 40 to 100 ns after the edge, as the HBTs
* heat, so each state is read over its last 10 ns. GAIN leaves its mode at
* 60 ns and returns at 100 ns while enabled, and again at 190 and 220 ns
* while disabled.
ven enx 0 pwl(0 0 10n 0 10.1n {vdd} 160n {vdd} 160.1n 0)
ren enx en 1k

* gain high (1) or low (0), driven like en, and toggled
.param gain_high=1
.param gain_on={gain_high*vdd} gain_off={(1-gain_high)*vdd}
vgain gainx 0 pwl(0 {gain_on} 60n {gain_on} 60.1n {gain_off} 100n {gain_off} 100.1n {gain_on}
+ 190n {gain_on} 190.1n {gain_off} 220n {gain_off} 220.1n {gain_on})
rgain gainx gain 1k

* the core at the top level, so that its probes reach the extracted netlist
xcore rfin rf1 b1 e1 c2 m b3 c4 rfout iref en gain vcc vs1 vs2 0 lna_core
xcoils rfin rf1 b1 e1 c2 m b3 c4 vs1 vs2 0 lna_coils
rin rfin 0 50
rl rfout 0 50
cmix rfout 0 30f

.save i(vsup) i(vpin) v(en) v(vcc)
.save v(gain) v(xcore.xs1.c1) v(e1) v(c2) v(xcore.xs1.dio1)
.save v(xcore.xs1.vdump) v(xcore.xs1.casb_hg) v(xcore.xs1.casb_lg) v(xcore.xgain.park)
.save v(xcore.xs2.c3) v(c4) v(xcore.xs2.dio2)
.save v(xcore.vb1) v(xcore.xbias.e5) v(xcore.vb2)
* the extracted core keeps each npn13G2 under its flattened name (xs1_xq1)
* and device probes are not renamed, so they are written that way here
.save @q.xcore.xs1_xq1.qnpn13g2[ic] @q.xcore.xs2_xq3.qnpn13g2[ic]
.save @q.xcore.xbias_xq5.qnpn13g2[ic] @q.xcore.xbias_xq6.qnpn13g2[ic]

.options method=gear reltol=1e-4
.control
tran 10p 260n

* collector-emitter voltage of every npn13G2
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
meas tran m_q1 max vce_q1
meas tran m_q2a max vce_q2a
meas tran m_qs max vce_qs
meas tran m_q3 max vce_q3
meas tran m_q4 max vce_q4
meas tran m_q5 max vce_q5
meas tran m_q6 max vce_q6
meas tran m_d1 max vce_d1
meas tran m_d2 max vce_d2
meas tran m_dg max vce_dg
compose vce_each values $&m_q1 $&m_q2a $&m_qs $&m_q3 $&m_q4 $&m_q5 $&m_q6 $&m_d1 $&m_d2 $&m_dg
let vce_all = vecmax(vce_each)
echo "vce_max_v = $&vce_all"

* enabled, from the enable edge on, both gain edges included
meas tran l_q1 min vce_q1 from=10.1n to=160n
meas tran l_q3 min vce_q3 from=10.1n to=160n
compose vce_lower values $&l_q1 $&l_q3
let vce_low = vecmin(vce_lower)
echo "vce_lower_min_v = $&vce_low"
meas tran idd avg i(vsup) from=150n to=160n
let idd_on = -idd*1000
echo "idd_ma = $&idd_on"
meas tran iref_avg avg i(vpin) from=150n to=160n
let iref_on = iref_avg*1e6
echo "iref_ua = $&iref_on"
meas tran ic1 avg @q.xcore.xs1_xq1.qnpn13g2[ic] from=150n to=160n
meas tran ic3 avg @q.xcore.xs2_xq3.qnpn13g2[ic] from=150n to=160n
meas tran ic5 avg @q.xcore.xbias_xq5.qnpn13g2[ic] from=150n to=160n
meas tran ic6 avg @q.xcore.xbias_xq6.qnpn13g2[ic] from=150n to=160n
let ratio15 = ic1/ic5
let ratio36 = ic3/ic6
echo "ratio_q1_q5 = $&ratio15"
echo "ratio_q3_q6 = $&ratio36"

* disabled again, settled
meas tran off_q1 max vce_q1 from=250n to=260n
meas tran off_q3 max vce_q3 from=250n to=260n
compose vce_off values $&off_q1 $&off_q3
let vce_off_max = vecmax(vce_off)
echo "vce_off_max_v = $&vce_off_max"
meas tran idd_low avg i(vsup) from=250n to=260n
let idd_off = -idd_low*1000
echo "idd_off_ma = $&idd_off"
.endc
.end
