* detector: DET less its zero-amplitude level against amplitude, in test mode
* ---------------------------------------------------------------------------
*  detector.sp   tester reading of the detector against amplitude
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc
.include benches/prestart.inc

.param code=0 enable=0 first=120n seg=60n

* ATEST_EN is high throughout, so the detector's test copy drives the
* tester's 10 pF and 1 Mohm, and every figure is the tester's reading.
vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vdd/2}
ven    en     0  {vdd*enable}
vaten  aten   0  {vdd}
vcten  cten   0  0

* The reference steps the loop's setpoint, so that each code is read at three
* amplitudes. The first level also holds the start-up, so it lasts longer.
iref   iref   0  pwl(0 85u {first} 85u {first + 1n} 100u {first + seg} 100u {first + seg + 1n} 115u)
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

.ic v(vtune)={vdd/2}

* A 0.2 pC differential kick starts the oscillation near its final amplitude.
ikick  xdut.outp xdut.outn pulse(0 2m 0 50p 50p 100p 1)

* KLU runs the extracted bank a third faster
.options klu

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
save xdut.outp xdut.outn atestp atestn

* zero amplitude, EN low, at the three reference levels
alterparam first = 200n
alterparam seg = 200n
reset
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
tran 1n 600n
meas tran det0_l1 avg v(atestp) from=150n to=200n
meas tran det0_l2 avg v(atestp) from=350n to=400n
meas tran det0_l3 avg v(atestp) from=550n to=600n
setplot const
let zero_l1 = tran1.det0_l1
let zero_l2 = tran1.det0_l2
let zero_l3 = tran1.det0_l3
setplot tran1
meas tran rep_tester avg v(atestn) from=550n to=600n

foreach point 0 16 31
  alterparam code = $point
  alterparam enable = 1
  alterparam first = 120n
  alterparam seg = 60n
  reset
  altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
  altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
  tran 10p 240n 0 10p
  let vd = v(xdut.outp) - v(xdut.outn)
  foreach level 1 2 3
    let t_end = 120n + ($level - 1) * 60n
    let t_mid = t_end - 10n
    let t_start = t_end - 20n
    meas tran top max vd from=$&t_mid to=$&t_end
    meas tran bottom min vd from=$&t_mid to=$&t_end
    meas tran early max vd from=$&t_start to=$&t_mid
    meas tran det_early avg v(atestp) from=$&t_start to=$&t_mid
    meas tran det_late avg v(atestp) from=$&t_mid to=$&t_end
    let amp = (top - bottom) / 2
    let drift = abs(top - early) / top
    let zero = const.zero_l1
    if $level = 2
      let zero = const.zero_l2
    end
    if $level = 3
      let zero = const.zero_l3
    end
    let det_drift = abs(det_late - det_early) / abs(det_late - zero)
    if drift < 0.02 & det_drift < 0.02
      echo "det_c{$point}_l{$level} = $&det_late"
      echo "amp_c{$point}_l{$level} = $&amp"
    else
      echo "detector: still moving at code $point, level $level ($&drift of the amplitude, $&det_drift of the tester's reading)"
    end
  end
end
.endc
.end
