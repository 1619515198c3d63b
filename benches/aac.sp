* aac: amplitude loop response to 10% steps of the reference current
* ---------------------------------------------------------------------------
*  aac.sp   amplitude loop steps of the reference current
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc
.include benches/prestart.inc

.param code=0

* Code 0 runs at the lowest tuning voltage and code 31 at the highest, the
* lowest and the highest parallel resistance of the tank.
.param vtune_v={code > 15 ? vdd - 0.1 : 0.1}

* IREF steps up and back down with ATEST_EN low, then up again as the
* detector's test copy is switched onto the tester's 10 pF, and down with it
* there. Each step, and the start before the first, has 100 ns, about what
* the loop takes to settle within 1% at slow_hot, code 0.
vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vtune_v}
ven    en     0  {vdd}
vaten  aten   0  pwl(0 0 300n 0 301n {vdd})
vcten  cten   0  0
iref   iref   0  pwl(0 100u 100n 100u 101n 110u 200n 110u 201n 100u
+                      300n 100u 301n 110u 400n 110u 401n 100u)
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

.ic v(vtune)={vtune_v}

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
save xdut.outp xdut.outn
tran 10p 500n 0 10p
let vd = v(xdut.outp) - v(xdut.outn)
wrdata aac.txt vd
.endc
.end
