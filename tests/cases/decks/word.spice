* ---------------------------------------------------------------------------
*  word.spice   stand-in vt_ctrl_cosim that shows a known count
* ---------------------------------------------------------------------------

* The test sets word. The count shows its complement until 299 ns, the word
* from then to 340 ns and zero after; COUNT_VALID rises at 300 ns.

.subckt vt_ctrl_cosim CLK_REF RST_N DIV8 CAL_START TARGET9 TARGET8 TARGET7
+ TARGET6 TARGET5 TARGET4 TARGET3 TARGET2 TARGET1 TARGET0 SHORT_WINDOW
+ TEST_MODE TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0 CODE4 CODE3
+ CODE2 CODE1 CODE0 CAL_DONE COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3
+ COUNT2 COUNT1 COUNT0 COUNT_VALID ATEST_EN CTEST_EN
+ params: vvp="vt_ctrl_cosim.vvp"

* test code 16
vcode4  CODE4  0  {vdd}
vcode3  CODE3  0  0
vcode2  CODE2  0  0
vcode1  CODE1  0  0
vcode0  CODE0  0  0
vdone   CAL_DONE 0  0
vaten   ATEST_EN 0  {vdd}
vcten   CTEST_EN 0  {vdd}

vvalid  COUNT_VALID 0  pwl(0 0 300n 0 300.1n {vdd} 340n {vdd} 340.1n 0)
vcount9 COUNT9 0  pwl(0 {vdd * (1 - b9)} 299n {vdd * (1 - b9)} 299.1n {vdd * b9} 340n {vdd * b9} 340.1n 0)
vcount8 COUNT8 0  pwl(0 {vdd * (1 - b8)} 299n {vdd * (1 - b8)} 299.1n {vdd * b8} 340n {vdd * b8} 340.1n 0)
vcount7 COUNT7 0  pwl(0 {vdd * (1 - b7)} 299n {vdd * (1 - b7)} 299.1n {vdd * b7} 340n {vdd * b7} 340.1n 0)
vcount6 COUNT6 0  pwl(0 {vdd * (1 - b6)} 299n {vdd * (1 - b6)} 299.1n {vdd * b6} 340n {vdd * b6} 340.1n 0)
vcount5 COUNT5 0  pwl(0 {vdd * (1 - b5)} 299n {vdd * (1 - b5)} 299.1n {vdd * b5} 340n {vdd * b5} 340.1n 0)
vcount4 COUNT4 0  pwl(0 {vdd * (1 - b4)} 299n {vdd * (1 - b4)} 299.1n {vdd * b4} 340n {vdd * b4} 340.1n 0)
vcount3 COUNT3 0  pwl(0 {vdd * (1 - b3)} 299n {vdd * (1 - b3)} 299.1n {vdd * b3} 340n {vdd * b3} 340.1n 0)
vcount2 COUNT2 0  pwl(0 {vdd * (1 - b2)} 299n {vdd * (1 - b2)} 299.1n {vdd * b2} 340n {vdd * b2} 340.1n 0)
vcount1 COUNT1 0  pwl(0 {vdd * (1 - b1)} 299n {vdd * (1 - b1)} 299.1n {vdd * b1} 340n {vdd * b1} 340.1n 0)
vcount0 COUNT0 0  pwl(0 {vdd * (1 - b0)} 299n {vdd * (1 - b0)} 299.1n {vdd * b0} 340n {vdd * b0} 340.1n 0)

* bits of word
.param b9 = {floor(word / 512) - 2 * floor(word / 1024)}
.param b8 = {floor(word / 256) - 2 * floor(word / 512)}
.param b7 = {floor(word / 128) - 2 * floor(word / 256)}
.param b6 = {floor(word / 64)  - 2 * floor(word / 128)}
.param b5 = {floor(word / 32)  - 2 * floor(word / 64)}
.param b4 = {floor(word / 16)  - 2 * floor(word / 32)}
.param b3 = {floor(word / 8)   - 2 * floor(word / 16)}
.param b2 = {floor(word / 4)   - 2 * floor(word / 8)}
.param b1 = {floor(word / 2)   - 2 * floor(word / 4)}
.param b0 = {floor(word / 1)   - 2 * floor(word / 2)}
.ends vt_ctrl_cosim
