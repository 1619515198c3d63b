# valtank VCO model

## 1 Design

The behavioural model vt_vco (model/vt_vco.va) represents the oscillator as a differential LC tank driven by a tanh negative conductance, whose gain is set by an amplitude loop. The tank holds the coil, one capacitance for each bank code, the capacitance of the core and a varactor C-V that is evaluated at the tank's common mode. Every element is continuous in time, so OpenVAF compiles it (`make model` writes build/model/vt_vco.osdi), and a code change moves capacitance without injecting charge.

The parameters come from block simulations of the cells at the corner being judged, through the same corner header and cell netlists that signoff gives every bench. The drawn cells' extraction therefore reaches the model. The fit (model/fit.py) writes one card, `.model vt_vco_fit vt_vco (...)`, with every parameter.

The ports, the equations and the parameters at each corner are in the datasheet, section 8. This note describes how the parameters are found.

## 2 Fit

The coil is driven differentially with its substrate grounded, and the fit takes the winding capacitance that leaves the flattest inductance over the band. The bank is run in AC at each of the 32 codes. The varactor is driven differentially at 33 gate biases from -1.6 V to 1.6 V against the well, because its well is a virtual ground only in that mode. Driven from one gate, the well's own resistance shows as loss and hides about a quarter of the capacitance.

The core is run without coil, bank or varactor: pair, tail, bias, detector, loop, buffer and first divider with the wire loads of vt_core and valtank. A floating sine source across OUTP and OUTN drives it at the resonance of codes 0, 16 and 31, and VCTRL and the detector's hold node DET are each held by a source. The fundamental of the drive current gives the core's conductance and capacitance, and the mean of the outputs gives the common mode. Three conditions are solved together by a Newton search with Broyden updates: the loop's output current into VCTRL is zero, the detector's current into DET is zero, and the core's conductance cancels the tank's loss. Left free, the hold node takes tens of cycles to settle and VCTRL integrates the loop's current, while with both held the other nodes settle within a few cycles. The first Jacobian comes from four runs, one at the start point and one with each unknown moved, and the search of each later code starts from the last one's Jacobian. Each code is searched again at the frequency that its own core capacitance gives when that lies more than 1% away. The search ends when the next Newton step is below 3 mV of amplitude, 2 mV of VCTRL and 0.5 mV of DET, and the conductance is within 2% of the tank's loss. Every step is written to search.log in the fit's folder.

Every run starts from the node voltages at the end of the run before, given as initial conditions, so the bias and tail nodes and the detector's input nodes, which move by about a millivolt over tens of cycles, settle over the whole search rather than in each run. The compensation capacitor behind VCTRL (6 kohm with 2 pF, 12 ns) and the hold capacitor are left to the operating point, which puts them at the held voltages, because a charge carried over from another VCTRL reads as loop current. Only the first run of a fit starts from the operating point, and runs 40 cycles. Every other run is 24 cycles long, and its last 8 are analysed.

A fit fails, and the bench with it, on any ngspice error, a missing or garbled result file, a C-V fit off by more than 5% of its top or a search that does not converge in 24 steps. With KLU, ngspice warns of a singular matrix at the noise node of a MOSFET in the operating point of the whole oscillator and then completes gmin stepping. That one warning is let through.

### 2.1 Loop time constants

tau_env and tau_loop come from the core at code 0, after its search. One run of 80 cycles starts from the rest point with VCTRL and DET free and the drive 8% above the rest amplitude. DET settles as one time constant, which is taken as tau_env (3.6 ns at typ). VCTRL answers as the loop's proportional and integral control, a step through the zero resistor and then a ramp. Two held runs from the rest point, one at the stepped amplitude and one with VCTRL 4 mV up, give the fall of the core's conductance with amplitude (its limiting, 1.50 at typ) and its rise with VCTRL (17.4 per volt at typ). The loop's share of the conductance over the free run follows from VCTRL, and past the run it is carried on as its last ramp.

The loop is then closed in a quasi-static tank, in which the conductance balances at every cycle, and a step of the setpoint is followed until the amplitude stays within 1% of its new level (the band of the aac bench). At typ the transistors' loop settles in 66.8 ns after a step of 8%. The model's loop is a plain integrator behind tau_env, acting on the slope of the tanh at the model's own gain at rest and closed by the tanh limiter's own fall with amplitude. tau_loop is the value that settles the model in the same way in the same time (37.2 ns at typ). The model has no zero, so it cannot follow the fast first part of the transistors' step and its tail together. Matching the settling time keeps the time after which a disturbance is gone.

For the loop to work on a steep part of the tanh, gm_max is twice the gain that the largest loss of codes 0, 16 and 31 needs through the limiter at that code's rest amplitude (design failure note "Model loop at the top of its gain curve").

## 3 Benches

Every model bench calls the same fit (fit() in model/fit.py), at codes 0, 16 and 31. The model bench runs the model at those codes with VTUNE at VDD/2, and runs the whole oscillator on transistors at the same points. Each run starts from the fit's VCTRL, with the tank at a zero crossing and the coil carrying the peak current of the fit's amplitude, set by a current source across the tank at the operating point and gone 1 ps later (design failure note "Model bench's transistors started with the coil shorted"). The transistors run on in 5 ns steps from 25 ns until two successive 20-cycle frequencies agree within 2 MHz, with KLU, which takes about a quarter less time on the extracted bank. It prints the worst relative difference as freq_error_pct. It also steps a_set0 by 8% at code 0 with VTUNE at 0.1 V, after 400 ns with the fitted loop, and prints the time until the envelope stays within 1% of its new level as step_settle_ns, measured as the aac bench measures it. The overlap bench runs the fitted model at every code with VTUNE at 0.1 V, VDD/2 and VDD - 0.1 V, and prints the least overlap of adjacent codes' ranges as overlap_mhz. In its mismatch samples the bank's AC carries the kit's mismatch. The calibration bench runs the band search of vt_ctrl against the fitted model, with its fitted loop, and the model at every code.

The runs that read a settled frequency (the model and overlap benches and the calibration bench's run of every code) give the card a fast loop by altermod before the run (tau_env 1 ns, tau_loop 2 ns), because the time constants move no rest point, and each run then settles within its own settle time as before. tau_env and tau_loop cannot be changed during a run, because the charge under ddt would step and kick the loop.

## 4 Results

The table below gives the figures of `signoff sim signoff/valtank.toml model` and `overlap` at commit 2b3122b, one corner a run on one core. The transistors are the whole oscillator with the pair, the tail and the bank extracted and the other cells from their schematics, and the fit runs on the same netlists. The CPU time is that of the whole bench at one point, children included.

| Corner | Model error at codes 0, 16, 31 (%) | freq_error_pct | overlap_mhz (least, codes) | CPU, model / overlap (s) |
|---|---|---|---|---|
| typ | -0.21, -0.37, -0.51 | 0.51 | 37.9 (0 and 1) | 243 / 85 |
| slow_hot | -0.19, -0.35, -0.53 | 0.53 | 22.9 (0 and 1) | 215 / 86 |
| slow_cold | +0.04, -0.12, -0.18 | 0.18 | 41.4 (0 and 1) | 264 / 102 |
| fast_cold | -0.15, -0.30, -0.49 | 0.49 | 53.2 (0 and 1) | 269 / 100 |
| fast_hot | -0.12, -0.29, -0.37 | 0.37 | 27.4 (0 and 1) | 247 / 117 |

With 10 mismatch samples at typ, overlap_mhz lies between 36.6 MHz and 39.3 MHz (940 s of CPU for the nominal run and the 10 samples). The model's error grows with the code at most corners, so the model runs up to 0.5% low at the top of the band. Both benches are over the simulation plan's 120 s and 40 s a point. Most of the model bench goes to the transistors, which run on until the amplitude loop has settled, and most of the overlap bench goes to the describing-function search.

### 4.1 Fit with held detector and fitted loop

The tables below give the figures of the three model benches at typ and slow_hot on the present fit (commit 8250f07 for the model bench, and commit c7f40b7, whose fit is the same, for the overlap and calibration benches), against the same benches at commit da9e4f8 on the same netlists (extracted pair, tail and bank). Each is one `signoff sim signoff/valtank.toml BENCH --corner CORNER --samples 0 -j 1`, and its CPU time is that of the whole command, children included, from /usr/bin/time. The machine ran two other workers' simulations at the same time, at a load of 8 to 10 on 8 cores, so the CPU times are higher than those of the table above, and compare with each other only.

| Bench | Figure | typ, da9e4f8 | typ, present | slow_hot, da9e4f8 | slow_hot, present |
|---|---|---|---|---|---|
| model | error at codes 0, 16, 31 (%) | -0.265, -0.436, -0.586 | -0.136, -0.152, -0.273 | -0.293, -0.292, -0.410 | -0.077, -0.074, -0.189 |
| model | freq_error_pct | 0.586 | 0.274 | 0.410 | 0.189 |
| model | step_settle_ns | | 70.9 | | 108.2 |
| overlap | overlap_mhz | 37.75 | 37.86 | 23.11 | 23.04 |
| calibration | chosen and best code, code_error | 20, 20, 0 | 20, 20, 0 | 22, 22, 0 | 22, 22, 0 |

The CPU time of each bench at one point is given below.

| Bench | typ, da9e4f8 (s) | typ, present (s) | slow_hot, da9e4f8 (s) | slow_hot, present (s) |
|---|---|---|---|---|
| model | 475 | 388 | 537 | 320 |
| overlap | 203 | 181 | 223 | 173 |
| calibration | 265 | 222 | 294 | 246 |

The fit now takes about 530 cycles of the core at typ, with its loop step, against about 920 before at codes 0, 16 and 31, and the overlap bench runs all three codes where it ran two. The model bench's transistors are the larger part of it. Their frequency at the earlier 40 ns stop was still falling (design failure note "Model bench's transistors started with the coil shorted"), and from the present start they settle nearer their final frequency, which moves the model's error by up to 0.3%. The plan's 120 s, 40 s and 60 s a point are not met.

The planted fault tests/faults/varactor_one_finger.patch places both varactor cells with one finger. On a patched copy at commit 2b3122b, the overlap bench gave -33.0 MHz at typ, and on one at commit 59c9cd6, with the present fit, -31.7 MHz.
