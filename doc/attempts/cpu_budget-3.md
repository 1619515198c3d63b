# cpu_budget, attempt 3: where a time step goes

ngspice reruns of the amplitude deck at slow_hot, code 0 (commit 1fd762d netlists, KLU), each one point on one core, gave the CPU times below.

| Change | CPU time | Amplitude |
|---|---|---|
| none | 19.1 s | 0.7210 V |
| largest step 20 ps in place of 10 ps | 20.5 s | 0.7027 V |
| method=trap | 20.1 s | 0.7232 V |
| reltol 2e-3 | 20.6 s | 0.7209 V |
| the bank's parallel capacitors summed (637 in place of 2133) | 20.4 s | 0.7210 V |
| the bank's 64 rhigh as plain resistors | 19.0 s | 0.7208 V |
| no bank, 300 fF a side in its place | 11.0 s | not comparable |

The run takes its 6000 steps at the 10 ps limit whatever the solver settings, and a larger limit only coarsens the envelope. The cost lies in the transistor models: the bank's transistors (about 85 after merging) take about 40% of each step, and the other cells' transistors the rest. Only fewer devices or shorter runs would help. Units of one bit are not parallel at the device level, since each has its own switch nodes, so merging them would need a netlist that no longer matches the layout in LVS. Shorter runs wait for the amplitude loop, whose slow settling at slow_hot, code 0 is the open item loop_settling.

The budget is not met, and stands in the pending list with these three attempts.
