# Logic testbenches passed three RTL slips

Sixteen plausible slips were planted in copies of the RTL, and thirteen were caught by the logic testbenches. The three below passed every check.

| Slip | Effect on vt_ctrl |
|---|---|
| vt_sync with one stage | every synchroniser, the reset release among them, is one clock cycle shorter |
| test_mode into the code register without its synchroniser | code changes two reference cycles ahead of atest_en and ctest_en |
| edge counter saturating at 511 | a window with more DIV8 edges reads 511 |

With the one-stage vt_sync, tb_search did report four failures, but they came from its reference model and not from the slip. In an Icarus run of that bench with a probe added, all four followed the only restart that fell on the edge of a search count.

## Cause

tb_test_mode changes test_mode 7.3 ns or 5.9 ns after a reference edge and reads the outputs four edges later, so any latency up to four edges passes. It never compares code with the test enables. tb_reset reads the outputs 10 cycles after the reset release, and no testbench timed the release.

The highest count in tb_counter was 320 (400 MHz in the long window), below 511.

The reference model of tb_search restarted on the search's own start, but still took a window request or a count on that edge into the new search. vt_search gives the start priority and drops both, so a restart on such an edge failed a correct design. None of the restarts in the bench fell on one of these edges, except after a slip that moved the start.

## Fix

A new testbench, tb_latency, raises and lowers test_mode, and asserts and releases rst_n, at five offsets from a reference edge (3 ns and 10 ps before it, on it, 10 ps and 12.5 ns after it). On the edge itself the input is driven with a nonblocking assignment, as a flop on clk_ref would drive it, so that edge still samples the old level. Each of code, atest_en and ctest_en must change exactly once, and all on the edge given in the table below. Edge 1 is the first reference edge that samples the new input level.

| Input | Outputs change on |
|---|---|
| test_mode rising or falling | edge 3 |
| rst_n released with test_mode high | edge 5 |
| rst_n asserted with test_mode high | the fall of rst_n |
| rst_n asserted or released with test_mode low | no change |

tb_counter now runs DIV8 at 800 MHz (1.25 ns), which reads 640 in the long window and 160 in the short one.

The model of tb_search now takes its start from cal_start through the specified two-stage synchroniser, released two edges after rst_n, and on the start edge it drops the window request and the count as vt_search does. It also fails a search window that comes while one is open or after the model has its result. A sweep restarts the search 30 to 45 edges after its first window request, and the bench fails unless at least one restart falls on a search count and one on a window request. cal_done must fall two edges after a start. The bench's own changes of cal_start were moved 7.7 ns after the edge, because a change on the edge is a race between the testbench and the synchroniser. With the earlier start handling put back, the sweep and the new checks gave 11 failures on the unchanged RTL, and with the new model they give none.

The three slips are kept as planted faults of logic_bench. In a run of the logic testbenches on a patched copy, each one fails as listed below, and the unchanged RTL gives failures = 0 and unknown_outputs = 0.

| Fault | Failed checks |
|---|---|
| one-stage vt_sync | 15 in tb_latency, 13 in tb_search (cal_done falls a cycle early, no restart on a window request) |
| test_mode unsynchronised into code | 15 in tb_latency |
| edge counter saturating at 511 | 24 in tb_counter (every 640 read) |
