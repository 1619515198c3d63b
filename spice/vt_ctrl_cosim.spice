* ---------------------------------------------------------------------------
*  vt_ctrl_cosim.spice   vt_ctrl logic in d_cosim behind bridges
* ---------------------------------------------------------------------------

* Logic levels follow the global vdd. The logic is loaded at the first
* analysis from vvp, a path relative to the folder that ngspice runs in. A
* deck either links $ROOT/build/rtl/vt_ctrl_cosim.vvp there from its .control
* block before that analysis or passes an absolute path as vvp.

.subckt vt_ctrl_cosim CLK_REF RST_N DIV8 CAL_START TARGET9 TARGET8 TARGET7
+ TARGET6 TARGET5 TARGET4 TARGET3 TARGET2 TARGET1 TARGET0 SHORT_WINDOW
+ TEST_MODE TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0 CODE4 CODE3
+ CODE2 CODE1 CODE0 CAL_DONE COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3
+ COUNT2 COUNT1 COUNT0 COUNT_VALID ATEST_EN CTEST_EN
+ params: vvp="vt_ctrl_cosim.vvp"

* ---------------------------------------------------------------------------
*  Inputs
* ---------------------------------------------------------------------------

aadc [ CLK_REF RST_N DIV8 CAL_START TARGET9 TARGET8 TARGET7 TARGET6 TARGET5
+ TARGET4 TARGET3 TARGET2 TARGET1 TARGET0 SHORT_WINDOW TEST_MODE TEST_CODE4
+ TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0 ]
+ [ d_clk_ref d_rst_n d_div8 d_cal_start d_target9 d_target8 d_target7
+ d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0
+ d_short_window d_test_mode d_test_code4 d_test_code3 d_test_code2
+ d_test_code1 d_test_code0 ] adc

* One threshold at half supply, so no input is ever unknown.
.model adc adc_bridge (in_low={vdd/2} in_high={vdd/2}
+                      rise_delay=10p fall_delay=10p)

* ---------------------------------------------------------------------------
*  Logic
* ---------------------------------------------------------------------------

acosim [ d_clk_ref d_rst_n d_div8 d_cal_start d_target9 d_target8 d_target7
+ d_target6 d_target5 d_target4 d_target3 d_target2 d_target1 d_target0
+ d_short_window d_test_mode d_test_code4 d_test_code3 d_test_code2
+ d_test_code1 d_test_code0 ]
+ [ d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_count_valid d_atest_en d_ctest_en ] ctrl

.model ctrl d_cosim (simulation="ivlng" sim_args=[{vvp}]
+                    delay=10p)

* ---------------------------------------------------------------------------
*  Outputs
* ---------------------------------------------------------------------------

adac [ d_code4 d_code3 d_code2 d_code1 d_code0 d_cal_done d_count9 d_count8
+ d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0
+ d_count_valid d_atest_en d_ctest_en ]
+ [ CODE4 CODE3 CODE2 CODE1 CODE0 CAL_DONE COUNT9 COUNT8 COUNT7 COUNT6 COUNT5
+ COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 COUNT_VALID ATEST_EN CTEST_EN ] dac

.model dac dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                      t_rise=20p t_fall=20p)

.ends vt_ctrl_cosim
