# Wound-up start from EN

## Symptom
With the supply up, EN held low and then raised, the tail started at full current. The envelope peaked at 1.18 V (fast_cold, code 0) and 1.28 V (fast_cold, code 31) against about 0.63 V settled, and VCTRL then fell as a straight ramp of about 0.5 V in 40 ns.

## Cause
EN turned the tail off but not the loop. With no oscillation the detector read zero amplitude, so the loop amplifier drove VCTRL to its rail, and on EN rising the tail came up at once. The amplifier then slewed on its compensation capacitor.

## Fix
A switch in vt_aac (MCL, gated by the inverse of EN) holds VCTRL at VSS while EN is low. EN rising then starts the loop from the tail off, as a supply ramp does. The startup bench runs this case from an operating point taken with EN low. With the compensation at 1.6 pF the peak was 1.05 and 1.06 V at fast_cold, codes 0 and 31, because VCTRL slews past its level while the oscillation grows from noise. With 2.0 pF it was 0.96 and 0.98 V (runs of the startup bench on the extracted core, RSET of 10.4 kohm rhigh). With 2.0 pF and RSET at 9.4 kohm, the whole sign-off run of the circuit without a floor gave 0.93 and 0.94 V at fast_cold, but the start from a supply ramp at slow_cold then slewed VCTRL up from VSS for about 100 ns and missed the bench's 160 ns settle gate.

A floor (MFL, a follower from VFL, one Vgs above VPRE, where a quarter-size copy of MNC passes 1.2 uA) now keeps VCTRL at VPRE or above, and the clamp holds VCTRL at VPRE rather than VSS while EN is low. The start from a supply ramp then took 71 to 117 ns at slow_cold and slow_hot. The start from EN became faster, 18 to 57 ns, but its peak rose to 1.28 and 1.33 V at fast_cold (startup bench on the extracted core). The row en_start_peak stands open with that figure. A start level that gives both a short start from the supply and a peak under 1.0 V from EN has not been found.
