* phase_noise: Leeson estimate from .noise and the loaded tank Q at code 16
* ---------------------------------------------------------------------------
*  phase_noise.sp   Leeson phase noise estimate at code 16
* ---------------------------------------------------------------------------
.param code=16

* An estimate, since ngspice has no periodic noise analysis. The noise of
* every device is taken at the DC operating point, where the tail is at its
* full current, which overstates the active noise. The amplitude is the
* regulated one of the amplitude bench.
.include benches/tank.inc
.include benches/code.inc
xaac   det rep nbias iref vctrl vdd 0       vt_aac
xwc    vctrl  0  cparasitic c=10f

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C.
altermod xvar.xcv1:dsubw tlevc=1
altermod xvar.xcv2:dsubw tlevc=1
op
noise v(outp,outn) iin lin 301 2.0g 3.0g
ac lin 301 2.0g 3.0g
let vdiff = v(outp) - v(outn)
let ytot = 1 / vdiff
let ypair = (i(vpp) - i(vpn)) / 2 / vdiff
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
let amp = 0.65
let ratio = i_noise^2 / (g_tank^2 * amp^2) * (f0 / (2 * q_loaded * offset))^2
let pn = 10 * log10(ratio)
echo "q_loaded = $&q_loaded"
let i_pa = i_noise * 1e12
echo "noise_pa_rthz = $&i_pa"
echo "pn_1mhz_dbc = $&pn"
.endc
.end
