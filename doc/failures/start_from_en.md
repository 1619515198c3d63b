# Wound-up start from EN

## Symptom
With the supply up, EN held low and then raised, the tail started at full current. The envelope peaked at 1.18 V (fast_cold, code 0) and 1.28 V (fast_cold, code 31) against about 0.63 V settled, and VCTRL then fell as a straight ramp of about 0.5 V in 40 ns.

## Cause
EN turned the tail off but not the loop. With no oscillation the detector read zero amplitude, so the loop amplifier drove VCTRL to its rail, and on EN rising the tail came up at once. The amplifier then slewed on its compensation capacitor.

## Fix
A switch in vt_aac (MCL, gated by the inverse of EN) holds VCTRL at VSS while EN is low. EN rising then starts the loop from the tail off, as a supply ramp does. The startup bench runs this case from an operating point taken with EN low. With the compensation at 1.6 pF the peak was 1.05 and 1.06 V at fast_cold, codes 0 and 31, because VCTRL slews past its level while the oscillation grows from noise. With 2.0 pF it was 0.96 and 0.98 V (runs of the startup bench on the extracted core, RSET of 10.4 kohm rhigh). The figures of the kept circuit are in the datasheet, row en_start_peak.
