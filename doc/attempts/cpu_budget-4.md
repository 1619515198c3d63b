# cpu_budget, attempt 4: breakpoints, run lengths and the bank's units

Each bench was run for one point with `signoff sim -j 1` on the netlists of commit da9e4f8, at slow_hot unless marked, while up to seven other simulations shared the 8 cores. CPU times under that load run up to about twice those of an idle machine (attempt 3 had 19.1 s for the amplitude point below), so they rank the benches rather than give the budget.

| Bench | Point | Simulated | CPU time |
|---|---|---|---|
| amplitude | code 0 | 60 ns | 49 s |
| tune | codes 0 and 31 | 175 ns and 115 ns at 5 ps | 471 s |
| aac | code 0 | 560 ns | 475 s |
| count | code 16, test mode | 450 ns | 728 s |
| startup | code 0 | 2 x 160 ns | 954 s |
| detector | codes 0, 16 and 31 | 600 ns with EN low, then 3 x 240 ns | 779 s |
| pushing (typ) | codes 0, 16 and 31 at two supplies | 6 x 65 to 185 ns at 5 ps | 996 s |
| power (typ) | | | 140 s |
| gm | | | 108 s |
| phase_noise | | | 86 s |

## What was found

The startup bench took three times the time steps of the others for each nanosecond. Its noise source held a new value every 10 ps, and each value is a breakpoint, so the run took 4,400 steps in every 10 ns, during the dead time before the oscillation as well. Held for 100 ps, with its rms scaled to keep 20 pA/rtHz at 2.4 GHz, the same start gave t90 within 2 ns, and each start now runs only until its envelope has settled (checked every 10 ns from 70 ns). The point above took 334 s, with t90 114.5 ns (116.4 ns before) and the start from EN stopping at 80 ns.

A first check that stopped a start when two 10 ns windows agreed within 0.25% stopped the supply-ramp start at slow_hot at 90 ns, on a pause in the rise, and t90 came out as 68.9 ns against 116.4 ns. The check now also needs the window 20 ns earlier within 0.5%.

The aac bench took 100 ns to settle before its first step. With 60 ns, the level before the first step was still creeping, and the settling time of that step rose from 87.3 ns to 98.6 ns against the 100 ns of aac_settling, so the start stays at 100 ns. The third step now switches ATEST_EN on together with IREF, which takes 60 ns from the run (500 ns in place of 560 ns). At slow_hot, code 0, settle_ns is 95.5 ns and the overshoot 1.40%.

A larger time-step limit gave nothing. The amplitude deck took 7,232 steps in 60 ns at 10 ps and 5,012 at 20 ps, for the same CPU time, because each step took more iterations. Loosening abstol, vntol or trtol left the iterations at 3.8 a step. In an ngspice profile of that deck, 84% of the time was spent loading the devices, about 8 us for each of the 217 MOS transistors at each iteration. The first two dividers add 11%.

Starting the loop at the VCTRL that it settles to was tried on the amplitude deck. The replica current that gives the settled VCTRL ranges from 13 uA (slow_cold, code 31) to 136 uA (slow_hot, code 0), against 44 to 70 uA in the bench, so no fixed formula holds. Even with the exact current, the envelope at slow_hot, code 0 was still 1.7% above its level of 150 ns at 60 ns, while the bench's settle check called it still. Other slow states (the tuning node's filter, the detector) set the settling, so the start level was left as it is.

The tune bench sets OUTP and OUTN apart by initial conditions, which the operating point meets with the swing across the coil's resistance, so the tank starts with far more energy than at rest (the model bench had the same start, design failure note "Model bench's transistors started with the coil shorted"). Started instead from a coil current of 22 mA across the tank for 1 ps, code 0 at slow_hot reached each frequency step of the old start about 20 ns sooner (2.2 MHz between windows at 75 ns against 3.7 MHz), but the loop's slow approach still set the stop. That is about a tenth of the bench, and the tune bench was left as it is.

## The bank's units

Joining the switch nodes of the units of each bit (layout/reduce_extraction.py --units) merges the bank's 85 transistors into 33. The joined netlist's differential admittance lies within 1.1e-4 of the full extraction's at codes 0, 16 and 31, at typ and fast_hot (tests/test_bank_units.py), and the amplitude deck at typ ran 25% faster with it (45.3 s against 60.3 s). The kit's MOS model scales the threshold mismatch with 1/sqrt(m W L), so the merged switches keep their statistics, and the MIM capacitors stay one a unit because cap_cmim scales its mismatch by area and not by m.

signoff refused the joined netlist in place of the extraction ("not an extraction of this cell: cap_cmim: 10 in the layout, 62 in the schematic"), because it takes only a netlist that matches the schematic device for device. Drawing the units of a bit with joined switch nodes would add wiring capacitance on every switch node, which lowers the top of the band, so the layout was not changed for the sake of simulation time. The benches simulate the full extraction, and the joined netlist stands in signoff/pending (bank_units_joined).

## Result

The budget is not met. The CPU time of the whole sign-off after these changes is the figure that `make check` prints in the CI run recorded in the datasheet, section 10.
