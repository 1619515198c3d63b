# valtank VCO model

## 1 Design

The behavioural model vt_vco (model/vt_vco.va) represents the oscillator as a differential LC tank driven by a tanh negative conductance, whose gain is set by an amplitude loop. The tank holds the coil, one capacitance for each bank code, the capacitance of the core and a varactor C-V that is evaluated at the tank's common mode. Every element is continuous in time, so OpenVAF compiles it (`make model` writes build/model/vt_vco.osdi), and a code change moves capacitance without injecting charge.

The parameters come from block simulations of the cells at the corner being judged, through the same corner header and cell netlists that signoff gives every bench. The drawn cells' extraction therefore reaches the model. The fit (model/fit.py) writes one card, `.model vt_vco_fit vt_vco (...)`, with every parameter.

The model has the ports below, in this order.

| Port | Direction | Description |
|---|---|---|
| OUTP, OUTN | inout | tank |
| VTUNE | input | varactor well, draws no current |
| CODE0 to CODE4 | input | bank code, high above vth, draw no current |
| VSS | supply | reference |

It is instanced as `Nvco outp outn vtune code0 code1 code2 code3 code4 0 vt_vco_fit`.

## 2 Equations

The differential voltage is vd = V(OUTP) - V(OUTN). Each code bit is a smooth step, and the code value sets the core terms by straight lines between codes 0, 16 and 31.

```
b_k    = (1 + tanh((V(CODEk) - vth) / vth_w)) / 2
C_bank = c_n interpolated over the five bits (exactly c_n at code n)
A      : tau_env dA/dt = (pi/2) |vd| - A
C_core = c_core(code) + c_core_a (A - a_set(code))
vcm    = vcm(code) + vcm_a (A - a_set(code))
C_v(v) = cv_min + (cv_max - cv_min) (1 + tanh((v - cv_v0) / cv_w)) / 2 + cv_k v
C_var  = (C_v(vcm + vd/2 - VTUNE) + C_v(vcm - vd/2 - VTUNE)) / 4
I_tank = (c_coil + C_bank + C_core + C_var) dvd/dt
V_coil = r_coil I_L + l_coil dI_L/dt
I_neg  = -g v_sat tanh(vd / v_sat),   g = gm_max (1 + tanh x) / 2
x      : tau_loop dx/dt = (a_set(code) - A) / a_set(code), held within -3 to 3
```

Each output returns to vcm through r_cm, which sets the common mode at DC. The varactor term takes two gates in series across the tank, each seeing its own instantaneous voltage against the well, so its large-signal averaging over the swing comes out of the simulation. The loop integrator starts near full gain at the operating point, and a noiseless run needs a start off balance (for example `.ic v(outp)=0.7 v(outn)=0.3`).

## 3 Parameters

The parameters are listed below. Those marked fixed are set by the fit to the values given and are not taken from a simulation.

| Parameter | Unit | Meaning | Source |
|---|---|---|---|
| l_coil, r_coil, c_coil | H, ohm, F | series L and R of the coil, with its winding capacitance across | coil AC, 1.6 GHz to 3.6 GHz |
| c0 to c31 | F | bank capacitance at each code, at that code's resonance | bank AC at each code |
| cv_min, cv_max, cv_v0, cv_w, cv_k | F, F, V, V, F/V | C-V of one gate against the well | varactor AC, driven differentially |
| a_set0, a_set16, a_set31 | V | differential peak amplitude where the loop rests | describing-function runs |
| c_core0, c_core16, c_core31, c_core_a | F, F/V | capacitance of the core and its slope with amplitude | describing-function runs |
| vcm0, vcm16, vcm31, vcm_a | V, V/V | tank common mode and its slope with amplitude | describing-function runs |
| gm_max | S | gain at full loop output, three times the largest tank loss | describing-function runs |
| vth | V | code threshold, half the supply | corner |
| v_sat, vth_w, r_cm, tau_env, tau_loop | V, V, ohm, s, s | 0.2, 0.01, 10 k, 1 ns, 2 ns | fixed |

## 4 Fit

The coil is driven differentially with its substrate grounded, and the fit takes the winding capacitance that leaves the flattest inductance over the band. The bank is run in AC at each of the 32 codes. The varactor is driven differentially at 33 gate biases from -1.6 V to 1.6 V against the well, because its well is a virtual ground only in that mode. Driven from one gate, the well's own resistance shows as loss and hides about a quarter of the capacitance.

The core is run without coil, bank or varactor: pair, tail, bias, detector, loop, buffer and first divider with the wire loads of vt_core and valtank. A floating sine source across OUTP and OUTN drives it at the resonance of codes 0, 16 and 31 (0 and 31 only for the overlap bench, with code 16 taken halfway), and VCTRL is held by a source. The fundamental of the source current gives the core's conductance and capacitance, and the mean of the outputs gives the common mode. Two conditions are solved together by a Newton search with Broyden updates: the loop's output current into the held VCTRL is zero, and the core's conductance cancels the tank's loss. The held VCTRL moves the loop's rest amplitude by tens of millivolts, so both are solved at once. The detector's hold node needs tens of cycles to reach its level, so one run of 80 cycles finds it first and each later run starts from the level of the run before. The search takes runs of 20 cycles until it comes near, and runs of 80 cycles from then on, because the tail and bias nodes drift by up to 10% of the conductance over that time (slow_cold). The search of each later code starts from the last one's Jacobian with long runs. Each code is searched again at the frequency that its own core capacitance gives when that lies more than 1% away. Every step is written to search.log in the fit's folder.

A fit fails, and the bench with it, on any ngspice error, a missing or garbled result file, a C-V fit off by more than 5% of its top or a search that does not converge in 12 steps or five long runs.

## 5 Benches

The model bench fits the model, runs it at codes 0, 16 and 31 with VTUNE at VDD/2, and runs the whole oscillator on transistors at the same points from the fit's loop voltage and amplitude. The transistors run on in 10 ns steps until two successive 20-cycle frequencies agree within 2 MHz. It prints the worst relative difference as freq_error_pct. The overlap bench fits its own model, runs it at every code with VTUNE at 0.1 V, VDD/2 and VDD - 0.1 V, and prints the least overlap of adjacent codes' ranges as overlap_mhz. In its mismatch samples the bank's AC carries the kit's mismatch.

## 6 Results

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
