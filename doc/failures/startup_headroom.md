# Start-up current at slow_hot limited by headroom

## Symptom
With the coil at the maximum metal and the tank run, gap, jog and skin effect in the coil model, startup_margin at slow_hot, code 0, VTUNE = 0.1 V fell below 2.5. At full current the tail sat in triode with 0.15 V across it and carried about 3.1 mA of its 5 mA.

## Cause
At 1.08 V the tail, the PMOS and the NMOS of the pair share the supply, so the tail's current at start-up is set by how hard its gate is driven in triode, not by its mirror ratio.

## Attempts
Each was run with the gm bench at slow_hot on the schematics (typical metal first, then the corner's metal).

1. Tail mirror 600u and 800u with the diode kept at 8u: gm_ratio 2.88 and 3.10 (from 2.52). Kept out, because the larger tail gate slowed the amplitude loop (design failure note "Amplitude loop gain over the band").
2. Tail diode halved to 4u: 2.87; with the pair's NMOS at L 0.2 um as well, 2.96. The diode at a quarter of the current density slowed the tail gate in the same way.
3. The diode's limit raised from 100 uA to 400 uA (MN1 at a quarter of MN2), with MNC undegenerated: 3.07 on the schematics with the old coil, 2.73 on the extracted pair and bank with the new coil at the maximum metal. Kept. In regulation MNC sets the current, so the loop and the power at typ are unchanged by the limit.

## Status
The locked startup_margin of 2.5 holds. The project's target of 3.0 does not at slow_hot and stands in signoff/pending with its figure.
