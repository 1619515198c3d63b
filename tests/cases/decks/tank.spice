* ---------------------------------------------------------------------------
*  tank.spice   stand-in valtank of an ideal tank and pair
* ---------------------------------------------------------------------------

* The test sets gt, the tank's loss conductance, gn, the pair's negative
* conductance at code 0, which falls linearly to half at code 31, and cubic,
* the pair's third-order term that limits the swing. The pair is noiseless.

.include cap_cmim.spice

.subckt valtank VDD VSS IREF EN VTUNE CODE0 CODE1 CODE2 CODE3 CODE4
+ LOP LON DIV8 ATEST_EN ATESTP ATESTN CTEST_EN CTEST
xcore   OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 VSS         tank_core

* DC paths
riref   IREF   VSS  5k
rlop    LOP    VSS  1meg
rlon    LON    VSS  1meg
rdiv8   DIV8   VSS  1meg
rctest  CTEST  VSS  1meg
.ends valtank

* 2.4 GHz: 1 nH across 4.398 pF
.subckt tank_core OUTP OUTN CODE0 CODE1 CODE2 CODE3 CODE4 VSS
lp      OUTP   VSS    0.5n
ln      OUTN   VSS    0.5n
ctank   OUTP   OUTN   4.398p
rtank   OUTP   OUTN   {1 / gt}
vpp     OUTP   PAIRP  0
vpn     OUTN   PAIRN  0
* Braces go into a B expression as text, hence the brackets.
bpair   PAIRP  PAIRN  i = -{gn} * (1 - (v(CODE0) + 2 * v(CODE1) + 4 * v(CODE2) + 8 * v(CODE3)
+                         + 16 * v(CODE4)) / (62 * {vdd})) * v(PAIRP, PAIRN)
+                         + {cubic} * v(PAIRP, PAIRN) * v(PAIRP, PAIRN) * v(PAIRP, PAIRN)
vtail   TAIL   VSS    0.2
rvctrl  VCTRL  VSS    1meg
.ends tank_core
