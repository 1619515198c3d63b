# Model bench's transistors started with the coil shorted

## Symptom
The whole oscillator on transistors needed 40 ns at codes 0 and 16 and 50 ns at code 31 before two successive 20-cycle frequencies agreed within 2 MHz, at every corner. At typ, code 0, its frequency fell from 2.086 GHz at 10 ns to 2.053 GHz at 25 ns and was still drifting at 60 ns (2.0513 GHz), so the figure taken at 40 ns (2.0540 GHz) was 0.13% above the settled one. Starting the detector, the loop and the bank's switch nodes from the fit's rest point did not shorten it.

## Cause
The run set OUTP and OUTN by initial conditions to the fit's swing around the common mode, without uic. The operating point then took the coil as a short, so the whole swing lay over its resistance, and the coil carried hundreds of milliamperes. The tank started with far more energy than at rest. In the first five cycles the swing was twice the rest amplitude, and the detector, the loop and the common mode then recovered over about 25 ns.

## Fix
The tank starts at a zero crossing with the coil carrying the peak current of the fit's amplitude, a / (2 pi f l_coil). A current source across the tank sets it at the operating point and is gone 1 ps later. At typ, code 0, the two windows agreed within 0.7 MHz at 30 ns, at 2.0514 GHz (scratch run of the model bench's deck at code 0).
