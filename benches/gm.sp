* gm: pair negative conductance over the tank loss, at full tail current
* ---------------------------------------------------------------------------
*  gm.sp   pair negative conductance over tank loss
* ---------------------------------------------------------------------------

.param code=0 vtune_v=0.1

* At the DC operating point the tank does not oscillate, so the loop amplifier
* sees zero amplitude and holds the tail at its full current.
.include spice/valtank.spice
.include benches/loads.inc
.include benches/code.inc

vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vtune_v}
ven    en     0  {vdd}
vaten  aten   0  0
vcten  cten   0  0
iref   iref   0  100u
xdut   vdd 0 iref en vtune c0 c1 c2 c3 c4 lop lon div8 aten atestp atestn cten ctest valtank

iin    xdut.outn xdut.outp dc 0 ac 1

.control
set num_threads=1
* The kit's varactor diode needs its linear temperature model above 100 C.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
op
let tail_vds = v(vdd) - v(xdut.xcore.tail)
echo "tail_vds = $&tail_vds"
let supply = v(vdd)
setplot const
let worst = 1e9
let worst_code = -1
let worst_vtune = -1
let vtune_low = 0.1
let vtune_high = op1.supply - 0.1
let code_now = 0
while code_now < 32
  alterparam code = $&const.code_now
  foreach side 0 1
    if $side = 0
      alterparam vtune_v = $&const.vtune_low
    else
      alterparam vtune_v = $&const.vtune_high
    end
    reset
    altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
    altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
    ac lin 221 1.6g 3.8g
    let vdiff = v(xdut.outp) - v(xdut.outn)
    let ytot = 1 / vdiff
    let ypair = (i(v.xdut.xcore.vpp) - i(v.xdut.xcore.vpn)) / 2 / vdiff
    let yrest = ytot - ypair
    let bim = imag(ytot)
    meas ac fres when bim=0 cross=1
    let gp = real(ypair)
    let gr = real(yrest)
    meas ac gpair find gp at=fres
    meas ac grest find gr at=fres
    let ratio = -gpair / grest
    let vtune_now = const.vtune_low
    if $side = 1
      let vtune_now = const.vtune_high
    end
    echo "code $&const.code_now, VTUNE $&vtune_now V: resonance $&fres Hz, pair $&gpair S, tank $&grest S, ratio $&ratio"
    if ratio < const.worst
      let const.worst = ratio
      let const.worst_code = const.code_now
      let const.worst_vtune = vtune_now
    end
    setplot const
    destroy ac1
  end
  let code_now = code_now + 1
end
setplot const
echo "gm_ratio = $&worst"
echo "gm_worst_code = $&worst_code"
echo "gm_worst_vtune = $&worst_vtune"
.endc
.end
