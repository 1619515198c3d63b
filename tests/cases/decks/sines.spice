* ---------------------------------------------------------------------------
*  sines.spice   stand-in valtank of ideal sines set by the code
* ---------------------------------------------------------------------------

* The test sets low and high, the frequencies at codes 0 and 31, and divide,
* drift and settle. The frequency starts drift above its final value and
* closes in with the time constant settle. Each wave is worked out from time
* alone, so that no solver tolerance moves its zero crossings.

.include cap_cmim.spice

.subckt valtank VDD VSS IREF EN VTUNE CODE0 CODE1 CODE2 CODE3 CODE4
+ LOP LON DIV8 ATEST_EN ATESTP ATESTN CTEST_EN CTEST
xcore   OUTP OUTN FREQ VSS                                  sines_core

bfreq   FREQ   VSS  v = {low} + {(high - low) / 31} * (v(CODE0) + 2 * v(CODE1) + 4 * v(CODE2)
+                       + 8 * v(CODE3) + 16 * v(CODE4)) / {vdd}
bdiv    DIV8   VSS  v = {vdd / 2} * (1 + tanh(20 * sin(2 * pi / {divide}
+                       * (v(FREQ) * time + {drift * settle} * (1 - exp(-time / {settle}))))))
bctest  CTEST  VSS  v = v(DIV8)

* DC paths
riref   IREF   VSS  5k
rlop    LOP    VSS  1meg
rlon    LON    VSS  1meg
.ends valtank

.subckt sines_core OUTP OUTN FREQ VSS
boutp   OUTP   VSS  v = 0.6 + 0.4 * sin(2 * pi
+                       * (v(FREQ) * time + {drift * settle} * (1 - exp(-time / {settle}))))
boutn   OUTN   VSS  v = 1.2 - v(OUTP)
rvctrl  VCTRL  VSS  1meg
.ends sines_core
