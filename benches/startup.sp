* startup: time to 90% of the settled amplitude from a supply ramp and from EN
* ---------------------------------------------------------------------------
*  startup.sp   start-up from a supply ramp and from EN
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

.param code=0

* Code 0 runs at the lowest tuning voltage and code 31 at the highest, the
* lowest and the highest parallel resistance of the tank.
.param vtune_v={code > 15 ? vdd - 0.1 : 0.1}

* With ramp = 1, supply, reference, enable and tuning voltage all rise with
* a 20 ns ramp. With ramp = 0 they are up from the start and EN rises at
* 1 ns, so the operating point is the disabled circuit with its loop output
* wherever EN low leaves it.
.param ramp=1
.param en_knee={ramp ? 10n : 1n} en_mid={ramp ? vdd/2 : 0} en_top={ramp ? 20n : 1.1n}
vdd    vdd    0  pwl(0 {ramp ? 0 : vdd} 20n {vdd})
vtu    vtsrc  0  pwl(0 {ramp ? 0 : vtune_v} 20n {vtune_v})
ven    en     0  pwl(0 0 {en_knee} {en_mid} {en_top} {vdd})
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  pwl(0 {ramp ? 0 : 100u} 20n 100u)
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

* The symmetric circuit only starts from noise. The kick is the tank's own
* noise current, about 20 pA/rtHz from the pair's channels and the coil at
* full tail current, sampled every 10 ps: 4.5 uA rms. trrandom repeats from
* its seed, so every run starts alike.
ikick  xdut.outn xdut.outp trrandom(2 10p 0 4.5u)

* KLU runs the extracted bank a third faster
.options klu

.control
set num_threads=1
save xdut.outp xdut.outn

* supply ramp
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
tran 10p 160n 0 10p
let vd = v(xdut.outp) - v(xdut.outn)
wrdata startup.txt vd

* start from EN
alterparam ramp = 0
reset
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
tran 10p 160n 0 10p
let vd = v(xdut.outp) - v(xdut.outn)
wrdata enstart.txt vd
.endc
.end
