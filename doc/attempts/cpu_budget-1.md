# cpu_budget, attempt 1: KLU in the transient benches

Every transient bench (tune, amplitude, startup, aac, detector, pushing, power, count) now sets `.options klu`. The phase-noise bench keeps the default solver, because ngspice refuses .noise with KLU.

In an ngspice rerun of the amplitude deck that `signoff sim` wrote at slow_hot, code 0 (commit 1fd762d netlists, extracted core), one point took 19.1 s of CPU time with KLU and 29.5 s without, and printed the same amplitude (0.7210 V).

The whole `signoff run signoff/valtank.toml` at commit c0942a3, on 4 cores of a machine shared with other runs, took 261 CPU-minutes against 349 at d4987fb. By the wall time of its run folders the benches took amplitude 78, aac 47, startup 35, count 34, detector 31, tune 14 and pushing 9 minutes. The budget is not met.
