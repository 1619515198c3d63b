* power: supply power of the running circuit at code 16
* ---------------------------------------------------------------------------
*  power.sp   supply power of the running circuit at code 16
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

.param code=16

vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vdd/2}
ven    en     0  {vdd}
vaten  aten   0  0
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
save xdut.outp xdut.outn vdd vdd#branch
tran 5p 160n 0 5p
let vd = v(xdut.outp) - v(xdut.outn)
meas tran early max vd from=50n to=60n
meas tran late max vd from=150n to=160n
meas tran idd avg i(vdd) from=60n to=160n
let drift = abs(late - early) / late
if drift < 0.02
  let power = -idd * v(vdd)[0] * 1e3
  echo "power_mw = $&power"
else
  echo "power: amplitude still moving ($&drift)"
end
.endc
.end
