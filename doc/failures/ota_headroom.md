# Loop amplifier tail out of headroom at 1.08 V

## Symptom
At slow_cold the soft start took 80 ns before the tank oscillated: VCTRL
rose at 7 V/us, half the slew that 10 uA into the compensation gives.

## Cause
At zero amplitude DET sits at the replica level (0.6 V at slow_cold) and the
REF input 0.2 V lower carries the whole tail current. Its source node, REF
plus Vsg plus 0.1 V across the 10 kohm degeneration, reached 1.04 V, which
left the PMOS tail source 40 mV and put it in triode.

## Fix
The degeneration is 5 kohm and the input pair is 10 um at L 0.5 um, deeper
in weak inversion. The compensation grew from 0.6 pF to 0.8 pF to keep the
crossover where it was.
