* detector: DET less its zero-amplitude level against amplitude, in test mode
* ---------------------------------------------------------------------------
*  detector.sp   tester reading of the detector against amplitude
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

.param code=0 enable=0

* ATEST_EN is high throughout, so the detector's test copy drives the
* tester's 10 pF and 1 Mohm, and every figure is the tester's reading.
vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vdd/2}
ven    en     0  {vdd*enable}
vaten  aten   0  {vdd}
vcten  cten   0  0
iref   iref   0  100u
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

* Start near the regulated state. The loop's output lies near 0.46 V at
* 1.08 V, falls by half the supply's rise, and sits higher at low codes.
.param vctrl_start={0.46 - 0.5*(vdd - 1.08) + 0.05*(0.5 - code/31)}
.ic v(xdut.xcore.vctrl)={vctrl_start} v(vtune)={vdd/2}

* A 0.2 pC differential kick starts the oscillation near its final amplitude.
ikick  xdut.outp xdut.outn pulse(0 2m 0 50p 50p 100p 1)

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
save xdut.outp xdut.outn atestp atestn

* zero amplitude, EN low
tran 1n 500n
meas tran det0_tester avg v(atestp) from=450n to=500n
meas tran rep_tester avg v(atestn) from=450n to=500n
setplot const
let zero = tran1.det0_tester

foreach point 0 16 31
  alterparam code = $point
  alterparam enable = 1
  reset
  altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
  altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
  tran 10p 80n 0 10p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran top max vd from=70n to=80n
  meas tran bottom min vd from=70n to=80n
  meas tran early max vd from=60n to=70n
  meas tran det_early avg v(atestp) from=60n to=70n
  meas tran det_late avg v(atestp) from=70n to=80n
  let amp = (top - bottom) / 2
  let drift = abs(top - early) / top
  let det_drift = abs(det_late - det_early) / abs(const.zero - det_late)
  if drift < 0.02 & det_drift < 0.02
    echo "det_c{$point} = $&det_late"
    echo "amp_c{$point} = $&amp"
  else
    echo "detector: still moving at code $point ($&drift of the amplitude, $&det_drift of the tester's reading)"
  end
end
.endc
.end
