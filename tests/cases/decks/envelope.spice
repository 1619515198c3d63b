* ---------------------------------------------------------------------------
*  envelope.spice   stand-in valtank with a set start-up envelope
* ---------------------------------------------------------------------------

* The test sets first, final, tau, pause and rate. The envelope rises to
* first within a few ns, holds there until pause and then closes in on final
* with the time constant tau. The loop output ramps at rate until pause and
* then holds.

.include cap_cmim.spice

.subckt valtank VDD VSS IREF EN VTUNE CODE0 CODE1 CODE2 CODE3 CODE4
+ LOP LON DIV8 ATEST_EN ATESTP ATESTN CTEST_EN CTEST
xcore   OUTP OUTN VSS                                       envelope_core

* DC paths
riref   IREF   VSS  5k
rlop    LOP    VSS  1meg
rlon    LON    VSS  1meg
rdiv    DIV8   VSS  1meg
ratp    ATESTP VSS  1meg
ratn    ATESTN VSS  1meg
rct     CTEST  VSS  1meg
.ends valtank

.subckt envelope_core OUTP OUTN VSS
benv    ENV    VSS  v = {first} * (1 - exp(-time / 2n))
+                       + ({final} - {first}) * (1 - exp(-max(time - {pause}, 0) / {tau}))
boutp   OUTP   VSS  v = 0.6 + 0.5 * v(ENV) * sin(2 * pi * 2.4e9 * time)
boutn   OUTN   VSS  v = 1.2 - v(OUTP)
bvctrl  VCTRL  VSS  v = {rate} * min(time, {pause})
.ends envelope_core
