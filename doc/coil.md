# valtank tank coil

## 1 Design

The tank coil is a symmetric two-turn octagon on TopMetal2, with one crossover that dips to TopMetal1 and a patterned ground shield on GatPoly. It has no centre tap. The coil sits about 150 um from the core and reaches it through a pair of TopMetal2 leads. The coil is not drawn with the core. It is represented by the lumped model vt_coil.spice, which coil/vt_coil.py writes from the geometry in coil/vt_coil.toml and the kit's typical metal stack (sg13g2_typ.itf). The model follows the turn-by-turn approach of "Modeling of Inductors and Transformers" (Kythakyapuzha and Kuhn), sections II to VII.

The subcircuit `vt_coil` has the ports below. P and N are the ends of the leads at the core, so the subcircuit is the tank inductor as the core sees it, leads included.

| Port | Description |
|---|---|
| P, N | ends of the leads at the core |
| SUB | substrate and shield ground, must be tied to the circuit ground |

The coil has no DC path from P or N to SUB, so a bench that drives it alone must set the DC level of P and N itself. The leads' capacitance is part of the model, so a netlist that instantiates vt_coil should not add its own estimate for the run from the coil to the core.

Every metal resistance in the netlist is a sheet resistance parameter times a number of squares, so that a corner sets the metal on the instance, as in `xcoil OUTP OUTN VSS vt_coil rsq_tm2={rsq_tm2} rsq_tm1={rsq_tm1}`. The parameters are listed below with the values of the SG13G2 Process Specification, section 2.13. The defaults are the stack's RPSQ. The sign-off corners take the target at typ, the maximum at the wcs corners (125 C) and the minimum at the bcs corners (-40 C).

| Parameter | Metal | Default (ohm/sq) | Minimum | Maximum |
|---|---|---|---|---|
| rsq_tm2 | TopMetal2 | 0.011 | 0.0075 | 0.0145 |
| rsq_tm1 | TopMetal1 | 0.018 | 0.015 | 0.021 |

## 2 Geometry

The committed geometry is listed below. All its fields are required, and the generator stops with an error naming the field when one is missing, unknown, of the wrong type or out of range, or when the leads do not fit on the outer turn's side or the crossover on the inner turn's side.

| Field | Value | Note |
|---|---|---|
| shape, turns | octagon, 2 | symmetric, each turn in two halves |
| width_um, spacing_um | 12.0, 8.5 | TopMetal2 lines wider than 5 um need 5 um of space |
| outer_um | 300.0 | |
| layer, tc1_ppm_per_k | TopMetal2, 3800 | SG13G2 Process Specification, section 2.13 |
| underpass_layer, underpass_length_um, underpass_vias | TopMetal1, 40.0, 36 | length of the crossover along the turns, 6 x 6 TopVia2 at each end |
| lead_length_um | 150.0 | from the coil's outer edge to the core |
| lead_width_um, lead_spacing_um | 20.0, 5.0 | the leads run side by side to the core |
| shield, shield_layer | true, GatPoly | |
| shield_finger_um, shield_slot_um, shield_margin_um | 2.0, 2.0, 10.0 | fingers run out to a frame 10 um beyond the coil and the leads |
| substrate_ohm_cm, substrate_tie_gap_um | 50.0, 30.0 | SG13G2 Process Specification, section 2.13 |

Width and spacing were chosen by sweeping the model, before the leads were added, at 2.0 nH with the outer size held at 300 um or less. Wider spacing lowers the crowding loss more than it costs in length, and 12 um at 8.5 um gave the highest Q.

The leads are wider than the turns because their resistance is in series with the coil's. With lead_width_um set to 12, 20 and 30, the model gives a Q at 2.44 GHz and 25 C of 11.0, 11.4 and 11.7, while each lead's capacitance to the shield grows from 15 to 20 and 26 fF. The leads are 5 um apart, the least space beside TopMetal2 lines wider than 5 um, which keeps their loop inductance low.

## 3 Model

The series path runs from P along one lead, through the first half of every turn inward and back out through the second halves, and along the other lead to N. P and N are then loaded alike, and the middle of the chain sits near the virtual ground. The paper treats each turn as one closed loop, and the half-turn split is the main structural change.

The outer turn is open between the leads, so its two halves end at the leads' centrelines, one lead pitch apart. At the crossover the winding leaves its track underpass_length_um / 2 before the axis and runs diagonally to the next track. The inward path stays on TopMetal2, and the outward path runs under it on TopMetal1, 5.3 um lower between centres, with a TopVia2 array at each end. Each diagonal is split at the axis between the two half-turns that it joins, so each half-turn that starts or ends on the underpass carries one via array. Each lead is taken from the outer turn's centreline, so its modelled length is lead_length_um plus half the turn width.

The element groups are listed below.

| Group | Elements | Values |
|---|---|---|
| Leads | R and L per lead (4) | R = rsq_tm2 l / w with tc1 and tnom of 27 C, L is the Neumann partial self over straight segments, with the geometric mean distance of the cross-section |
| Half-turns | R and L per half (8) | R from the sheet parameters, the TopMetal2 and TopMetal1 lengths and the via arrays, with tc1 and tnom of 27 C, L as for the leads |
| Oxide | C per node (7) | parallel plate through the layered stack, plus the Meijs-Fokkema edge fringe at each free edge, scaled by s/(s + h) at an edge facing the next turn or the other lead |
| Shield | R per node to SUB (7) | GatPoly finger resistance out to the frame |
| Turn to turn, lead to lead | C (5) | sidewall parallel plate, and the crossover overlap w^2 / sin(54 degrees) of the two diagonals |
| Substrate eddy loops | L and R per turn (4) | L equal to the turn's self-inductance, R = 6 rho l / (w D) |
| Crowding loops | L and R per turn and per lead (8) | L = mu0 l ln(4) / pi, R = 8 Rsheet l / w, with tc1 |
| Skin loops | L and R per lead and half-turn (12) | L = mu0 l ln(4) / pi, coupling and R fitted to the strip's own current distribution, R on rsq_tm2 with tc1 |
| Coupling | K (48) | leads and half-turns by the Neumann integral, eddy and crowding loops by the flux of each conductor's B field, each skin loop to its own conductor |

The eddy loop of a turn lies under it, at the depth of the silicon surface plus one twelfth of the outer size, which is the centre of the band that the 6 rho l / (w D) resistance assumes. The coupling of a whole turn to its own loop therefore comes out near 0.37, rather than the 1 that the paper takes for a thin epitaxial layer. The eddy and crowding loops follow the closed turns, without the gap and the crossover.

A turn's crowding loop takes the flux of the conductors that do not join it, which are the other turns. The leads join the outer turn, and their field would be singular inside its strip. A lead's crowding loop is its strip from the turn's outer edge to the core. It takes the flux of the other lead and of every half-turn except the one that it joins. The leads carry opposite currents 25 um apart, so the other lead's field crowds each one toward the inner edge.

The skin loops stand for the current's move toward the surfaces and, mostly, the edges of each strip under its own field, which the crowding loops leave out. The generator solves an isolated strip of each cross-section as a grid of parallel filaments at 2.44 GHz with the stack's sheet resistance, and sets each loop's coupling and resistance to give the same change of R and L there. At 25 C this raises the R of the turns by 20% and that of the leads by 33%. The loop's resistance follows rsq_tm2 and tc1, so the change falls as the sheet resistance rises, as it does in the strip. Against the strip's own solution the loops give the coil's R 0.2% low at 125 C with the wcs metal and 2.8% low at -40 C with the bcs metal.

With the shield, the oxide ends on the shield and the shield runs on under the leads, with its fingers across the run to a rail shield_margin_um beyond each lead. Without the shield, each oxide capacitor ends on a substrate node with a spreading resistance to the tie ring, the silicon capacitance in parallel with it, and the resistance along the half-turn of Fig. 1b of the paper. Under the leads, the ties run beside the run at substrate_tie_gap_um. The substrate eddy loops stay with the shield, because the magnetic field passes through the slotted shield. At 50 ohm cm they cost less than 0.1% of Q.

Every K is checked to lie strictly between -1 and 1, and the matrix of all 18 inductors is checked to be positive definite with the values as written. When either check fails, no netlist is written. The netlist has 103 elements (114 without the shield) and 30 internal nodes.

## 4 Performance

The figures below come from the model, through an ngspice AC run between P and N with SUB grounded. Each row was printed by `python3 coil/vt_coil.py coil/vt_coil.toml -o build/coil/vt_coil.spice` with the kit's typical stack and the options given in the row, so the metal is typical in every row.

| Options | Temperature | L (nH) | Q | R (ohm) | SRF (GHz) |
|---|---|---|---|---|---|
| `--report 2.44e9 --temp 25` | 25 C | 2.045 | 11.4 | 2.76 | 19.6 |
| `--report 2.44e9 --temp -40` | -40 C | 2.031 | 13.9 | 2.25 | 19.6 |
| `--report 2.44e9 --temp 125` | 125 C | 2.062 | 9.15 | 3.45 | 19.6 |
| `--report 1e8` | 25 C | 2.071 | | 1.86 | |
| `--report 5e9` | 25 C | 2.116 | | 3.62 | |

The table below gives the coil at 2.44 GHz at each corner's temperature with that corner's metal, set on the instance with `--param`. Each row was printed by the same command with the options in the row.

| Corner metal | Temperature | Options | L (nH) | Q | R (ohm) |
|---|---|---|---|---|---|
| bcs, 0.0075 / 0.015 | -40 C | `--report 2.44e9 --temp -40 --param rsq_tm2=0.0075 --param rsq_tm1=0.015` | 2.014 | 18.2 | 1.70 |
| typical, 0.011 / 0.018 | 25 C | `--report 2.44e9 --temp 25` | 2.045 | 11.4 | 2.76 |
| wcs, 0.0145 / 0.021 | 125 C | `--report 2.44e9 --temp 125 --param rsq_tm2=0.0145 --param rsq_tm1=0.021` | 2.074 | 7.61 | 4.18 |

The leads, the gap at the ports, the jog at the crossover and the skin loops were added together. The table below gives the share of each in L at 2.44 GHz and 25 C with the typical metal, and the Q without it, against the whole model's Q of 11.38. Each was found by building the model without that item (the omit argument of build_model) and running the same AC bench.

| Item | Share of L | Q without it |
|---|---|---|
| leads, with their capacitance and crowding | +4.9% | 12.25 |
| leads' capacitance | +0.6% | 11.45 |
| leads' crowding loops | -0.4% | 11.68 |
| gap at the ports | -2.5% | 11.50 |
| jog at the crossover | +0.5% | 11.26 |
| skin loops | -1.0% | 13.34 |

The skin loops' share is -1.8% at -40 C with the bcs metal and -0.4% at 125 C with the wcs metal. Built without all of these items, the model gives the coil as it stood before them, with L of 1.986, 2.000 and 2.014 nH and Q of 24.9, 14.2 and 8.71 at the three corners of the table above. L at 2.44 GHz is therefore 1.4%, 2.3% and 3.0% higher than before, which lowers the tank's frequency by about half as much.

The rise of R from 1.86 ohm at 100 MHz to 3.62 ohm at 5 GHz comes from the crowding and skin loops. Without the shield (the same file with `shield = false`), Q at 2.44 GHz and 25 C is 11.1, and the SRF is 23.5 GHz. The shield therefore gains about 2% of Q on this substrate, and it adds capacitance.

The capacitance that the coil adds across the tank is about 32 fF, taken from the SRF and L, against 21 fF before the leads.

## 5 Limits

The metal resistances follow rsq_tm2 and rsq_tm1, and every other value comes from the kit's typical stack. The substrate resistivity is held constant with temperature, and the shield and substrate resistors have no temperature coefficient. The underpass and its vias take the temperature coefficient of TopMetal2. The skin loops are fitted at 2.44 GHz, and at 5 GHz they give R about 3% low. The model takes the area under the coil and the leads to be free of metal fill.

The items below are left out. Each is given with its estimated effect on L at 2.44 GHz, and none moves L by more than 0.2%.

| Item | Effect on L | Estimate |
|---|---|---|
| corner where each feed line meets the outer turn | within 0.18% | the feed line is taken from the turn's centreline, and taking it from the turn's outer edge, 6 um shorter, lowers L by 0.18% |
| skin loops away from 25 C | +0.12% at -40 C (bcs), -0.05% at 125 C (wcs) | each loop against the strip's own solution at that corner's sheet resistance |
| vertical current in the TopVia2 arrays | +0.05% | two 5.3 um bars of 12 um by 12 um by Grover's formula, at right angles to every other conductor |
| gap and crossover in the eddy and crowding loops | under 0.02% | the outer turn's crowding loop lowers L by 8 pH, and the gap cuts its flux by about 3% |
| skin effect in the TopMetal1 underpass | -0.01% | the strip's own solution over the 45 um of underpass, which also adds 0.007 ohm to R |
| substrate eddy currents under the leads | under 0.001% | the turns' own eddy loops, under far more flux, move L by less than that |

## 6 Verification

tests/test_coil.py runs the checks below with pytest. Each one that needs ngspice fails if ngspice is missing.

| Test | Known answer |
|---|---|
| plate capacitance | eps0 er A / t of a single-dielectric stack within 1%, and the kit's TopMetal2 column (3.180 aF/um^2 to the substrate) |
| low-frequency L | an independent filament Neumann sum over the whole current path, with the leads, the open outer turn and the crossover's diagonals, within 5%, for the committed coil and a three-turn square case |
| leads, gap and jog | each one's share of the low-frequency L against the same independent sum, within 2% (10% for the jog) |
| leads | partial self against Grover's formula with Maxwell's geometric mean distance and mutual against Grover's formula for parallel filaments, within 1%, R equal to rsq_tm2 l / w, C against the parallel plate and the Meijs-Fokkema fringe within 1%, and the crowding loop's mutual against the Neumann integrals of the other lead with the strip's edges within 2% |
| skin loops | the filament grid against the Bessel solution of a round wire within 1%, and each loop against an independent grid of its strip within 2% at 25 C and 15% at 125 C with the wcs metal |
| sheet parameters | the change of R at 100 MHz and 125 C between two values of rsq_tm2, and of rsq_tm1, against that change times the squares of the series path and tc1, within 2% |
| shield | Q rises with the shield, and the extra conductance matches the plate loss worked out from the netlist within 25% |
| crowding | R at 5 GHz is over 1.2 times R at 100 MHz, the rise matches the loss of the crowding and skin loops within 5%, and each turn loop's mutual matches the flux of equivalent circles within 10% |
| committed coil | L of 2.0 nH within 5%, Q above 8.5 at 125 C, SRF above 10 GHz, under 120 elements and 36 nodes, and R at 100 MHz following tc1 within 2% |
| report | the figures print, and `--param` with the wcs metal raises R by over 20% |
| garbled inputs | negative width, turns that do not fit, a missing key, an unknown layer, a non-numeric value, broken TOML, a missing lead width, leads closer than the wide-line space, leads too wide for the side, a negative lead length, a crossover longer than the inner side, a garbled stack line, a bad `--param` and a bad K or matrix each fail with a message naming the field and leave no netlist |

A ring-down transient of the model with 2.1 pF across P and N was also run once in ngspice at 25 C. It rang at 2.42 GHz with a Q of 11.4, in line with the AC figures. That run is not part of the tests.
