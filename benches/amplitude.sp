* amplitude: regulated differential peak at one code
* ---------------------------------------------------------------------------
*  amplitude.sp   regulated differential peak at one code
* ---------------------------------------------------------------------------
.param code=16

* The tank with its next stages, the buffer and the first divider. The later
* dividers load only the first, so they are left out to save time.
.include benches/tank.inc
.include benches/code.inc
xaac   det rep nbias iref vctrl vdd 0       vt_aac
xwc    vctrl  0  cparasitic c=10f

* Start near the regulated state. The loop's output lies near 0.46 V at
* 1.08 V, falls by half the supply's rise, and sits higher at low codes.
.param vctrl_start={0.46 - 0.5*(vdd - 1.08) + 0.05*(0.5 - code/31)}
.ic v(vctrl)={vctrl_start}

* A 0.2 pC differential kick starts the oscillation near its final
* amplitude. An initial condition across the tank would put its voltage
* across the coil's few ohms and start far above it.
ikick  outp outn pulse(0 2m 0 50p 50p 100p 1)

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C.
altermod xvar.xcv1:dsubw tlevc=1
altermod xvar.xcv2:dsubw tlevc=1
save outp outn vctrl
tran 10p 60n 0 10p
let vd = v(outp) - v(outn)
wrdata amplitude.txt vd v(vctrl)
.endc
.end
