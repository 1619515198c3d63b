* amplitude: regulated differential peak at one code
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
.ic v(vctrl)={vctrl_start} v(outp)=0.8 v(outn)=0.3

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C.
altermod xvar.xcv1:dsubw tlevc=1
altermod xvar.xcv2:dsubw tlevc=1
save outp outn vctrl
tran 5p 60n 0 5p
let vd = v(outp) - v(outn)
wrdata amplitude.txt vd v(vctrl)
.endc
.end
