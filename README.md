# valtank

valtank is a 2.4 GHz LC VCO for the radio of an industrial sensor node, on IHP SG13G2 sg13_lv devices. It runs from 1.08 V to 1.32 V over -40 C to 125 C, covers 2.30 GHz to 2.60 GHz at every corner, has band-selection logic that searches the bank code against a 40 MHz reference, and has a test mode that forces the code and brings the detector voltage and the divided clock out to a production tester.

A complementary cross-coupled pair, fed by a PMOS tail under an amplitude loop, drives a tank made of a two-turn 2.0 nH coil, a 5-bit binary cap_cmim bank and an accumulation-mode MOS varactor pair. A peak detector with a zero-amplitude replica feeds the loop and the test outputs. A buffer drives the LO outputs and three TSPC divide-by-2 stages, whose DIV8 clock is counted by the SystemVerilog logic.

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

The table below gives the figures of one whole `signoff run signoff/valtank.toml` at commit d4987fb, with the pair, the tail and the bank drawn and extracted and the other cells simulated from their schematics. That run ended with SIGNOFF OPEN, since the rows of the parts not built yet are pending. Each figure is the worst over the five corners unless a corner is named. The full list of rows and their state is in the datasheet, section 4, and the drawn cells' own configurations are in section 8.

| Row | Limit | Figure (extracted core) | Bench | State |
|---|---|---|---|---|
| coverage_low, f at code 0 | 2.30 GHz or less | 2.164 GHz (slow_cold) | tune | met |
| coverage_high, f at code 31 | 2.60 GHz or more | 2.729 GHz (fast_hot) | tune | met |
| amplitude_min, amplitude_max | 0.4 V to 1.0 V | 0.604 V (slow_cold) to 0.762 V (slow_hot) | amplitude | met |
| amplitude with mismatch, codes 0 and 31, typ | 0.4 V to 1.0 V | 0.607 V to 0.784 V | amplitude | met |
| startup_margin, gm ratio | 2.5 or more | 2.93 (slow_hot) | gm | met |
| startup_time, t90 | 150 ns or less | 87.4 ns (slow_hot, code 0) | startup | met |
| aac_stability, loop overshoot | 20% or less | 14.2% (slow_cold, code 31) | aac | met |
| detector_linearity | 10% or less | 4.9% (fast_hot) | detector | met |
| pushing, typ | 50 MHz/V or less | 10.5 MHz/V | pushing | met |
| power, typ | 10 mW or less | 5.48 mW | power | met |
| count_typ, count | 1 count or less | 0.47 at typ, 0.48 worst (slow_cold) | count | met |
| div8_ratio (project row) | 0.995 to 1.005 | 1.0000 at every corner | tune | met |
| phase_noise (stretch, estimate) | -110 dBc/Hz or less | -118.8 dBc/Hz (fast_hot) | phase_noise | met |
| logic_bench, logic_reset | 0 | 0 and 0 | logic | met |

The coil model gives 2.00 nH and a Q of 14.2 at 2.44 GHz and 25 C ("valtank tank coil", section 4). The pair, the tail and the bank are drawn (datasheet, section 8), and their extraction is simulated in every bench. The Verilog-A model and the calibration and code-overlap rows are not built yet. The band search is simulated on transistors for one counting window only, so the choice of code by the logic is not yet shown against the model (the calibration row). They stand in signoff/pending with every other unmet item, and `make check` prints that list. The logic's stock OpenROAD flow is built (`make flow`), and its bench alone (`signoff sim signoff/valtank.toml flow` at commit 712e31e, routed layout with extracted parasitics) gave no violation and a worst slack of 0.150 ns at the slow corner and 0.110 ns at the fast one (datasheet, section 7.1). Its rows stay in the pending list until a whole run judges them.

## 2 Setup and test

The project needs the IHP SG13G2 kit under $PDK_ROOT, ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, xschem, Magic, KLayout, Python 3 with NumPy, pytest and the klayout module, and the sign-off command `signoff`. Set up the Python packages and run every build, test and the whole sign-off with:

```
python3 -m pip install pytest numpy klayout
make check
```

`make check` builds the netlists, the layouts and their extraction, the coil model and the logic from source, runs the pytest suite, the logic testbenches and the project's own layout rule check, then runs `signoff run` on every configuration in signoff/ (valtank.toml and one for each drawn cell), prints signoff/pending and the CPU time of the sign-off runs together. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. CI runs the same commands through `.ci/run`. `make crossings` runs the shortest bench of each block at the crossings of the specification's ranges, outside CI, and writes doc/crossings.md. `make plots` redraws the datasheet's plots in doc/plots from a finished sign-off run, and needs matplotlib (`python3 -m pip install matplotlib`).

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
| doc/ | datasheet, design review, block notes, design failure notes, plots and their scripts |
