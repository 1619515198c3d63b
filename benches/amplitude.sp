* amplitude: regulated differential peak at one code
* ---------------------------------------------------------------------------
*  amplitude.sp   regulated differential peak at one code
* ---------------------------------------------------------------------------
* The core with its next stages, the buffer and the first two dividers. The
* last divider and the tester's driver load only the second divider, so they
* are left out to save time.
.include spice/vt_core.spice
.include benches/loads.inc
.include benches/code.inc

.param code=16

vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vdd/2}
ven    en     0  {vdd}
vaten  aten   0  0
iref   iref   0  100u
xcore  outp outn vtune c0 c1 c2 c3 c4 en iref aten atestp atestn nbias vdd 0 vt_core
xbuf   outp outn nbias lop lon cko vdd 0     vt_buffer
xdiv1  cko  div2 vdd 0                       vt_div2
xdiv2  div2 div4 vdd 0                       vt_div2
xwck   cko  0  cparasitic c=5f
xwd2   div2 0  cparasitic c=5f
xwd4   div4 0  cparasitic c=10f
rct    ctest 0 1meg

* Start near the regulated state, as benches/prestart.inc does
vrsup  rsup   0  {vdd}
irep   rsup   vrep  {44u + 26u*(1 - code/31)}
xrep   vrep   vrep  0  0  sg13_lv_nmos w=100u l=0.3u ng=25
srep   vrep   xcore.vctrl  sctl  0  prestart
vsctl  sctl   0  pwl(0 1 1n 1 1.01n 0)
.model prestart sw vt=0.5 vh=0 ron=10 roff=1e12
.ic v(vtune)={vdd/2}

* A 0.2 pC differential kick starts the oscillation near its final
* amplitude. An initial condition across the tank would put its voltage
* across the coil's few ohms and start far above it.
ikick  outp outn pulse(0 2m 0 50p 50p 100p 1)

* KLU runs the extracted bank a third faster
.options klu

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C.
altermod xcore.xvar.xcv1:dsubw tlevc=1
altermod xcore.xvar.xcv2:dsubw tlevc=1
save outp outn
tran 10p 60n 0 10p
let vd = v(outp) - v(outn)
wrdata amplitude.txt vd
.endc
.end
