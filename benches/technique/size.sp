cascode NFmin and Zopt against emitter count at 60 GHz
* corner library and temperature come from setup.inc in the run folder
.include setup.inc
.param nx=4

* ports
vin in 0 dc 0 ac 1 portnum=1 z0=50
vout out 0 dc 0 ac 0 portnum=2 z0=50

* cascode with equal devices
xq1 c1 b1 0 0 npn13G2 Nx={nx}
xq2 c2 b2 c1 0 npn13G2 Nx={nx}

* bias tees
cin in b1 1
lin b1 vb 1
vbe vb 0 dc 0.85
vcas b2 0 dc 1.75
lcc c2 vc 1
vcc vc 0 dc 2.1
cout c2 out 1

* q1 alone in common emitter for h21
xqr cr br 0 0 npn13G2 Nx={nx}
lref br vb 1
iref 0 br dc 0 ac 1
vref cr 0 dc 0.9

.control
set num_threads=1
set vbe = 0.80

* density in mA per emitter, given on the command line (-D jbias=0.6)
if $?jbias
  set j = $jbias
else
  echo "jbias is not defined"
  quit 3
end

foreach n 4 6 8 10 12
  alterparam nx = $n
  reset

  * vbe servo
  * the step uses the secant slope of ln(ic) against vbe, because emitter
  * resistance and self-heating move it away from 1/vt
  let target = $j * 1e-3 * $n
  set target = "$&target"
  set slope = 0.03
  set vlast = 0
  set llast = 0
  set locked = 0
  repeat 40
    alter vbe dc = $vbe
    let vcasc = $vbe + 0.9
    alter vcas dc = $&vcasc
    op
    let lnic = ln(-i(vcc))
    let err = ln($target) - lnic
    if abs(err) < 2e-4
      set locked = 1
      break
    end
    if $vlast ne 0
      let dl = lnic - $llast
      if abs(dl) > 1e-5
        let s = ($vbe - $vlast) / dl
        if s < 0.005
          let s = 0.005
        end
        if s > 0.06
          let s = 0.06
        end
        set slope = "$&s"
      end
    end
    set vlast = $vbe
    set llast = "$&lnic"
    let step = $slope * err
    if step > 0.03
      let step = 0.03
    end
    if step < -0.03
      let step = -0.03
    end
    let vnew = $vbe + step
    set vbe = "$&vnew"
  end
  if $locked eq 0
    echo "servo failed at nx=$n j=$j"
    quit 2
  end
  let ic = -i(vcc)
  let jd = ic / $n
  let vce1 = v(c1)
  set op = "$&jd $&ic $vbe $&vce1"

  * noise parameters and gain
  sp lin 5 20g 60g 1
  let z = 50 * (1 + sopt[4]) / (1 - sopt[4])
  let rz = real(z)
  let iz = imag(z)
  let nf = nfmin[4]
  let r = rn[4]
  let s21 = db(s_2_1[4])
  let gs = sopt[4]
  let gout = s_2_2[4] + s_1_2[4] * s_2_1[4] * gs / (1 - s_1_1[4] * gs)
  let ga = mag(s_2_1[4])^2 * (1 - mag(gs)^2) / (mag(1 - s_1_1[4] * gs)^2 * (1 - mag(gout)^2))
  let gadb = 10 * log10(ga)
  set noise = "$&nf $&r $&rz $&iz $&s21 $&gadb"

  * ft from |h21| between 20 and 40 GHz
  ac lin 3 20g 40g
  let ft = mean(mag(i(vref)) * frequency)

  echo "point $n $op $noise $&ft"
  destroy all
end
.endc
.end
