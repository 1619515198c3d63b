# valtank

valtank is a 2.4 GHz LC VCO for the radio of an industrial sensor node, on IHP SG13G2 sg13_lv devices. It runs from 1.08 V to 1.32 V over -40 C to 125 C, covers 2.30 GHz to 2.60 GHz at every corner, has band-selection logic that searches the bank code against a 40 MHz reference, and has a test mode that forces the code and brings the detector voltage and the divided clock out to a production tester.

A complementary cross-coupled pair, fed by a PMOS tail under an amplitude loop, drives a tank made of a two-turn coil of about 2.0 nH with its 150 um leads, a 5-bit binary cap_cmim bank and an accumulation-mode MOS varactor pair. A peak detector with a zero-amplitude replica feeds the loop and the test outputs. A buffer drives the LO outputs and three TSPC divide-by-2 stages, whose DIV8 clock is counted by the SystemVerilog logic.

```
 IREF --> vt_tail <-- VCTRL <-- vt_aac <-- DET, REP <-- vt_detector --> ATESTP, ATESTN
            |  PBIAS --> vt_bias --> NBIAS, VB
           TAIL
            |
        vt_pair (PMOS)
 OUTP +------+---------+-------------+ OUTN     coil: coil/vt_coil.py -> vt_coil.spice
      | coil | vt_bank | vt_varactor |
      |      | CODE    | VTUNE       |
        vt_pair (NMOS)

 OUTP/OUTN --> vt_buffer --> LOP, LON
                         --> vt_div2 x3 --> DIV8 --> vt_ctrl --> CODE, ATEST_EN, CTEST_EN
                                                 --> vt_ctest --> CTEST
```

## 1 Results

The table below gives the figures of one run of the CI script on a clean clone of commit 297e42a, with the pair, the tail and the bank drawn and extracted, the other cells simulated from their schematics, the coil at each corner's metal, and the model fitted to those netlists at each corner. Every row of the specification was met, and `signoff run signoff/valtank.toml` ended with SIGNOFF OPEN: the two project targets that were not met (startup_margin_target and en_start_peak) stand in signoff/pending with the CPU budget. Each figure is the worst over the five corners unless a corner is named. The datasheet (section 4) gives every row at every corner.

| Row | Limit | Figure | Source | Bench |
|---|---|---|---|---|
| coverage_low, f at code 0 | 2.30 GHz or less | 2.156 GHz (slow_cold) | extracted core | tune |
| coverage_high, f at code 31 | 2.60 GHz or more | 2.668 GHz (fast_hot) | extracted core | tune |
| code_overlap | 0 MHz or more | 23.0 MHz (slow_hot) | model | overlap |
| code_overlap_mismatch, 10 samples | 0 MHz or more | 36.3 MHz | model | overlap |
| amplitude_min, amplitude_max | 0.4 V to 1.0 V | 0.611 V (slow_cold) to 0.750 V (fast_hot) | extracted core | amplitude |
| amplitude with mismatch, codes 0 and 31, typ | 0.4 V to 1.0 V | 0.626 V to 0.836 V | extracted core | amplitude |
| startup_margin, gm ratio, both VTUNE ends | 2.5 or more | 2.74 (slow_hot) | extracted core | gm |
| startup_time, t90, supply ramp and EN | 150 ns or less | 116.0 ns (slow_hot, code 0) | extracted core | startup |
| aac_stability, loop overshoot | 20% or less | 3.8% (fast_hot) | extracted core | aac |
| detector_linearity | 10% or less | 4.6% (slow_cold) | extracted core | detector |
| pushing, typ | 50 MHz/V or less | 43.5 MHz/V | extracted core | pushing |
| power, typ | 10 mW or less | 5.87 mW | extracted core | power |
| count_typ, count | 1 count or less | 0.70 (typ) | extracted core with logic | count |
| model_agreement | 1.5% or less | 0.27% (typ) | model against extracted core | model |
| calibration | 1 code or less | 0 codes at every corner | model with logic | calibration |
| div8_ratio (project row) | 0.995 to 1.005 | 1.0000 at every corner | extracted core | tune |
| startup_margin_target (project row) | 3.0 or more | 2.74 (slow_hot), not met | extracted core | gm |
| aac_overshoot_target (project row) | 10% or less | 3.8% (fast_hot) | extracted core | aac |
| aac_settling (project row) | 100 ns or less | 95.5 ns (slow_hot, code 0) | extracted core | aac |
| en_start_peak (project row) | 1.0 V or less | 1.32 V (fast_cold, code 31), not met | extracted core | startup |
| phase_noise (stretch, estimate) | -110 dBc/Hz or less | -118.2 dBc/Hz (fast_hot) | extracted core | phase_noise |
| logic_bench, logic_reset | 0 | 0 and 0 | logic in Icarus | logic |
| flow_violations | 0 | 0 | routed logic | flow |
| flow_slack_slow, flow_slack_fast | 0 ns or more | 0.150 ns and 0.110 ns | routed logic | flow |

The coil model gives 2.045 nH and a Q of 11.4 at 2.44 GHz and 25 C with the typical metal, and a Q of 7.6 at 125 C with the maximum metal ("valtank tank coil", section 4). The sign-off runs took 271.9 CPU-minutes against the simulation plan's 190, and the CI script 45 minutes on 8 cores, in that run (datasheet, section 10, with each bench's time per point), so the budget is not met, and a machine with two cores would take over two hours. It stands in signoff/pending with the two targets and the bank with joined units, which signoff does not take in place of its extraction. `make check` prints the list.

## 2 Setup and test

The project needs the IHP SG13G2 kit under $PDK_ROOT, the stock OpenROAD flow under $FLOW_HOME with its ihp-sg13g2 platform, Yosys and OpenROAD, ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, xschem, Magic, KLayout, Python 3 with NumPy, pytest and the klayout module, and the sign-off command `signoff`. Set up the Python packages and run every build, test and the whole sign-off with:

```
python3 -m pip install pytest numpy klayout
make check
```

`make check` builds the netlists, the layouts and their extraction, the coil model, the Verilog-A model and the logic from source, runs the pytest suite, the logic testbenches and the project's own layout rule check, then runs `signoff run` on every configuration in signoff/ (valtank.toml and one for each drawn cell), prints signoff/pending and the CPU time of the sign-off runs together. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI runs the same commands through `.ci/run`. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, outside CI, and writes the report "Crossings" (doc/crossings.md). `make crossings CROSSING_BENCHES=startup` reruns one bench and reports the others from their last runs. `make plots` redraws the datasheet's plots in doc/plots from a finished sign-off run, and needs matplotlib (`python3 -m pip install matplotlib`).

## 3 Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| coil/ | coil generator and its geometry |
| model/ | Verilog-A model of the oscillator and its parameter fit |
| xschem/ | leaf cells |
| layout/ | Magic scripts of the drawn cells, the finger merge and the own rule check |
| spice/ | vt_core and valtank subcircuits |
| rtl/, tb/ | logic and its testbenches |
| benches/ | ngspice decks, their measurement scripts, the logic bench |
| signoff/ | sign-off configuration, locked limits copy, pending list |
| flow/ | stock OpenROAD flow settings, SDC and script of the logic |
| tests/ | pytest suites, test cases and planted faults |
| crossings/ | configuration of the crossings and the script that reports them |
| doc/ | datasheet, design review, block notes, model note, design failure notes, attempt records, plots and their scripts |
