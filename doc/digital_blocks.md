# LO buffer, divider and clock test driver

## 1 Design

Three leaf cells turn the tank voltage into logic clocks. vt_buffer reads OUTP and OUTN and drives the rail-to-rail LO outputs and a separate clock CKO. Three vt_div2 in series divide CKO by 8 to make DIV8, and vt_ctest brings DIV8 out to the tester when CTEST_EN is high.

### 1.1 vt_buffer

The tank is AC-coupled through 98 fF cap_cmim into a pseudo-differential NMOS pair (M1, M2) with 4 kOhm rppd loads. The pair has no tail, because the tank common mode leaves no headroom for one. Its gates sit at VG through 10 kOhm, where VG is the gate of a replica diode (MD, one tenth of M1) carrying 10 uA mirrored from NBIAS. Each pair device therefore rests at 110 uA to 160 uA over the corners, and its drain swings nearly rail to rail for a 0.2 V input.

Each drain is AC-coupled into a resistively self-biased inverter, which squares the signal about its own trip point. A predriver and a driver follow for the 100 fF load on each LO output. A weak cross-coupled pair between the two predriver outputs keeps the two paths complementary and pulls both duty cycles toward 50%.

CKO branches from the LOP predriver through two inverters of its own, so the kickback of the first divider does not reach LOP or LON. A dummy copy of the first clock inverter loads the LON predriver equally. That first inverter has a deliberately high trip point, so CKO rests low when there is no tank signal (section 3).

The ports are listed below in netlist order.

| Port | Direction | Description |
|---|---|---|
| OUTP, OUTN | input | tank nodes, AC-coupled |
| NBIAS | input | bias gate, 10 uA per 1 um finger at l=0.5u |
| LOP, LON | output | rail-to-rail LO, LOP follows OUTP, 100 fF load each |
| CKO | output | clock to the first vt_div2 |
| VDD, VSS | supply | |

### 1.2 vt_div2

vt_div2 is a true single-phase clock flip-flop of three stages whose stage 3 output Q is fed back as its data, so it toggles on each rising edge of CKI. An output inverter isolates the dynamic node Q and drives the 7.5 um clock input of the next stage.

A 0.15/10 um PMOS with its gate on VSS bleeds 0.3 uA to 1.1 uA into Q. With CKI low, Q then has a single DC state (high) and CKO rests low, which holds the next stage in the same state. Without it the operating point of the chain did not converge at slow_cold (section 5). The droop it causes on a low Q is 0.12 V over the longest low phase (third stage, 2.2 GHz, fast_cold).

| Port | Direction | Description |
|---|---|---|
| CKI | input | clock |
| CKO | output | CKI divided by 2 |
| VDD, VSS | supply | |

Driven by a pulse with 30 ps edges, the chain of three divides by exactly 8 at 2.2 GHz, 2.75 GHz and 3.5 GHz, at all four corners, with clock duty cycles of 35%, 50% and 65% (divider deck divb_CORNER, schematic netlist).

### 1.3 vt_ctest

vt_ctest is a NAND of DIV8 and CTEST_EN followed by three inverters tapered by about 4, ending in a 16/32 um stage for the tester's 2 pF. With CTEST_EN low the NAND output is held high, so CTEST is driven low, and the cell draws only leakage.

| Port | Direction | Description |
|---|---|---|
| DIV8 | input | divided clock |
| CTEST_EN | input | enable, active high |
| CTEST | output | DIV8 when enabled, low otherwise, 2 pF load |
| VDD, VSS | supply | |

## 2 Measured figures

Every figure in this section comes from transient simulation of the netlists that `make netlist` writes from the schematics, with the wire loads drawn in the cells. None comes from an extracted layout or from the model. The decks are plain ngspice decks, one thread, method gear with reltol 1e-4, and the corner libraries of section 2.1. They include the netlists of build/xschem but are not yet part of benches/.

The chain deck (named chain_CORNER_F_VCM_AMP_ENn) drives OUTP and OUTN with a differential sine through 150 ohm per side. LOP and LON each carry an 8.1 x 8.1 um cap_cmim (100 fF), CKO drives three vt_div2 in series, and the last drives vt_ctest with 2 pF on CTEST. NBIAS comes from a 10 uA diode of w=1u l=0.5u. The buffer, the dividers and the test driver have separate supplies, and their currents are averaged over whole DIV8 periods after 10 ns of a 40 ns run. DIV8 counts as f/8 when every DIV8 period in the window equals 8 input periods within 0.05 period. The input capacitance and resistance per side come from the fundamental of the current through the source resistor.

### 2.1 Corners

| Corner | MOS | Passives | Supply | Temperature |
|---|---|---|---|---|
| typ | tt | typ | 1.20 V | 25 C |
| slow_hot | ss | wcs | 1.08 V | 125 C |
| slow_cold | ss | wcs | 1.08 V | -40 C |
| fast_cold | ff | bcs | 1.32 V | -40 C |

### 2.2 Chain at 0.35 V per side, common mode 0.55 V

The table gives the main figures of the chain deck. Buffer and divider currents include everything each cell drives, and the deck time is the wall time of the 40 ns run.

| Corner | f (GHz) | Buffer (mA) | Dividers (mA) | DIV8 | LOP (V) | LON (V) | Duty LOP/LON (%) | CKO duty (%) | Cin (fF) | Rin (kOhm) | Deck time (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 2.20 | 1.59 | 0.145 | f/8 | -0.02 to 1.23 | -0.02 to 1.23 | 51.5 / 51.5 | 46 | 15.6 | 10.4 | 10 |
| typ | 2.44 | 1.72 | 0.161 | f/8 | -0.02 to 1.23 | -0.02 to 1.23 | 51.5 / 51.5 | 46 | 15.4 | 10.0 | 9 |
| typ | 2.75 | 1.89 | 0.181 | f/8 | -0.02 to 1.23 | -0.02 to 1.23 | 52.0 / 51.5 | 45 | 15.2 | 9.5 | 10 |
| slow_hot | 2.20 | 1.38 | 0.127 | f/8 | 0.00 to 1.08 | 0.00 to 1.08 | 51.5 / 51.0 | 44 | 15.0 | 11.2 | 7 |
| slow_hot | 2.75 | 1.49 | 0.157 | f/8 | 0.09 to 1.02 | 0.08 to 1.01 | 51.5 / 51.0 | 43 | 14.7 | 10.2 | 7 |
| slow_cold | 2.20 | 1.38 | 0.127 | f/8 | -0.02 to 1.10 | -0.02 to 1.10 | 51.5 / 51.0 | 44 | 15.7 | 11.0 | 8 |
| slow_cold | 2.75 | 1.48 | 0.157 | f/8 | 0.08 to 1.02 | 0.07 to 1.02 | 50.5 / 50.0 | 44 | 15.4 | 10.0 | 8 |
| fast_cold | 2.20 | 1.77 | 0.165 | f/8 | -0.02 to 1.35 | -0.02 to 1.35 | 51.0 / 50.5 | 48 | 16.2 | 9.7 | 11 |
| fast_cold | 2.75 | 2.10 | 0.206 | f/8 | -0.02 to 1.35 | -0.02 to 1.35 | 51.5 / 51.0 | 47 | 15.8 | 8.8 | 11 |

The duty cycle is read at VDD/2 on a grid of T/200, so it is good to 0.5%. LOP rises within 9 ps of the fall of LON at every point of sections 2.2 and 2.3.

At typical and 2.44 GHz the buffer current divides as follows (chain deck with a supply source per stage).

| Stage | Current (mA) |
|---|---|
| Bias | 0.02 |
| Pair and loads | 0.34 |
| Self-biased inverters | 0.16 |
| Predrivers | 0.31 |
| Drivers, with the 100 fF loads | 0.72 |
| Cross-coupled pair | 0.06 |
| Clock branch | 0.11 |
| Total | 1.72 |

### 2.3 Common mode and amplitude

The chain deck was also run at common modes of 0.45 V and 0.65 V (0.35 V per side) and at 0.2 V and 0.5 V per side (0.55 V common mode), at 2.2 GHz and 2.75 GHz on every corner. The table gives the worst value over those five cases at each point. The common mode changes no figure, since the inputs are AC-coupled. In the whole circuit the tank's common mode is lower than these decks covered, near 0.31 V at slow_cold and code 31 in a scratch run of the amplitude deck. The count bench runs the buffer and dividers at the tank's own common mode at every corner.

| Corner | f (GHz) | DIV8 | LO low level at most (V) | LO high level at least (V) | Duty (%) | Cin (fF) |
|---|---|---|---|---|---|---|
| typ | 2.20 | f/8 | -0.02 | 1.23 | 51.0 to 52.0 | 14.6 to 17.0 |
| typ | 2.75 | f/8 | -0.02 | 1.23 | 51.5 to 52.0 | 14.3 to 16.5 |
| slow_hot | 2.20 | f/8 | 0.00 | 1.07 | 51.0 to 51.5 | 14.2 to 16.2 |
| slow_hot | 2.75 | f/8 | 0.12 | 0.98 | 51.0 to 51.5 | 13.9 to 15.8 |
| slow_cold | 2.20 | f/8 | -0.01 | 1.09 | 51.0 to 51.5 | 14.7 to 17.5 |
| slow_cold | 2.75 | f/8 | 0.17 | 0.96 | 49.5 to 52.0 | 14.4 to 17.0 |
| fast_cold | 2.20 | f/8 | -0.02 | 1.35 | 50.5 to 51.0 | 15.1 to 17.5 |
| fast_cold | 2.75 | f/8 | -0.02 | 1.35 | 50.6 to 51.8 | 14.7 to 16.9 |

The input resistance per side stays between 8.0 kOhm and 11.2 kOhm over these cases, which loads a tank of 160 ohm to 300 ohm differential by less than 2%.

### 2.4 Crossings

The chain deck was run once at crossings that the specification's ranges allow (decks cross_CORNER_F_AMP). DIV8 was f/8 at every one.

| Crossing | f (GHz) | Amplitude (V) | LO swing (V) | Duty (%) | Buffer (mA) |
|---|---|---|---|---|---|
| ff, wcs, 1.08 V, 125 C | 2.75 | 0.35 | -0.01 to 1.10 | 52.0 | 1.78 |
| ff, wcs, 1.08 V, 125 C | 2.75 | 0.20 | -0.01 to 1.09 | 51.5 to 52.0 | 1.78 |
| ss, bcs, 1.08 V, -40 C | 2.75 | 0.35 | 0.04 to 1.07 | 51.5 | 1.46 |
| ss, bcs, 1.08 V, -40 C | 2.75 | 0.20 | 0.22 to 1.03 | 56.5 to 57.0 | 1.23 |
| ss, bcs, 1.08 V, 125 C | 2.75 | 0.20 | 0.08 to 1.02 | 51.0 to 51.5 | 1.36 |
| ff, wcs, 1.32 V, -40 C | 2.75 | 0.35 | -0.02 to 1.35 | 52.0 | 2.21 |

### 2.5 Test driver

The edges of CTEST into 2 pF, 10% to 90% of VDD, come from the same chain decks at 2.75 GHz. The disabled current comes from chain decks at 2.44 GHz with CTEST_EN low (chain_CORNER_2.44_0.55_0.35_en0), where CTEST stayed at 0 V throughout.

| Corner | Rise (ps) | Fall (ps) | Enabled current at 2.75 GHz (mA) | Disabled current (nA) |
|---|---|---|---|---|
| typ | 434 | 374 | 0.90 | 33 |
| slow_hot | 670 | 607 | 0.81 | 31 |
| slow_cold | 617 | 547 | 0.81 | 16 |
| fast_cold | 281 | 263 | 1.00 | 28 |

### 2.6 Simulation time

The three cells, with the tank replaced by the sine sources of the chain deck, simulate 400 ns at typical in 86 s (94,000 time points) with reltol 1e-4 and in 42 s (40,000 time points) with reltol 1e-3 (decks runtime_reltol_1e-4 and runtime_reltol_1e-3). These times were taken on one thread of a machine shared with other work. The step is set by the edges of the buffer, so most of these points remain in a run of the whole circuit.

## 3 Start-up and operating point

The operating point of the chain deck converges directly, without gmin or source stepping, at all four corners, at common modes of 0.45 V, 0.55 V and 0.65 V and with CTEST_EN high or low (decks op_CORNER_VCM_ENn). With no tank signal, the buffer rests with CKO at 0 V, and every divider rests with Q high and CKO low. LOP and LON sit near mid-rail in the operating point, where the cross-coupled pair is balanced, and settle to opposite rails once a transient starts.

The chain starts dividing from the states that power-up leaves. A 20 ns supply ramp from 0 V with the tank signal present from the start, or arriving 25 ns later, gives DIV8 periods of exactly 8 input periods in the last 15 ns at all four corners (decks ramp_CORNER_0 and ramp_CORNER_25). Random initial voltages on every internal node of the three dividers (0, VDD/2 or VDD) give the same result after 40 ns, with three seeds at typical and one at each other corner (decks ic_CORNER_SEED).

After a supply ramp with no tank signal, the dividers need about 30 ns to reach their rest state, and DIV8 shows one to three spurious transitions in that time (decks idle_typ and idle_slow_cold). At rest the dividers draw 0.3 uA and the buffer 0.56 mA at typical.

## 4 Limits

The buffer draws 1.72 mA at typical and 2.44 GHz, above its budget of 1.5 mA. The two 100 fF loads alone take 0.59 mA at that frequency, and the drivers are sized for rail-to-rail edges at 2.75 GHz in the slow corners.

At 2.75 GHz in the slow corners the LO outputs reach 0.07 V to 0.12 V of the rails rather than the rails themselves, and at 0.2 V per side, slow transistors, fast passives and -40 C the duty cycle is 57%.

The following were not run: mismatch, noise, an extracted layout, and the buffer on the real tank rather than on sine sources.
