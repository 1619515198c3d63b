* phase_noise: Leeson estimate from .noise and the loaded tank Q at code 16
* ---------------------------------------------------------------------------
*  phase_noise.sp   Leeson phase noise estimate at code 16
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc
.include benches/prestart.inc

.param code=16
.param vctrl_hold=0.5 rhold=1e15

vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vdd/2}
ven    en     0  {vdd}
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  100u
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

.ic v(vtune)={vdd/2}
ikick  xdut.outp xdut.outn pulse(0 2m 0 50p 50p 100p 1)

* The loop's output is held at its regulated value for the small-signal
* runs, so that the devices are biased at the regulated tail current. Open
* during the transient.
vhold  hold   0  {vctrl_hold}
rhold  hold   xdut.xcore.vctrl  {rhold}

iin    xdut.outn xdut.outp dc 0 ac 1

* An estimate, since ngspice has no periodic noise analysis: the devices'
* noise is taken at the DC operating point with the regulated tail current,
* and the amplitude is the regulated one of the same run.
.control
set num_threads=1

* regulated state
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
save xdut.outp xdut.outn xdut.xcore.vctrl
tran 10p 60n 0 10p
let vd = v(xdut.outp) - v(xdut.outn)
meas tran amp max vd from=50n to=60n
meas tran vctrl_reg avg v(xdut.xcore.vctrl) from=50n to=60n
echo "amplitude $&amp V, VCTRL $&vctrl_reg V"

* small signal at the held tail current
alterparam vctrl_hold = $&vctrl_reg
alterparam rhold = 1
setplot const
let amp_reg = tran1.amp
reset
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
op
noise v(xdut.outp,xdut.outn) iin lin 401 1.6g 3.6g
ac lin 401 1.6g 3.6g
let vdiff = v(xdut.outp) - v(xdut.outn)
let ytot = 1 / vdiff
let ypair = (i(v.xdut.xcore.vpp) - i(v.xdut.xcore.vpn)) / 2 / vdiff
let yrest = ytot - ypair
let bim = imag(ytot)
let slope = deriv(bim)
let gr = real(yrest)
let inoise = noise1.onoise_spectrum * mag(ytot)
meas ac f0 when bim=0 cross=1
meas ac g_tank find gr at=f0
meas ac b_slope find slope at=f0
meas ac i_noise find inoise at=f0

* Leeson: L = In^2 / (G^2 A^2) (f0 / (2 Q df))^2, with P = G A^2 / 2 and
* F kT = In^2 / (4 G), so that no temperature is needed.
let q_loaded = f0 * b_slope / (2 * g_tank)
let offset = 1e6
let ratio = i_noise^2 / (g_tank^2 * const.amp_reg^2) * (f0 / (2 * q_loaded * offset))^2
let pn = 10 * log10(ratio)
echo "q_loaded = $&q_loaded"
let i_pa = i_noise * 1e12
echo "noise_pa_rthz = $&i_pa"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
