* startup: time to 90% of the settled amplitude from a 20 ns supply ramp
* ---------------------------------------------------------------------------
*  startup.sp   start-up time from a supply ramp
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

.param code=0

* Supply, reference, enable and tuning voltage all rise with the 20 ns ramp.
vdd    vdd    0  pwl(0 0 20n {vdd})
vtu    vtsrc  0  pwl(0 0 20n {vdd/2})
ven    en     0  pwl(0 0 20n {vdd})
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  pwl(0 0 20n 100u)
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
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
save xdut.outp xdut.outn
tran 10p 160n 0 10p
let vd = v(xdut.outp) - v(xdut.outn)
wrdata startup.txt vd
.endc
.end
