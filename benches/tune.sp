* tune: band edges once the amplitude loop has settled
* ---------------------------------------------------------------------------
*  tune.sp   band edges once the amplitude loop has settled
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc
.include benches/prestart.inc

.param code=0 vtune_v=0.1

vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vtune_v}
ven    en     0  {vdd}
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  100u
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

.ic v(xdut.outp)=0.8 v(xdut.outn)=0.3 v(vtune)={vtune_v}

* KLU runs the extracted bank a third faster
.options klu

* Each edge is read from two successive 40-cycle windows, the later ending
* near the current time. The amplitude pulls the frequency by about
* 0.8 GHz/V, so the frequency itself is the settle test: the run goes on in
* 20 ns steps from 75 ns, at most seven, until the two windows agree within
* 0.5 MHz.
.control
set num_threads=1
save xdut.outp xdut.outn div8 vdd xdut.xcore.vctrl
let f_low = -1
let f_high = -1

* A drawn cell's own configuration sets tune_codes to 31 alone, because its
* row reads the top of the band only.
set codes = ( 0 31 )
if $?tune_codes
  set codes = ( $tune_codes )
end

foreach code_now $codes
  if $code_now = 31
    let vhigh = @vdd[dc] - 0.1
    alterparam code = 31
    alterparam vtune_v = $&vhigh
    reset
  end
  * The kit's varactor diode needs its linear temperature model above
  * 100 C, again after every reset.
  altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
  altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
  delete all
  stop when time > 75n
  tran 5p 215n 0 5p
  let t_now = 75n
  let f_step = 1e9
  while f_step >= 0.5
    let vd = v(xdut.outp) - v(xdut.outn)
    let t_from = t_now - 45n
    meas tran ta when vd=0 rise=1 td=$&t_from
    meas tran tb when vd=0 rise=41 td=$&t_from
    meas tran tc when vd=0 rise=81 td=$&t_from
    let f_first = 40 / (tb - ta)
    let f_second = 40 / (tc - tb)
    let f_step = abs(f_second - f_first) / 1e6
    let vctrl_end = v(xdut.xcore.vctrl)[length(time) - 1]
    echo "code $code_now at $&t_now s: $&f_first Hz, then $&f_second Hz, VCTRL $&vctrl_end V"
    if f_step < 0.5
      if $code_now = 0
        let f_low = f_second / 1e9
      else
        let f_high = f_second / 1e9
      end
    else
      if t_now > 200n
        echo "tune: frequency still moving at code $code_now ($&f_step MHz)"
        let f_step = 0
      else
        let t_now = t_now + 20n
        delete all
        stop when time > $&t_now
        resume
      end
    end
  end
end

if f_low > 0
  echo "f_low_ghz = $&f_low"
end
if f_high > 0
  echo "f_high_ghz = $&f_high"
end

* The dividers at the top of the band: ten DIV8 periods over the same
* 80 tank cycles, against the tank's frequency; 1 when no edge is lost.
let half = v(vdd)[0] / 2
meas tran da when v(div8)=$&half rise=1 td=$&t_from
meas tran db when v(div8)=$&half rise=11 td=$&t_from
let f_div8 = 10 / (db - da)
let div8_ratio = 8 * f_div8 / (80 / (tc - ta))
echo "div8_ratio = $&div8_ratio"
.endc
.end
