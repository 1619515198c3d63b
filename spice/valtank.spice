* ---------------------------------------------------------------------------
*  valtank.spice   2.4 GHz LC VCO with LO buffer and divide-by-8
* ---------------------------------------------------------------------------

.include vt_core.spice

.subckt valtank VDD VSS IREF EN VTUNE CODE0 CODE1 CODE2 CODE3 CODE4
+ LOP LON DIV8 ATEST_EN ATESTP ATESTN CTEST_EN CTEST

* oscillator
xcore   OUTP OUTN VTUNE CODE0 CODE1 CODE2 CODE3 CODE4 EN IREF
+       ATEST_EN ATESTP ATESTN NBIAS VDD VSS                vt_core

* LO buffer and divide-by-8
xbuf    OUTP OUTN NBIAS LOP LON CKO VDD VSS                 vt_buffer
xdiv1   CKO  DIV2 VDD VSS                                   vt_div2
xdiv2   DIV2 DIV4 VDD VSS                                   vt_div2
xdiv3   DIV4 DIV8 VDD VSS                                   vt_div2

* tester clock output
xctest  DIV8 CTEST_EN CTEST VDD VSS                         vt_ctest

* wire loads
* The first divider sits beside the buffer, the later ones and the test
* driver near the logic, about 300 um away.
xwck    CKO   VSS  cparasitic  c=5f
xwd2    DIV2  VSS  cparasitic  c=5f
xwd4    DIV4  VSS  cparasitic  c=10f
xwd8    DIV8  VSS  cparasitic  c=30f
.ends valtank
