* pushing: frequency against supply with VTUNE held, at codes 0, 16 and 31
* ---------------------------------------------------------------------------
*  pushing.sp   frequency against supply, VTUNE held
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc
.include benches/prestart.inc

.param code=0 supply={vdd - 0.06}

vdd    vdd    0  {supply}
vtu    vtsrc  0  0.6
ven    en     0  {supply}
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  100u
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

.ic v(xdut.outp)=0.8 v(xdut.outn)=0.3 v(vtune)=0.6

* KLU runs the extracted bank a third faster
.options klu

* Each frequency is the later of two successive 40-cycle windows. The run
* goes on in 20 ns steps, at most six, until the two agree within 0.5 MHz.
.control
set num_threads=1
save xdut.outp xdut.outn vdd
op
setplot const
let low = op1.v(vdd)
let high = low + 0.12
foreach point 0 16 31
  foreach level low high
    alterparam code = $point
    if $level eq low
      alterparam supply = $&const.low
    else
      alterparam supply = $&const.high
    end
    reset
    * The kit's varactor diode needs its linear temperature model above
    * 100 C, again after every reset.
    altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
    altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
    delete all
    stop when time > 65n
    tran 5p 185n 0 5p
    let t_now = 65n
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
      if f_step < 0.5
        echo "f_c{$point}_{$level} = $&f_second"
      else
        if t_now > 170n
          echo "pushing: frequency still moving at code $point, supply $level ($&f_step MHz)"
          let f_step = 0
        else
          let t_now = t_now + 20n
          delete all
          stop when time > $&t_now
          resume
        end
      end
    end
    let supply_now = v(vdd)[0]
    echo "supply_{$level} = $&supply_now"
  end
end
.endc
.end
