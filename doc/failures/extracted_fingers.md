# Extracted fingers slowed every bench, and ng changed their capacitance

Magic extracts every finger of the drawn pair, tail and bank as a device of its own: 216, 237 and 212 transistors where the schematics have 4, 12 and 175. With the pair and the bank extracted, one point of the tune bench at fast_hot ran for about 18 minutes on a shared machine, against about 2.5 minutes on the schematics in the last whole run, because the kit's model is evaluated once a finger at every time step.

## First fix, not kept

The fingers of each device were merged into one transistor of the total width with ng set to the finger count and the junction areas and perimeters summed. LVS passed, but the tune bench at fast_hot gave 2.928 GHz at code 31 where the unmerged netlist gave 2.731 GHz. A scratch AC run at fast_hot found the cause: a PMOS of the pair as one device with ng = 60 had 123.6 fF of drain capacitance, and the same 60 fingers as separate devices 153.2 fF. The model divides the given junction geometry among its fingers in its own way, which does not reproduce Magic's split. A single finger of the full width (ng = 1) restored the capacitance (152.9 fF) but lost a third of the pair's conductance at 2.5 GHz, since the model's gate resistance then runs along 300 um of gate.

## Fix

layout/reduce_extraction.py merges only fingers that are identical in nets, width, length, junction areas and perimeters, into one device with m. The kit's model multiplies such a device exactly and scales its threshold and mobility mismatch with 1/sqrt(m W L); it draws the width and length deviations (4 nm and 2 nm) once for all m copies, so those of a merged device are a single finger's, larger than the layout's. The pair becomes 8 devices, the tail 15 and the bank 85. In the scratch AC run the merged netlists give the same differential capacitance and conductance as Magic's to the last digit printed (pair 980.2 fF and -38.30 mS, bank 334.2 fF at code 31), and the tune bench at fast_hot gives 1.9456 and 2.7290 GHz against 1.9459 and 2.7305 GHz (the unmerged run still had the schematic tail). That point took 4.8 minutes. Every configuration simulates the drawn cells from build/merged, which `make extract` writes from `signoff extract`, and signoff's own lvs and pex checks pass on it.

## Small capacitors

With the fingers merged, the extracted core still ran about 1.6 times slower than the schematics (amplitude bench, 42 s a point against 26 s). Most of the bank's 1385 capacitors are under 0.1 fF and join two inner nets, and their off-diagonal terms cost the solver more than the devices. The reduction now splits each capacitor under 0.1 fF between two inner nets into two of the same value to VSS and keeps every capacitor on a port. On the tune bench at typ (scratch rerun of one point of a whole run) this gave 2.04732 and 2.89848 GHz against 2.04732 and 2.89850 GHz unreduced, in 217 s against 272 s of CPU time on a shared machine. Splitting the capacitors on the tank nodes too was faster still (169 s) but moved code 31 up by 2 MHz, so those stay.

## End fingers

The rule above left each device's end fingers apart, since an end finger's diffusion is wider than an inner one's: the bank kept 85 devices, the pair 8 and the tail 16. The fingers of one device now merge on nets, width, length and the other parameters alone, and the merged device takes the mean junction areas and perimeters, so that its m copies hold the sum of the fingers' junctions, to which the kit's junction model is linear. The bank becomes 52 devices, the pair 4 and the tail 11. The amplitude bench at typ, code 16 (`signoff sim` of the valtank configuration) printed 0.7049 V against 0.7048 V, with the same 7407 time points, and ngspice took 28.3 s against 36.7 s.

## Solver

The default sparse solver spent most of each time step on the bank's matrix. With `.options klu` in the transient benches, one point of the amplitude bench at slow_hot, code 0, took 19.1 s of CPU time against 29.5 s and printed the same amplitude (0.7210 V). These were ngspice reruns of the deck that `signoff sim` wrote at commit 1fd762d. KLU stops on the small stand-in netlists of the deck tests, which keep the default solver. The phase-noise bench keeps it too, because ngspice refuses .noise with KLU.

## Runs

The scratch runs above were made on the layouts of commit dc20858, whose drawing did not change up to d4987fb, and their folders were not kept.
