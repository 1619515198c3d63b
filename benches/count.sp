* count: one 8-cycle window of DIV8 counted by vt_ctrl beside the transistors
* ---------------------------------------------------------------------------
*  count.sp   one DIV8 window counted by vt_ctrl
* ---------------------------------------------------------------------------
.include spice/valtank.spice
.include spice/vt_ctrl_cosim.spice
.include benches/loads.inc
.include benches/prestart.inc

* The whole circuit runs in test mode: the logic forces test code 16 onto the
* bank and raises ATEST_EN and CTEST_EN, so the detector and the divided clock
* reach the tester's loads while the counter runs. The 40 MHz reference has
* 100 ps edges through 50 ohm and a 0.2 pF pin.
vdd    vdd    0  {vdd}
vtu    vtsrc  0  {vdd/2}
ven    en     0  {vdd}
iref   iref   0  100u
vref   refs   0  pulse(0 {vdd} 5n 100p 100p 12.4n 25n)
rclk   refs   clk 50
cclk   clk    0  0.2p
vrst   rst    0  pwl(0 0 40n 0 40.1n {vdd})
vlo    lo     0  0
vhi    hi     0  {vdd}

xdut   vdd 0 iref en vtune code0 code1 code2 code3 code4 lop lon div8
+      aten atestp atestn cten ctest valtank

* target 244, short window, test mode with test code 16
xctrl  clk rst div8 lo lo lo hi hi hi hi lo hi lo lo hi hi hi lo lo lo lo
+      code4 code3 code2 code1 code0 caldone
+      cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 valid aten cten
+      vt_ctrl_cosim

.param code=16
.ic v(xdut.outp)=0.8 v(xdut.outn)=0.3 v(vtune)={vdd/2}

* KLU runs the extracted bank a third faster
.options klu

.control
set num_threads=1
shell ln -sf $ROOT/build/rtl/vt_ctrl_cosim.vvp vt_ctrl_cosim.vvp
* The kit's varactor diode needs its linear temperature model above 100 C,
* again after every reset.
altermod xdut.xcore.xvar.xcv1:dsubw tlevc=1
altermod xdut.xcore.xvar.xcv2:dsubw tlevc=1
save vdd xdut.outp xdut.outn div8 ctest code4 valid cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0
tran 10p 450n 0 10p

let vd = v(xdut.outp) - v(xdut.outn)
let half = v(vdd)[0] / 2
meas tran t_valid when v(valid)=$&half rise=1
let sample = t_valid + 2n
let count = 0
let weight = 1
foreach bit cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 cnt6 cnt7 cnt8 cnt9
  meas tran level find v($bit) at=$&sample
  if level > half
    let count = count + weight
  end
  let weight = weight * 2
end
echo "count = $&count"

* the window runs from about 155 to 355 ns, and count_valid rises near 430 ns
meas tran ta when vd=0 rise=1 td=150n
meas tran tb when vd=0 rise=501 td=150n
let f_tank = 500 / (tb - ta)
echo "f_tank = $&f_tank"

* the tester's clock: DIV8 on 2 pF
meas tran tc1 when v(ctest)=$&half rise=2 td=150n
meas tran tc2 when v(ctest)=$&half rise=12 td=150n
let ctest_ratio = f_tank * (tc2 - tc1) / 10
echo "ctest_ratio = $&ctest_ratio"
.endc
.end
