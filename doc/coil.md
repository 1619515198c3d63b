# valtank tank coil

## 1 Design

The tank coil is a symmetric two-turn octagon on TopMetal2, with one crossover that dips to TopMetal1 and a patterned ground shield on GatPoly. It has no centre tap. The coil is not drawn with the core. It is represented by the lumped model vt_coil.spice, which coil/vt_coil.py writes from the geometry in coil/vt_coil.toml and the kit's typical metal stack (sg13g2_typ.itf). The model follows the turn-by-turn approach of "Modeling of Inductors and Transformers" (Kythakyapuzha and Kuhn), sections II to VII.

The subcircuit `vt_coil` has the ports below.

| Port | Description |
|---|---|
| P, N | coil ends, on the outer turn |
| SUB | substrate and shield ground, must be tied to the circuit ground |

The coil has no DC path from P or N to SUB, so a bench that drives it alone must set the DC level of P and N itself.

## 2 Geometry

The committed geometry is listed below. All its fields are required, and the generator stops with an error naming the field when one is missing, unknown, of the wrong type or out of range.

| Field | Value | Note |
|---|---|---|
| shape, turns | octagon, 2 | symmetric, each turn in two halves |
| width_um, spacing_um | 12.0, 8.5 | TopMetal2 lines wider than 5 um need 5 um of space |
| outer_um | 300.0 | |
| layer, tc1_ppm_per_k | TopMetal2, 3800 | SG13G2 Process Specification, section 2.13 |
| underpass_layer, underpass_length_um, underpass_vias | TopMetal1, 40.0, 36 | 6 x 6 TopVia2 at each end |
| shield, shield_layer | true, GatPoly | |
| shield_finger_um, shield_slot_um, shield_margin_um | 2.0, 2.0, 10.0 | fingers run out to a frame 10 um beyond the coil |
| substrate_ohm_cm, substrate_tie_gap_um | 50.0, 30.0 | SG13G2 Process Specification, section 2.13 |

Width and spacing were chosen by sweeping the model at 2.0 nH with the outer size held at 300 um or less. Wider spacing lowers the crowding loss more than it costs in length, and 12 um at 8.5 um gave the highest Q.

## 3 Model

Each turn is split into its two halves, so the chain runs from P through the first half of every turn inward and back out through the second halves to N. P and N are then loaded alike, and the inner end of the chain sits near the virtual ground. The paper treats each turn as one closed loop, and the half-turn split is the one structural change. The element groups are listed below.

| Group | Elements | Values |
|---|---|---|
| Half-turns | R and L per half (8) | R from the sheet resistance, length and width, with tc1 and tnom of 27 C; L is the Neumann partial self-inductance over straight segments, with the geometric mean distance of the cross-section |
| Oxide | C per chain node (5) | parallel plate through the layered stack, plus the Meijs-Fokkema edge fringe at each free edge, scaled by s/(s + h) at an edge facing the next turn |
| Shield | R per node to SUB (5) | GatPoly finger resistance out to the frame |
| Turn to turn | C (3) | sidewall parallel plate and the crossover overlap |
| Substrate eddy loops | L and R per turn (4) | L equal to the turn's self-inductance, R = 6 rho l / (w D) |
| Crowding loops | L and R per turn (4) | L = mu0 l ln(4) / pi, R = 8 Rsheet l / w, with tc1 |
| Coupling | K (19) | half-turns by the Neumann integral, loops by the flux of each half-turn's B field |

The eddy loop of a turn lies under it, at the depth of the silicon surface plus one twelfth of the outer size, which is the centre of the band that the 6 rho l / (w D) resistance assumes. The coupling of a whole turn to its own loop therefore comes out near 0.37, rather than the 1 that the paper takes for a thin epitaxial layer. A crowding loop couples only to the halves of the other turn, as in the paper. Every K is checked to lie strictly between -1 and 1, and the matrix of all 8 inductors is checked to be positive definite with the values as written. When either check fails, no netlist is written.

Without the shield, each oxide capacitor ends on a substrate node with a spreading resistance to the tie ring, the silicon capacitance in parallel with it, and the resistance along the half-turn of Fig. 1b of the paper. With the shield, the oxide ends on the shield and that network is dropped. The substrate eddy loops stay, because the magnetic field passes through the slotted shield. At 50 ohm cm they cost less than 0.1% of Q.

The netlist has 48 elements (57 without the shield) and 16 internal nodes.

## 4 Performance

The figures below come from the model, through an ngspice AC run between P and N with SUB grounded. Each row was printed by `python3 coil/vt_coil.py coil/vt_coil.toml -o build/coil/vt_coil.spice` with the options given in the row.

| Options | Temperature | L (nH) | Q | R (ohm) | SRF (GHz) |
|---|---|---|---|---|---|
| `--report 2.44e9 --temp 25` | 25 C | 2.000 | 14.2 | 2.16 | 24.4 |
| `--report 2.44e9 --temp -40` | -40 C | 1.993 | 18.1 | 1.69 | 24.4 |
| `--report 2.44e9 --temp 125` | 125 C | 2.008 | 10.8 | 2.84 | 24.4 |
| `--report 1e8` | 25 C | 2.010 | | 1.73 | |
| `--report 5e9` | 25 C | 2.049 | | 2.50 | |

The rise of R from 1.73 ohm at 100 MHz to 2.50 ohm at 5 GHz comes mostly from the crowding loops. Without the shield (the same file with `shield = false`), Q at 2.44 GHz and 25 C is 13.9, and the SRF is 28.9 GHz. The shield therefore gains only about 2% of Q on this substrate, and it adds capacitance.

The capacitance that the coil adds across the tank is about 21 fF, taken from the SRF and L.

## 5 Limits

The model uses the typical stack only. The TopMetal2 sheet resistance of the Process Specification ranges from 7.5 to 14.5 mohm. With `--stack` pointing at a copy of the kit's stack with TopMetal2 RPSQ set to 0.0145, the model gives a Q of 8.7 at 2.44 GHz and 125 C. The substrate resistivity is held constant with temperature, and the shield and substrate resistors have no temperature coefficient. Skin effect in the 3 um metal is not modelled. At 2.44 GHz it would add about 4% to R. The feed lines, the gap at the ports and the jog at the crossover are left out, since each turn is taken as a closed polygon.

## 6 Verification

tests/test_coil.py runs the checks below with pytest. Each one that needs ngspice fails if ngspice is missing.

| Test | Known answer |
|---|---|
| plate capacitance | eps0 er A / t of a single-dielectric stack within 1%, and the kit's TopMetal2 column (3.180 aF/um^2 to the substrate) |
| low-frequency L | an independent filament Neumann sum, within 5%, for the committed coil and a three-turn square case |
| shield | Q rises with the shield, and the extra conductance matches the plate loss worked out from the netlist within 25% |
| crowding | R at 5 GHz is over 1.2 times R at 100 MHz, the rise matches the loop loss within 5%, and each loop's mutual matches the flux of equivalent circles within 10% |
| committed coil | L of 2.0 nH within 5%, Q above 10 at 125 C, SRF above 10 GHz, under 100 elements and 30 nodes |
| garbled inputs | negative width, turns that do not fit, a missing key, an unknown layer, a non-numeric value, broken TOML, a garbled stack line and a bad K or matrix each fail with a message naming the field and leave no netlist |

A ring-down transient of the model with 2.1 pF across P and N was also run once in ngspice. It rang at 2.45 GHz with a Q of 14.6, in line with the AC figures. That run is not part of the tests.
