# valtank VCO model

## 1 Design

The behavioural model vt_vco (model/vt_vco.va) represents the oscillator as a differential LC tank driven by a tanh negative conductance, whose gain is set by an amplitude loop. The tank holds the coil, one capacitance for each bank code, the capacitance of the core and a varactor C-V that is evaluated at the tank's common mode. Every element is continuous in time, so OpenVAF compiles it (`make model` writes build/model/vt_vco.osdi), and a code change moves capacitance without injecting charge.

The parameters come from block simulations of the cells at the corner being judged, through the same corner header and cell netlists that signoff gives every bench. The drawn cells' extraction therefore reaches the model. The fit (model/fit.py) writes one card, `.model vt_vco_fit vt_vco (...)`, with every parameter.

The ports, the equations and the parameters at each corner are in the datasheet, section 8. This note describes how the parameters are found.

## 2 Fit

The coil is driven differentially with its substrate grounded, and the fit takes the winding capacitance that leaves the flattest inductance over the band. The bank is run in AC at each of the 32 codes. The varactor is driven differentially at 33 gate biases from -1.6 V to 1.6 V against the well, because its well is a virtual ground only in that mode. Driven from one gate, the well's own resistance shows as loss and hides about a quarter of the capacitance.

The core is run without coil, bank or varactor: pair, tail, bias, detector, loop, buffer and first divider with the wire loads of vt_core and valtank. A floating sine source across OUTP and OUTN drives it at the resonance of codes 0, 16 and 31 (0 and 31 only for the overlap bench, with code 16 taken halfway), and VCTRL is held by a source. The fundamental of the source current gives the core's conductance and capacitance, and the mean of the outputs gives the common mode. Two conditions are solved together by a Newton search with Broyden updates: the loop's output current into the held VCTRL is zero, and the core's conductance cancels the tank's loss. The held VCTRL moves the loop's rest amplitude by tens of millivolts, so both are solved at once. The detector's hold node needs tens of cycles to reach its level, so one run of 80 cycles finds it first and each later run starts from the level of the run before. The search takes runs of 20 cycles until it comes near, and runs of 80 cycles from then on, because the tail and bias nodes drift by up to 10% of the conductance over that time (slow_cold). The search of each later code starts from the last one's Jacobian with long runs. Each code is searched again at the frequency that its own core capacitance gives when that lies more than 1% away. Every step is written to search.log in the fit's folder.

A fit fails, and the bench with it, on any ngspice error, a missing or garbled result file, a C-V fit off by more than 5% of its top or a search that does not converge in 12 steps or five long runs.

## 3 Benches

The model bench fits the model, runs it at codes 0, 16 and 31 with VTUNE at VDD/2, and runs the whole oscillator on transistors at the same points from the fit's loop voltage and amplitude. The transistors run on in 10 ns steps until two successive 20-cycle frequencies agree within 2 MHz. It prints the worst relative difference as freq_error_pct. The overlap bench fits its own model, runs it at every code with VTUNE at 0.1 V, VDD/2 and VDD - 0.1 V, and prints the least overlap of adjacent codes' ranges as overlap_mhz. In its mismatch samples the bank's AC carries the kit's mismatch.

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

The planted fault tests/faults/varactor_one_finger.patch places both varactor cells with one finger. On a patched copy at commit 2b3122b, the overlap bench gave -33.0 MHz at typ.
