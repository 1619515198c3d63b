* detector: DET less its zero-amplitude level against amplitude, in test mode
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

.param code=0 enable=0

* ATEST_EN is high throughout, so DET and REP reach the tester's 10 pF and
* 1 Mohm through the test gates. The zero-amplitude run waits for that node.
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
.ic v(xdut.xcore.vctrl)={vctrl_start} v(xdut.outp)=0.8 v(xdut.outn)=0.3 v(vtune)={vdd/2}

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
save xdut.outp xdut.outn xdut.xcore.det atestp atestn

* zero amplitude, EN low
tran 1n 2u
meas tran det0_tester avg v(atestp) from=1.9u to=2u
meas tran rep_tester avg v(atestn) from=1.9u to=2u
meas tran det0_inside avg v(xdut.xcore.det) from=1.9u to=2u

* The test path is a DC divider, so DET reaches the tester scaled by the
* gain measured here. The oscillating runs read DET inside, because the
* tester's node would take microseconds to settle at 2.4 GHz time steps.
let path_gain = det0_tester / det0_inside
echo "path_gain = $&path_gain"

foreach point 0 16 31
  alterparam code = $point
  alterparam enable = 1
  reset
  altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
  altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
  tran 5p 80n 0 5p
  let vd = v(xdut.outp) - v(xdut.outn)
  meas tran top max vd from=70n to=80n
  meas tran bottom min vd from=70n to=80n
  meas tran early max vd from=60n to=70n
  meas tran det_avg avg v(xdut.xcore.det) from=70n to=80n
  let amp = (top - bottom) / 2
  let drift = abs(top - early) / top
  if drift < 0.02
    echo "det_c{$point} = $&det_avg"
    echo "amp_c{$point} = $&amp"
  else
    echo "detector: amplitude still moving at code $point ($&drift)"
  end
end
.endc
.end
