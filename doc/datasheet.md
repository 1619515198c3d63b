# valtank 2.4 GHz LC VCO datasheet

## 1 Description

valtank is an LC VCO for the 2.4 GHz band on IHP SG13G2, built from sg13_lv transistors, cap_cmim, rppd and rhigh resistors and the kit's sg13_hv_svaricap varactor. It runs from 1.08 V to 1.32 V over -40 C to 125 C and covers 2.30 GHz to 2.60 GHz at every corner with a 5-bit bank and a varactor tuned by the PLL's charge pump. Band-selection logic searches the bank code against a 40 MHz reference, and a test mode forces the code and brings the detector voltage and the divided clock out to a production tester.

A complementary cross-coupled pair drives the tank from a PMOS tail. At start-up the tail is driven as hard as its headroom allows, and the start-up margin is taken there. In regulation the amplitude loop sets the tail current through a control device in weak inversion, so the current grows nearly exponentially with the loop's output and the loop's gain follows the amplitude rather than the tank's parallel resistance. At power-up, and whenever EN is low, the loop's output is held at a start level just below its range, so the tail starts from a small current and rises under the loop until the detector reads its setpoint. The tank therefore runs between about 0.6 and 0.75 V differential peak at every code and corner. A buffer drives the LO outputs, and three TSPC dividers make the divide-by-8 clock for the logic. The block diagram is shown below.

```
 IREF --> vt_tail <-- VCTRL <-- vt_aac <-- DET, REP <-- vt_detector --> ATESTP, ATESTN
            |  PBIAS --> vt_bias --> NBIAS, VB
           TAIL
            |
        vt_pair (PMOS)
 OUTP +------+---------+-------------+ OUTN
      | coil | vt_bank | vt_varactor |
      |      | CODE    | VTUNE       |
        vt_pair (NMOS)

 OUTP/OUTN --> vt_buffer --> LOP, LON
                         --> vt_div2 x3 --> DIV8 --> vt_ctrl --> CODE, ATEST_EN, CTEST_EN
                                                 --> vt_ctest --> CTEST
```

The pair, the tail and the bank are drawn, and the transistor figures in this datasheet come from their extraction with the other cells as schematics with estimated wire loads. The model's figures come from vt_vco fitted at each corner to those same netlists. Each figure names the run that made it.

## 2 Pins

The top subcircuit valtank (spice/valtank.spice) has the ports below.

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V |
| IREF | input | 100 uA drawn out of the pin by a reference of 1 Mohm or more output resistance. The pin follows VDD, so a lower resistance lets IREF, the amplitude and the frequency move with the supply. |
| EN | input | enables the tail, while the bias and detector stay on; while it is low the amplitude loop is held at its start level, so a rising EN starts the oscillator as a supply ramp does |
| VTUNE | input | 0.1 V to VDD - 0.1 V |
| CODE0 to CODE4 | input | bank code, 0 is the lowest frequency |
| LOP, LON | output | rail-to-rail LO, 100 fF load each |
| DIV8 | output | LO divided by 8, to vt_ctrl |
| ATEST_EN | input | turns on the detector's test copy, which drives ATESTP and ATESTN |
| ATESTP, ATESTN | output | detector voltage and its zero-amplitude level, for a 10 pF and 1 Mohm tester input, at VSS while ATEST_EN is low |
| CTEST_EN, CTEST | input, output | DIV8 to the tester, 2 pF load |

The logic vt_ctrl (rtl/vt_ctrl.sv) has the ports below. Its clock is a 40 MHz reference.

| Port | Direction | Description |
|---|---|---|
| clk_ref, rst_n | input | reference clock, asynchronous reset with synchronous release |
| div8 | input | DIV8 from valtank |
| cal_start | input | a rising level starts a band search, synchronised |
| target[9:0] | input | count wanted in a 32-cycle window (244 for 2.44 GHz), held static while a search runs because it enters without a synchroniser |
| short_window | input | 8-cycle windows in place of 32 outside a search, synchronised |
| test_mode | input | test mode, synchronised |
| test_code[4:0] | input | code forced in test mode, held static while test_mode is high because it enters without a synchroniser and a change can show a mixed code for one reference cycle |
| code[4:0] | output | bank code, 16 after reset |
| cal_done | output | search finished |
| count[9:0], count_valid | output | count of the last window |
| atest_en, ctest_en | output | test enables, high in test mode |

## 3 Operating corners

Every row is simulated at the five corners below. The slow corners are at 1.08 V for headroom, and the passives (resistors, MIM capacitors, HBT) are set against the band edges: slow_cold takes the smaller capacitance, which raises code 0 most, and fast_hot the larger, which lowers code 31 most. The coil's TopMetal2 and TopMetal1 take the SG13G2 process specification's target sheet resistance at typ, its maximum with the wcs passives and its minimum with the bcs passives, where the tank's loss is highest and lowest.

| Corner | Process | VDD | Temperature | Passives | TopMetal2, TopMetal1 |
|---|---|---|---|---|---|
| typ | tt | 1.20 V | 25 C | typical | 11, 18 mohm/sq |
| slow_hot | ss | 1.08 V | 125 C | wcs | 14.5, 21 mohm/sq |
| slow_cold | ss | 1.08 V | -40 C | bcs | 7.5, 15 mohm/sq |
| fast_cold | ff | 1.32 V | -40 C | bcs | 7.5, 15 mohm/sq |
| fast_hot | ff | 1.08 V | 125 C | wcs | 14.5, 21 mohm/sq |

The other crossings of these ranges (slow and cold transistors at both supplies with both passive corners, fast and hot at 1.08 V with bcs passives, and typical with wcs and with bcs), each with the coil's metal at its passive corner, were run outside CI with `make crossings` on the extracted core, and the report "Crossings" gives their figures. Every row of the tune, gm, detector and startup benches held at each of them. The least start-up margin among them is 3.50 at slow_cold_wcs, above the target of 3.0, and the latest start is 99.5 ns, at the same crossing. The start from EN peaks at up to 1.34 V (slow_cold_high_wcs), above the project's target of 1.0 V, as at the locked corners.

## 4 Electrical characteristics

The table below gives every row of the specification with its limit, and the project's target rows, with the figures of one whole `signoff run signoff/valtank.toml` at commit 297e42a (the CI script on a clean clone), at each of the five corners with the coil at each corner's metal. The source column says what was simulated: the extracted core is the whole circuit with the pair, the tail and the bank extracted (section 9) and the other cells from their schematics with estimated wire loads, the model is vt_vco fitted to those netlists at the same corner (section 8), and the logic rows come from Icarus and from the stock OpenROAD flow. Where a row holds at one corner only, the other corners show a dash. Every row of the specification was met. Of the project's targets, startup_margin_target and en_start_peak were not, and they stand in signoff/pending.

| Row | Limit | Source | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| coverage_low, f at code 0, VTUNE 0.1 V (GHz) | 2.30 GHz or less | extracted core | 2.023 | 1.958 | 2.156 | 2.078 | 1.896 |
| coverage_high, f at code 31, VTUNE VDD - 0.1 V (GHz) | 2.60 GHz or more | extracted core | 2.855 | 2.841 | 3.011 | 2.855 | 2.668 |
| coverage_low_wide (stretch, GHz) | 2.20 GHz or less | extracted core | 2.023 | - | - | - | - |
| coverage_high_wide (stretch, GHz) | 2.70 GHz or more | extracted core | 2.855 | - | - | - | - |
| code_overlap, least of adjacent codes (MHz) | 0 MHz or more | model | 37.9 | 23.0 | 41.9 | 52.3 | 26.3 |
| code_overlap_mismatch, 10 samples (MHz) | 0 MHz or more | model | 36.3 to 38.7 | - | - | - | - |
| amplitude_min, amplitude_max, over 32 codes (V) | 0.4 V to 1.0 V | extracted core | 0.699 to 0.713 | 0.680 to 0.716 | 0.611 to 0.628 | 0.666 to 0.679 | 0.696 to 0.750 |
| amplitude_min_mismatch, amplitude_max_mismatch, codes 0 and 31, 10 samples (V) | 0.4 V to 1.0 V | extracted core | 0.626 to 0.836 | - | - | - | - |
| startup_margin, gm ratio, worst code and VTUNE end | 2.5 or more | extracted core | 7.39 | 2.74 | 5.52 | 18.03 | 4.36 |
| startup_margin_target (project row) | 3.0 or more | extracted core | 7.39 | 2.74 (open) | 5.52 | 18.03 | 4.36 |
| startup_time, t90 at codes 0 and 31, later of the supply and EN starts (ns) | 150 ns or less | extracted core | 69.0 to 74.3 | 95.1 to 116.0 | 71.7 to 89.2 | 52.4 to 57.0 | 80.6 to 91.8 |
| en_start_peak, envelope peak of the start from EN (project row, V) | 1.0 V or less | extracted core | 1.06 to 1.15 (open) | 0.75 to 0.93 | 1.05 to 1.11 (open) | 1.28 to 1.32 (open) | 0.78 to 0.93 |
| aac_stability, worse of four steps at codes 0 and 31 (%) | 20% or less | extracted core | 0.4 to 2.7 | 1.4 to 3.0 | 1.5 to 2.2 | 1.2 to 2.5 | 1.3 to 3.8 |
| aac_overshoot_target (project row, %) | 10% or less | extracted core | 0.4 to 2.7 | 1.4 to 3.0 | 1.5 to 2.2 | 1.2 to 2.5 | 1.3 to 3.8 |
| aac_settling, within 1% after each step (project row, ns) | 100 ns or less | extracted core | 37.2 to 39.7 | 60.5 to 95.5 | 40.3 to 41.3 | 18.4 to 32.1 | 71.5 to 80.6 |
| detector_linearity (%) | 10% or less | extracted core | 3.48 | 3.59 | 4.61 | 3.93 | 3.92 |
| pushing, worst of codes 0, 16, 31 (MHz/V) | 50 MHz/V or less | extracted core | 43.5 | - | - | - | - |
| power, code 16 (mW) | 10 mW or less | extracted core | 5.87 | - | - | - | - |
| phase_noise, estimate (stretch, dBc/Hz) | -110 dBc/Hz or less | extracted core | -120.7 | -118.7 | -122.3 | -121.9 | -118.2 |
| count_typ, count (counts) | 1 count or less | extracted core with logic | 0.70 | 0.23 | 0.24 | 0.11 | 0.08 |
| model_agreement, worst of codes 0, 16, 31 (%) | 1.5% or less | model against extracted core | 0.27 | 0.19 | 0.04 | 0.27 | 0.12 |
| calibration, chosen against best code (codes) | 1 code or less | model with logic | 0 | 0 | 0 | 0 | 0 |
| div8_ratio, DIV8 x 8 over the tank at code 31 (project row) | 0.995 to 1.005 | extracted core | 1.0000 | 1.0000 | 1.0000 | 1.0000 | 1.0000 |
| logic_bench, logic_reset | 0 | logic in Icarus | 0, 0 | - | - | - | - |
| flow_violations | 0 | routed logic | 0 | - | - | - | - |
| flow_slack_slow, flow_slack_fast (ns) | 0 ns or more | routed logic | 0.150, 0.110 | - | - | - | - |

The amplitude rows are run with VTUNE at VDD/2. At the ends of the tuning range the startup bench gives the settled level of each start (code 0 at VTUNE 0.1 V and code 31 at VDD - 0.1 V, extracted core, same run): 0.610 V (slow_cold, code 0) to 0.745 V (fast_hot, code 31), within the amplitude limits, though no row holds it.

The gm bench also prints the tail's Vds at full current, which is 0.127 V at typ, 0.089 V at slow_hot, 0.030 V at slow_cold, 0.207 V at fast_cold and 0.172 V at fast_hot, so at full current the tail runs in triode at every corner, and its current there is set by the headroom rather than by the mirror. The worst gm ratio is at code 0 with VTUNE at 0.1 V at every corner. The rows that come closest to their limits are pushing (43.5 MHz/V at typ, against 10.5 MHz/V with the earlier linear loop control at commit 0c0939e), coverage_high (2.668 GHz at fast_hot), startup_margin (2.74 at slow_hot), and among the targets aac_settling (95.5 ns at slow_hot, code 0, where the tail regulates near its headroom).

The plots below come from the same run and from the coil model. They are written by `make plots` (doc/plots.py), which needs matplotlib, and each names its source in its lower corner.

![Tuning curves of every code at typ, model](plots/tuning.png)

![Amplitude against code at the five corners, extracted core](plots/amplitude.png)

![Start-up envelope at code 0 at the five corners, extracted core](plots/startup.png)

The bench behind each figure is listed below.

| Bench | What it runs |
|---|---|
| tune | whole circuit, code 0 at VTUNE 0.1 V and code 31 at VDD - 0.1 V, run on in 20 ns steps from 75 ns until two successive 40-cycle frequencies agree within 0.5 MHz, and DIV8 against the tank over the last 80 cycles at code 31 |
| amplitude | core, buffer and first two dividers at each of the 32 codes, envelope from 30 ns to 60 ns, extrapolated where it still closes in |
| gm | AC admittance of the pair at full tail current against the rest of the tank, at each code's resonance, through ammeters in series with the pair, at VTUNE of 0.1 V and VDD - 0.1 V, the worse of the two |
| startup | whole circuit from a 20 ns ramp of VDD, IREF, EN and VTUNE, and again with the supply up and EN rising at 1 ns from an operating point with EN low, each with a seeded noise kick of 20 pA/rtHz and run until its envelope has settled or closes in as one exponential (at most 260 ns); code 0 at VTUNE 0.1 V and code 31 at VDD - 0.1 V; final level from the last 30 ns; t90 is the later of the two starts |
| aac | whole circuit, 10% steps of IREF up and down with ATEST_EN low, then up with ATEST_EN rising at the same time and down with it high, 100 ns each; code 0 at VTUNE 0.1 V and code 31 at VDD - 0.1 V; overshoot, and the time until the envelope stays within 1% of its level extrapolated from the last 30 ns of each step |
| detector | whole circuit in test mode, the tester's reading with EN low and at codes 0, 16 and 31, each at IREF of 85, 100 and 115 uA, fitted through zero |
| pushing | whole circuit at codes 0, 16 and 31, VTUNE held at 0.6 V and IREF from 100 uA beside 1 Mohm, frequency at VDD less and more 60 mV |
| power | whole circuit at code 16, supply current over a settled 40-cycle window |
| phase_noise | Leeson estimate at code 16 from .noise at the regulated tail current and the loaded tank Q |
| count | whole circuit with vt_ctrl in ngspice through d_cosim, test code 16, one 8-cycle window |
| model | fit at the corner, then the model and the whole circuit at codes 0, 16 and 31 with VTUNE at VDD/2 |
| overlap | fit at the corner, then the model at every code with VTUNE at 0.1 V, VDD/2 and VDD - 0.1 V |
| calibration | fit at the corner, then vt_ctrl through d_cosim against the model from reset with target 244, and the model at every code for the best one |
| logic | the five logic testbenches in Icarus |
| flow | the stock OpenROAD flow on vt_ctrl and its own timing session at the slow and the fast corner |

## 5 Tank and coil

The coil is a symmetric two-turn octagon of TopMetal2 with a GatPoly patterned shield, 300 um across, 12 um wide with 8.5 um spacing, reached from the core by a 150 um pair of TopMetal2 leads 20 um wide and 5 um apart. Its lumped model is generated from the geometry and the kit's metal stack, as "valtank tank coil", section 3, describes. It holds the leads, the gap at the ports, the jog at the crossover and the skin effect, and every metal resistance in it follows the corner's sheet resistance of TopMetal2 and TopMetal1. The model gives the figures below at 2.44 GHz, seen from the core, each at the temperature of the corners that run there and with their metal. They come from the generator's ngspice AC run of the netlist (`--report 2.44e9` with `--temp` and `--param rsq_tm2=...`, `--param rsq_tm1=...` as in the row).

| Temperature | Metal (TopMetal2, TopMetal1) | L | Q | R |
|---|---|---|---|---|
| -40 C | 7.5, 15 mohm/sq (slow_cold, fast_cold) | 2.014 nH | 18.2 | 1.70 ohm |
| 25 C | 11, 18 mohm/sq (typ) | 2.045 nH | 11.4 | 2.76 ohm |
| 125 C | 14.5, 21 mohm/sq (slow_hot, fast_hot) | 2.074 nH | 7.61 | 4.18 ohm |

L and Q of the coil model against frequency are shown below at the three temperatures.

![Coil L and Q against frequency, coil model](plots/coil_lq.png)

The bank has 31 differential units in binary groups, each two 8.3 um cap_cmim in series with a 15 um NMOS switch, whose nodes are biased from the buffered code bit through rhigh. A unit switches its capacitance in when its code bit is low, so code 0 gives the lowest frequency. The varactor pair is two sg13_hv_svaricap of 9.74 um by 0.8 um with 10 fingers each, gates on the tank and well on VTUNE.

## 6 Amplitude loop and detector

The detector reads the tank through 97 fF coupling capacitors onto PMOS followers biased at VB, so DET sits at the lowest gate voltage plus Vsg. A replica follower on VB gives the zero-amplitude level REP. The loop amplifier vt_aac compares DET with REP less the drop of a 20 uA setpoint current in 9.4 kohm of rhigh, and drives VCTRL, the gate of the tail's control device MNC. The rhigh's temperature coefficient of -2300 ppm/K lowers the amplitude at the hot corners, where the tail is near its headroom, and raises it at the cold ones.

MNC is 100 um wide at L 0.3 um with no degeneration, so over the loop's range it runs in weak and moderate inversion, and the tail current grows nearly as exp(VCTRL / n Vt). The amplitude's slope against VCTRL is then close to the amplitude over n Vt, whatever the tank's parallel resistance, which spreads about four to one over code, temperature and metal. A linear control made the loop's gain follow that resistance (design failure note "Amplitude loop gain over the band"). What remains is the temperature slope of n Vt, and at the hot corners, code 0, a tail near its headroom. The compensation is 2.0 pF of cap_cmim with a 6 kohm rppd zero, to VSS. In series with MNC, MN2 caps the tail diode's current at 400 uA, which lets the tail run into triode at start-up (section 4, tail Vds).

A floor (MFL) keeps the control voltage at or above a start level VPRE, where MNC passes about 5 uA and the tail about 0.25 mA, and a switch holds it at VPRE while EN is low. A start from a supply ramp and a start from EN therefore begin from the same small current, and the loop never winds up while the oscillator is disabled. The start from EN still overshoots at the fast corners (row en_start_peak, design failure note "Wound-up start from EN").

The tester never sees DET or REP. A test copy of the followers, their hold capacitor and the replica drives ATESTP and ATESTN directly. While ATEST_EN is low its supply is switched off and both outputs are held at VSS.

## 7 Band selection and test mode

vt_ctrl counts rising edges of DIV8 during a window of 32 reference cycles (8 with short_window). The window edges are synchronised into the DIV8 domain, and the count is taken across once it is still. A search sets one code bit a window from the MSB, waits 4 reference cycles for the tank, and keeps the bit when the count is below the target. A sixth window then counts code + 1, and the code whose count is nearer the target is kept.

In test mode test_code is forced onto code, and atest_en and ctest_en are raised. The count bench runs the whole circuit in this mode at typical and at every corner.

The logic has no register interface. Its state that a user sees is held in the registers below, all reset by rst_n.

| Register | Bits | Reset | Clock | Content |
|---|---|---|---|---|
| code | 5 | 16 | clk_ref | result of the last search, or test_code in test mode |
| cal_done | 1 | 0 | clk_ref | set when a search ends, cleared when the next one starts |
| count | 10 | 0 | clk_ref | DIV8 edges in the last window, 0 when DIV8 gave none before the drain limit |
| count_valid | 1 | 0 | clk_ref | high for one cycle when count is loaded |
| atest_en, ctest_en | 1 each | 0 | clk_ref | test_mode after its synchroniser |
| edges | 10 | 0 | div8 | running edge count of the open window |

The reset is released through a two-stage synchroniser (vt_sync), and cal_start, test_mode and short_window each pass one on clk_ref. short_window is synchronised because an edge on the cycle that loads the window timer could load a 15- or 23-cycle window. Windows outside a search therefore start two reference cycles after the reset release, once short_window has passed its synchroniser. target and test_code enter without a synchroniser and must be held static while they are used (section 2).

### 7.1 Implementation

vt_ctrl is placed and routed by the kit's stock OpenROAD flow on ihp-sg13g2 with the slang front end (`make flow`, flow/flow.py). The constraints are clk_ref at 25 ns, div8 at 2.5 ns and a derate of 0.95 early and 1.05 late. The crossings between the two clocks are bounded to 2.5 ns with set_max_delay and have no hold check, and the inputs other than the clocks are bounded to 25 ns. The clock tree is built with clusters of at most 8 sinks and buffers every 100 um, because the Liberty fanout limit of 8 applies to the clock root too (in a scratch run without these settings it drove 16 loads). The script reads the routed database and its OpenRCX parasitics in a timing session of its own at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corner. It also checks on the synthesised netlist that the first flop of each of the six synchronisers drives only its second flop, on the same clock.

The table below gives the figures of the flow bench in the run of section 4 (commit 297e42a), from the routed layout with extracted parasitics.

| Figure | Value |
|---|---|
| Routing DRC, antenna, max slew, capacitance and fanout violations | 0 |
| Synchroniser structure failures | 0 |
| Worst setup and hold slack, slow corner | 0.150 ns (setup, div8 edge counter) |
| Worst setup and hold slack, fast corner | 0.110 ns (hold, ack synchroniser) |

## 8 Model

vt_vco (model/vt_vco.va) is a behavioural model of the oscillator for simulating the synthesizer around it. It is a differential LC tank driven by a tanh negative conductance whose gain is set by an amplitude loop. The tank holds the coil, one capacitance for each bank code, the core's capacitance and a varactor C-V evaluated at the tank's common mode. It uses no event or delay functions, because OpenVAF compiles continuous-time Verilog-A only, and a code change moves capacitance without injecting charge. `make model` compiles it into build/model/vt_vco.osdi, and it is instanced as `Nvco outp outn vtune code0 code1 code2 code3 code4 0 vt_vco_fit`.

The model has the ports below, in this order.

| Port | Direction | Description |
|---|---|---|
| OUTP, OUTN | inout | tank |
| VTUNE | input | varactor well, draws no current |
| CODE0 to CODE4 | input | bank code, high above vth, draw no current |
| VSS | supply | reference |

### 8.1 Equations

The differential voltage is vd = V(OUTP) - V(OUTN). Each code bit is a smooth step, and the core's terms follow the code by straight lines between codes 0, 16 and 31.

```
b_k    = (1 + tanh((V(CODEk) - vth) / vth_w)) / 2
C_bank = c_n, interpolated over the five bits (exactly c_n at code n)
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

Each output returns to vcm through r_cm, which sets the common mode at DC. The two varactor gates are in series across the tank, each at its own instantaneous voltage against the well, so the averaging of C(V) over the swing comes out of the simulation. A noiseless run must start off balance, for example with `.ic v(outp)=0.85 v(outn)=0.15` and `uic`.

### 8.2 Parameters

The parameters come from block simulations at the corner being judged, through the same corner header and cell netlists that signoff gives every bench, so the drawn cells' extraction reaches the model. model/fit.py runs them and writes one card, `.model vt_vco_fit vt_vco (...)`. The coil is run in AC across the band, the bank in AC at each of its 32 codes, and the varactor in AC driven differentially at 33 biases. The core (pair, tail, bias, detector, loop, buffer and first divider, without coil, bank or varactor) is driven by a differential sine at the resonance of codes 0, 16 and 31, and a Newton search finds the amplitude, VCTRL and detector level at which the loop's output and the detector's hold node draw no current and the core's conductance cancels the tank's loss. The fundamental of the drive current gives the core's capacitance, and the mean of the outputs the common mode. The design note "valtank VCO model", section 2, gives the fit's details. v_sat (0.2 V), vth_w (0.01 V) and r_cm (10 kohm) are fixed. tau_env is the time constant of the detector's hold node after a step of the core's amplitude at code 0, and tau_loop is set so that the model's envelope settles within 1% after a step of its setpoint in the time that the transistors' loop takes for the same step, both from a run of the core at the corner. gm_max is twice the gain that the largest loss of codes 0, 16 and 31 needs through the model's limiter at the rest amplitude.

The table below gives the main parameters that the model bench fitted at each corner in the run of section 4 (commit 297e42a, extracted core, coil at each corner's metal). The coil's figures are those of the coil model with its leads, seen from the core. The bank's 32 capacitances fall evenly from c0 to c31, and vth is half the corner's supply.

| Parameter | Meaning | Unit | typ | slow_hot | slow_cold | fast_cold | fast_hot |
|---|---|---|---|---|---|---|---|
| l_coil | coil inductance | nH | 2.040 | 2.062 | 2.003 | 2.003 | 2.062 |
| r_coil | coil series resistance | ohm | 2.78 | 4.21 | 1.68 | 1.68 | 4.21 |
| c_coil | coil winding capacitance | fF | 8.5 | 13.5 | 15.0 | 15.0 | 13.5 |
| c0 | bank at code 0 | fF | 1697 | 1855 | 1537 | 1538 | 1856 |
| c16 | bank at code 16 | fF | 992 | 1072 | 913 | 910 | 1070 |
| c31 | bank at code 31 | fF | 330 | 338 | 329 | 322 | 334 |
| cv_min | varactor gate, least | fF | 412 | 406 | 405 | 418 | 419 |
| cv_max | varactor gate, greatest | fF | 788 | 755 | 774 | 823 | 801 |
| cv_v0 | varactor C-V centre | V | -0.24 | -0.24 | -0.25 | -0.24 | -0.23 |
| cv_w | varactor C-V width | V | 0.53 | 0.60 | 0.51 | 0.48 | 0.57 |
| c_core0 | core at code 0 | fF | 925 | 899 | 788 | 980 | 1073 |
| c_core31 | core at code 31 | fF | 958 | 924 | 824 | 1006 | 1113 |
| c_core_a | core against amplitude | fF/V | 637 | 425 | 640 | 742 | 337 |
| vcm0 | common mode at code 0 | V | 0.340 | 0.379 | 0.321 | 0.307 | 0.353 |
| vcm31 | common mode at code 31 | V | 0.331 | 0.349 | 0.311 | 0.308 | 0.344 |
| a_set0 | loop's amplitude at code 0 | V | 0.717 | 0.700 | 0.606 | 0.694 | 0.731 |
| a_set31 | loop's amplitude at code 31 | V | 0.741 | 0.728 | 0.635 | 0.717 | 0.787 |
| gm_max | gain at full loop output | mS | 25.4 | 39.5 | 14.4 | 15.6 | 42.2 |
| tau_env | envelope time constant | ns | 3.6 | 3.5 | 2.2 | 3.2 | 4.5 |
| tau_loop | loop time constant | ns | 37.2 | 66.4 | 37.6 | 42.6 | 83.6 |

### 8.3 Agreement

The model bench compares the model's frequency with that of the whole circuit on transistors (extracted core) at codes 0, 16 and 31 with VTUNE at VDD/2. The table below gives the model's error in the same run. The model stays within 0.27% at every corner, against the 1.5% of model_agreement, and runs low at typ, slow_hot and fast_cold and slightly high at fast_hot.

| Corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| typ | -0.14% | -0.15% | -0.27% |
| slow_hot | -0.08% | -0.07% | -0.19% |
| slow_cold | +0.04% | -0.03% | +0.03% |
| fast_cold | -0.27% | -0.21% | -0.25% |
| fast_hot | +0.09% | +0.11% | +0.12% |

The model's ranges at each code overlap their neighbours by 23.0 MHz or more at every corner (overlap bench), so VTUNE can reach every frequency between the band's edges with some code. The tuning curves at typ are shown in section 4.

### 8.4 Envelope after a step

IREF sets both the amplitude that the loop holds and the tail current. The model has no IREF input, so its setpoint a_set0 is stepped instead, by 8%, about the envelope's step after IREF's 10% in the aac bench. The model has no path for the tail current, which on the transistors raises the amplitude at once. The figure below gives the envelope at typ, code 0, VTUNE 0.1 V after the first IREF step of the aac bench on the extracted transistors (left) and after the setpoint step of the model fitted at typ (right), from the aac and model benches at typ in the run of section 4 (commit 297e42a). The transistors settled within 1% in 27.1 ns after that step, and the model in 70.6 ns, where the fit predicts 66.8 ns for the transistors' loop alone. A code change, as in the calibration's search, moves the tank's loss and not the tail current, so the loop alone settles it.

![Envelope after a step at typ, code 0: extracted transistors after IREF +10%, model after a_set0 +8%](plots/loop_step.png)

## 9 Layout

The cross-coupled pair, the tail and the bank are drawn by one Magic Tcl script each in layout/, which `make layout` runs. The other cells stay schematic, and the coil stays outside the drawn core. The table below gives each drawn cell, with the area that signoff printed for it (area_um2) in the run of section 4.

| Cell | Size | Area | Arrangement |
|---|---|---|---|
| vt_pair | 38.2 x 39.0 um | 1486 um2 | two rows of 5 um fingers for each pair, halves alternating ABAB then BABA, so each pair is common-centroid; tank nodes on Metal1 bars between the rows and four Metal5 straps |
| vt_tail | 89.0 x 39.2 um | 3489 um2 | the tail and its diode in one array of 102 fingers of 4 um, the diode's two in the middle; the PBIAS mirror interdigitated ABBA, the NB1 mirror 1:4 with one diode strip in every five; MNC 25 fingers of 4 um |
| vt_bank | 216.7 x 101.6 um | 22020 um2 | 31 units and one dummy in a 4 x 8 array, each bit point-symmetric about the centre, the LSB with the dummy as its partner; TopMetal2 tank straps; the code inverters at the left edge |

The pair's fingers are painted rather than placed with the kit's generator, because the generator draws each device in a diffusion of its own, and the two halves of each pair share one source diffusion a row. The tail and the bank use the kit's generators. Magic writes the kit's resistors without their EXTBlock layer (and rhigh without nSD), so the bank script adds those layers over its resistors with KLayout in batch mode. The tail has no resistor. The tail array has no end dummies, because signoff's LVS drops only dummies whose gate is shorted too.

Each cell has its own configuration (signoff/vt_pair.toml, vt_tail.toml, vt_bank.toml) in which the kit's KLayout DRC deck, LVS by netgen and Magic's capacitance extraction run, and which holds its one row on the extracted cell (coverage_high for the pair and the bank, startup_time at code 0 for the tail). The project's own script (layout/rules.py) measures LU.b over every part of each N+ area and the wide-line spaces of Metal1 to TopMetal2 on the drawn GDS. It found no violation in any of the three cells.

Magic gives each finger its own transistor. The extraction is simulated with the parallel fingers of each device (same nets, width and length) merged into one device with m, which the kit's model multiplies exactly, and whose junction areas and perimeters are the fingers' mean, so that the m copies keep their sum (an end finger has a wider diffusion than an inner one), and with each capacitor under 0.1 fF between two inner nets split into two to VSS (layout/reduce_extraction.py, design failure note "Extracted fingers slowed every bench, and ng changed their capacitance"). In a scratch AC run at fast_hot, on the layouts of commit dc20858, the merged netlists gave the same differential capacitance and conductance as Magic's own, and the split capacitors moved the tune bench at typ by 0.02 MHz. Even so, a point of the extracted core takes about 45% longer than the schematics did, and the transient benches solve it with KLU, which cut a point by a third. The drawn bank adds much more tank capacitance than its schematic estimated, 334 fF differential at code 31 against 126 fF (design failure note "The drawn bank carries four times the estimated tank wiring"), and the drawn pair adds about 111 fF of wiring to each tank node (a sum over Magic's extraction of the pair, made while it was drawn at commit dc20858).

![vt_pair](plots/layout_vt_pair.png)

![vt_tail](plots/layout_vt_tail.png)

![vt_bank](plots/layout_vt_bank.png)

## 10 Verification status

Every figure of section 4 comes from one run of the CI script (`.ci/run`) on a clean clone of commit 297e42a with an empty HOME, which built everything from source, ran the tests and then `signoff run` on each configuration. valtank.toml ended with SIGNOFF OPEN: every row of the specification was met, and of the project's rows startup_margin_target (2.74 at slow_hot against 3.0) and en_start_peak (1.32 V at fast_cold against 1.0 V) were not, and stand in signoff/pending with their reasons. The configurations of the drawn cells each ended with SIGNOFF PASS. Their rows, on the same extracted netlists, gave coverage_high of 2.668 GHz at fast_hot for vt_pair and vt_bank, and startup_time at code 0 of 57.0 ns (fast_cold) to 116.0 ns (slow_hot) for vt_tail.

The logic testbenches in tb/ (counter known answers up to 640 in the long window, test mode, reset, the latency of test mode and reset at five offsets from the reference edge, and band search with restarts on the edges of a count and of a window request) run in Icarus from `python3 benches/logic.py`, which prints failures and unknown_outputs. Every bench counts the output bits that are ever unknown once reset has reached the outputs. The flow script's parsers and its synchroniser check have known-answer tests on small cases (tests/cases/flow). Three slips that once passed every testbench (a one-stage vt_sync, test_mode reaching code without its synchroniser, and an edge counter saturating at 511) are now planted as faults (design failure note "Logic testbenches passed three RTL slips"). The model's fit has known-answer and bad-input tests (tests/cases/fit), and so has the calibration bench's reading of its runs (tests/cases/calibration). The coil generator, the envelope and figure scripts, the start-up kick, the extraction reduction, the project's layout rule check and the measurements written inside the decks have pytest suites in tests/. The deck tests run each deck's own measurement lines on ideal stand-ins with known answers (tests/cases/decks).

Nine planted faults are run by `signoff run`, and each was caught in the run above (eight in valtank.toml, the bank's in vt_bank.toml).

| Fault | Where | Caught by |
|---|---|---|
| counter window one reference cycle short | RTL | logic_bench |
| a new cal_start leaves cal_done high | RTL | logic_bench |
| the edge counter starts each window at 2 | RTL | logic_bench |
| vt_sync with one stage | RTL | logic_bench |
| test_mode into the code register without its synchroniser | RTL | logic_bench |
| the edge counter saturating at 511 | RTL | logic_bench |
| tail device at a quarter of its width | schematic and layout script of vt_tail | startup_margin |
| both varactors with one finger | schematic of vt_varactor | code_overlap (model) |
| one bank unit on the gate lines of the wrong bit | layout script of vt_bank | LVS of vt_bank |

The varactor fault was first tried with half the fingers, which left code_overlap at +3.8 MHz at slow_hot, so the fault that is kept uses one finger.

The sign-off runs took 271.9 CPU-minutes together in that run (the last line of `make check`), and the whole CI script 45 minutes of wall time on 8 cores, against the 190 CPU-minutes and 30 minutes of the plan ("valtank architecture", section 3.4), so the budget is not met, and the item stands in the pending list. The run before the latest changes, at commit ebf3cb6, took 475.5 CPU-minutes and 76 minutes. Since then the start-up bench holds its noise for 100 ps in place of 10 ps and runs each start only until it has settled, the aac bench is 60 ns shorter, the tune bench checks its frequency from 75 ns, the model's fit searches three unknowns and starts its transistor runs from the coil's current, and the extraction's merge takes each device's end fingers too, which cut a point of the amplitude bench by 23%. Five attempts to cut the time are recorded (doc/attempts, cpu_budget-1 to -5).

The table below gives each bench's points in that run and their time, taken for each point from the first to the last file written in its run folder, with eight simulations at a time on the 8 cores. The sum over every bench, the planted faults and the drawn cells' configurations is 274 minutes, against the 271.9 CPU-minutes that `make check` measured, so these times stand for CPU time. The drawn cells' configurations add 5 tune points each for vt_bank and vt_pair (code 31 only, 5.3 and 5.2 minutes) and 5 startup points at code 0 for vt_tail (12.6 minutes), and the two planted circuit faults take 3.3 minutes (tail) and 5.9 minutes (varactor).

| Bench | Points | Mean per point (s) | Longest point (s) | All points (min) | Plan per point (s) |
|---|---|---|---|---|---|
| amplitude | 160 + 20 samples | 20 | 31 | 60.2 | 12 |
| aac | 10 | 212 | 303 | 35.3 | 90 |
| count | 5 | 389 | 515 | 32.4 | 150 |
| startup | 10 | 158 | 257 | 26.3 | 120 |
| detector | 5 | 295 | 405 | 24.6 | 180 |
| overlap | 5 + 10 samples | 58 | 86 | 14.5 | 40 |
| model | 5 | 161 | 189 | 13.4 | 120 |
| tune | 5 | 125 | 175 | 10.4 | 60 |
| calibration | 5 | 124 | 164 | 10.3 | 60 |
| pushing | 1 | 336 | 336 | 5.6 | 120 |
| gm | 5 | 38 | 45 | 3.2 | 20 |
| phase_noise | 5 | 38 | 51 | 3.2 | 20 |
| flow | 1 | 123 | 123 | 2.0 | |
| power | 1 | 52 | 52 | 0.9 | 60 |

Some mode changes are not simulated on transistors. A change of bank code while the oscillator runs, as in a band search or on entering test mode, is run on the model only (calibration bench). The count bench enters test mode after the logic's reset with the oscillator running, so ATEST_EN and CTEST_EN rise under oscillation there, but its test code 16 equals the code after reset, so the bank does not switch. EN rising (startup bench) and ATEST_EN rising during an IREF step (aac bench) are run on the extracted core too.

The crossings of the specification's ranges were run outside CI (the report "Crossings", written by `make crossings`) on the extracted core with the coil's metal at each crossing's passive corner, the tune, gm and detector benches at commit 70a4494 and the startup bench at commit 79e52ff, whose cells are the same. Every row of the specification held at each of them, and en_start_peak missed its target at six of the eight, as at the locked corners. Mismatch was run for the amplitude rows with 10 fixed-seed samples at typ, and for code_overlap_mismatch through the bank's AC in the model's fit. The drawn cells' mismatch enters through the kit's models of their devices. For a device with m, the kit's model scales the threshold and mobility mismatch with 1/sqrt(m W L), but draws one width and one length deviation (4 nm and 2 nm) for all m copies, so the merged fingers carry the width and length mismatch of a single finger, more than the separate fingers of the layout would. The amplitude with mismatch spread from 0.626 V to 0.836 V in the run of section 4, against 0.662 V to 0.767 V at commit ebf3cb6, where each device's end fingers were still apart; the fixed seeds draw different values once the device count changes, so ten samples do not tell how much of the difference is the merge.

The amplitude loop settles within 1% of its extrapolated level in 97.1 ns or less after every step at every corner (row aac_settling), with least margin at slow_hot, code 0, where the tail regulates near its headroom. The earlier compensation's slow tail and the attempts that led to the present loop are in the design failure notes "Amplitude loop speed-up rings at slow_cold, code 31" and "Amplitude loop gain over the band". The start from EN overshoots at the fast corners (en_start_peak, 1.33 V at fast_cold), and the start-up margin at slow_hot with the maximum metal is 2.74 against the project's target of 3.0 (attempts in doc/attempts, startup_margin_target-1 to -3). Both stand in the pending list.