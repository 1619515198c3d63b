# cpu_budget, attempt 5: end fingers merged, and a longer time step in the tune bench

## End fingers

The finger merge (layout/reduce_extraction.py) left the end fingers of each device apart from the inner ones, because their junction areas and perimeters differ. It now merges the fingers of a device on nets, width, length and the other parameters, and gives the merged device the mean junctions, so that its m copies hold the fingers' sum (design failure note "Extracted fingers slowed every bench, and ng changed their capacitance"). The bank went from 85 devices to 52, the pair from 8 to 4 and the tail from 16 to 11.

One point of the amplitude bench (`signoff sim` of the valtank configuration, typ, code 16, at commit 32f78b1 with the change uncommitted) printed amp_v 0.7049 V against 0.7048 V before, on the same 7407 time points and 3.84 iterations a step. ngspice took 28.3 s against 36.7 s, 23% less, and the whole `signoff sim` call 32 s against 51 s. Loading the devices is still 87% of the time. The CI script on a clean clone of commit 297e42a, the first whole run with this change and with the shorter start-up, aac and tune benches of attempt 4, took 271.9 CPU-minutes for the sign-off runs (the last line of `make check`) and 45 minutes of wall time on 8 cores, against 475.5 and 76 at commit ebf3cb6. How much of the drop is the merge and how much the shorter benches was not measured apart.

## A longer time step in the tune bench

The tune bench limits its step to 5 ps. With 10 ps (a scratch copy of the bench, typ), `signoff sim` took 80 s against 144 s, but f_low came out 2.0157 GHz against 2.0227 GHz and f_high 2.8396 GHz against 2.8553 GHz: the trapezoidal rule's phase error grows with the square of the step, and 16 MHz at the top of the band is too much to trade. The tune bench keeps 5 ps.

## The dividers in the amplitude bench

An ngspice profile of the amplitude deck gave the first two dividers 16% of the time after the merge. The amplitude bench simulates the whole valtank subcircuit, dividers included, because they load the buffer and through it the tank; taking them out would measure a different circuit, so this was not done.

## Result

The budget is not met, at 271.9 CPU-minutes against 190: the amplitude bench alone holds 180 locked points (32 codes at five corners and 20 mismatch samples), 60.2 CPU-minutes in the run of commit 297e42a, and the transient benches of start-up, settling, counting and tuning each take several CPU-minutes a point.
