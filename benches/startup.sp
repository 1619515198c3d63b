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
* full tail current. trrandom holds each value for 100 ps, which rolls the
* density off as sinc^2 to 82% at 2.4 GHz, so 1.57 uA rms gives 20 pA/rtHz
* there. Each new value is a breakpoint, and at 10 ps they cost three times
* the time steps. trrandom repeats from its seed, so every run starts alike.
ikick  xdut.outn xdut.outp trrandom(2 100p 0 1.57u)

* KLU runs the extracted bank a third faster
.options klu

.control
set num_threads=1
save xdut.outp xdut.outn xdut.xcore.vctrl

* Each start runs until it has settled, checked every 10 ns from 70 ns to
* 260 ns. The rms of vd over the last 10 ns must lie within 0.25% of the
* one before, half of what the start-up figure allows, and within 0.5% of
* the one 20 ns before that. The loop output must have moved by 0.5 mV at
* most over those 20 ns, because it still ramps while the envelope pauses
* below its level on the way up. From 160 ns a start also stops where the
* steps between the windows shrink by 0.7 or less, as one exponential that
* the start-up figure extrapolates (it takes up to 0.8).
foreach ramp_now 1 0
  alterparam ramp = $ramp_now
  reset
  * The kit's varactor diode needs its linear temperature model above
  * 100 C, again after every reset.
  altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
  altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
  let t_now = 70n
  delete all
  stop when time > $&t_now
  tran 10p 260n 0 10p
  let settled = 0
  while settled = 0
    let vd = v(xdut.outp) - v(xdut.outn)
    let t_first = t_now - 30n
    let t_second = t_now - 20n
    let t_mid = t_now - 10n
    meas tran level_first rms vd from=$&t_first to=$&t_second
    meas tran level_second rms vd from=$&t_second to=$&t_mid
    meas tran level_last rms vd from=$&t_mid to=$&t_now
    meas tran control_first avg v(xdut.xcore.vctrl) from=$&t_first to=$&t_second
    meas tran control_last avg v(xdut.xcore.vctrl) from=$&t_mid to=$&t_now
    let step_last = abs(level_last - level_second) / level_last
    let step_span = abs(level_last - level_first) / level_last
    let control_span = abs(control_last - control_first)
    let ratio = 1
    if abs(level_second - level_first) > 1u
      let ratio = (level_last - level_second) / (level_second - level_first)
    end
    if (step_last <= 0.0025) & (step_span <= 0.005) & (control_span <= 0.5m) & (level_last > 0.2)
      let settled = 1
    else
      if (t_now >= 160n) & (ratio > 0) & (ratio <= 0.7) & (level_last > 0.2)
        let settled = 1
      end
    end
    if settled = 0
      if t_now >= 260n
        let settled = 1
      else
        let t_now = t_now + 10n
        delete all
        stop when time > $&t_now
        resume
      end
    end
  end

  * a run that ended early failed
  let t_end = time[length(time) - 1]
  if t_end < t_now - 1p
    echo "startup: the run ended at $&t_end s, before $&t_now s"
    quit 1
  end
  echo "start with ramp = $ramp_now: stopped at $&t_end s"
  let vd = v(xdut.outp) - v(xdut.outn)
  if $ramp_now = 1
    wrdata startup.txt vd
  else
    wrdata enstart.txt vd
  end
end
.endc
.end
