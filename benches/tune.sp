* tune: band edges once the amplitude loop has settled
* ---------------------------------------------------------------------------
*  tune.sp   band edges once the amplitude loop has settled
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

.param code=0 vtune_v=0.1

vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vtune_v}
ven    en     0  {vdd}
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  100u
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

* Start near the regulated state. The loop's output lies near 0.46 V at
* 1.08 V, falls by half the supply's rise, and sits higher at low codes.
.param vctrl_start={0.46 - 0.5*(vdd - 1.08) + 0.05*(0.5 - code/31)}
.ic v(xdut.xcore.vctrl)={vctrl_start} v(xdut.outp)=0.8 v(xdut.outn)=0.3 v(vtune)={vtune_v}

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1

* low edge: code 0, most varactor capacitance
tran 5p 90n 0 5p
let vd = v(xdut.outp) - v(xdut.outn)
meas tran early max vd from=60n to=70n
meas tran late max vd from=80n to=90n
meas tran ta when vd=0 rise=1 td=70n
meas tran tb when vd=0 rise=41 td=70n
let drift = abs(late - early) / late
if drift < 0.02
  let f_low = 40 / (tb - ta) / 1e9
  echo "f_low_ghz = $&f_low"
else
  echo "tune: amplitude still moving at code 0 ($&drift)"
end

* high edge: code 31, least varactor capacitance
let vhigh = v(vdd)[0] - 0.1
alterparam code = 31
alterparam vtune_v = $&vhigh
reset
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
tran 5p 90n 0 5p
let vd = v(xdut.outp) - v(xdut.outn)
meas tran early max vd from=60n to=70n
meas tran late max vd from=80n to=90n
meas tran ta when vd=0 rise=1 td=70n
meas tran tb when vd=0 rise=41 td=70n
let drift = abs(late - early) / late
if drift < 0.02
  let f_high = 40 / (tb - ta) / 1e9
  echo "f_high_ghz = $&f_high"
else
  echo "tune: amplitude still moving at code 31 ($&drift)"
end
.endc
.end
