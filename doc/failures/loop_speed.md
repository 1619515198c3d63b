# Amplitude loop speed-up rings at slow_cold, code 31

The amplitude loop closes its last few percent slowly. At slow_hot, code 0, the envelope was 0.683, 0.715, 0.723 and 0.725 V at 50, 100, 150 and 200 ns and settled at 0.726 V, a time constant near 37 ns (schematic, scratch transient of 300 ns from the tune bench's start).

## Attempts

1. Compensation cut from 0.8 pF with a 10 kohm zero resistor to 0.2 pF with 40 kohm (zero kept near 20 MHz). At slow_hot, code 0, the time constant fell to about 15 ns. At slow_cold, code 31, VTUNE = 0.98 V, the loop went into a limit cycle: the envelope swung between 0.11 and 0.90 V with VCTRL between 0.13 and 0.57 V, with a period near 25 ns.
2. 0.4 pF with 20 kohm. At slow_cold, code 31, the envelope rang near 43 MHz and was still moving by 2% after 100 ns.

## Cause

The loop's gain from VCTRL to the detector follows the tank's parallel resistance, which is largest at code 31 and cold (high frequency, low coil resistance) and smallest at code 0 and hot. The spread is about four to one, so the compensation that is stable at slow_cold, code 31, is slow at slow_hot, code 0.

## Status

The 0.8 pF compensation stays. The benches that read a frequency (tune, pushing, power) run on in 20 ns steps until two successive 40-cycle frequencies agree within 0.5 MHz. Equalising the loop gain over the codes is open.
