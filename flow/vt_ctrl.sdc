# ---------------------------------------------------------------------------
#  vt_ctrl.sdc   clocks, crossings and derate of vt_ctrl
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
#  Clocks
# ---------------------------------------------------------------------------

create_clock -name clk_ref -period 25.0 [get_ports clk_ref]
create_clock -name div8    -period 2.5  [get_ports div8]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------------------
#  Clock crossings
# ---------------------------------------------------------------------------

# The two clocks are asynchronous. Every crossing goes through a vt_sync or
# is sampled once still (the window count), so each is bounded by one div8
# period to keep the synchronisers' settling time, and has no hold check.
set_max_delay 2.5 -from [get_clocks clk_ref] -to [get_clocks div8]
set_max_delay 2.5 -from [get_clocks div8]    -to [get_clocks clk_ref]
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div8]
set_false_path -hold -from [get_clocks div8]    -to [get_clocks clk_ref]

# ---------------------------------------------------------------------------
#  Inputs and outputs
# ---------------------------------------------------------------------------

# rst_n, cal_start, test_mode and short_window enter through synchronisers.
# target and test_code are static while a search or test mode uses them, so
# they are bounded by one reference period and have no hold check.
set async_inputs [get_ports {rst_n cal_start test_mode short_window target[*] test_code[*]}]
set_input_delay 0.0 -clock clk_ref $async_inputs
set_max_delay 25.0 -from $async_inputs
set_false_path -hold -from $async_inputs

set_output_delay 5.0 -clock clk_ref [all_outputs]
