# LO buffer and divider first-cut failures

Each row is a failure met while the buffer, dividers and test driver were sized, with its cause and the fix now in the schematics.

| Failure | Cause | Fix |
|---|---|---|
| LO stuck high at slow_cold, 2.75 GHz | A tailed pair gave about 0.5 V peak to peak, and a self-biased inverter at its trip point has a gain near 0.5 at 3 GHz when Vtn + Vtp is close to VDD | Pair without tail biased by a replica diode, whose drain swings nearly rail to rail |
| Operating point of the chain failed at slow_cold (NaN, then transient op failed) | With no signal the self-biased inverters rest mid-rail, a TSPC stage with a mid-rail clock is a three-inverter ring, and its dynamic nodes float at -40 C | High-trip first inverter in the clock branch so CKO rests low, and a bleeder on Q so each divider has one DC state |
| Operating point failed at slow_cold in every case tried | Cross-coupled pair placed on the self-biased inverter outputs | Cross-coupled pair moved to the predriver outputs |
| Cross-coupled PMOS level shifter as the converter gave 28% to 35% duty and failed in the slow corners | Contention slows the rising edge | Dropped for AC-coupled self-biased inverters |
| Divider missed edges at slow_cold, 2.75 GHz, with a 30% clock duty | Q reached only 0.78 V in the short high phase and the next stage saw a runt clock | MP7 4 um, stage 2 NMOS 2 um, output inverter 1/2 um |
| Bleeder with its gate on CKI loaded the clock with 17 fF | Gate of a 10 um long device | Gate tied to VSS |
| LO duty 62% at slow_cold, 2.75 GHz | A trip skew in the LO path, added to define its DC state, shifts slow edges | Skew kept to the clock branch only |
| LO stuck at 0.2 V per side, slow transistors, fast passives, -40 C, 2.75 GHz | Cross-coupled pair of 1.5/3 um held its state against the weak input | Pair weakened to 1/2 um and pair loads raised to 4 kOhm |
