# cpu_budget, attempt 2: the drawn cells' tune runs read code 31 only

The configurations of vt_pair and vt_bank hold coverage_high alone, so their tune runs now skip code 0 (`set tune_codes = 31` in their [spice] init). At typ the pair's tune run took 87 s of CPU time and gave 2.89848 GHz, the same figure as the two-code run of valtank.toml at commit c0942a3.

This saves about 15 CPU-minutes over the two configurations at five corners. The budget is not met.
