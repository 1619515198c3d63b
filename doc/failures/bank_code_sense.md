# Bank code sense inverted

## Symptom
In the first tank runs code 0 gave 2.85 GHz and code 31 gave 2.40 GHz, the
reverse of the port table, where code 0 is the lowest frequency.

## Cause
Each unit's switch was driven by its code bit, so a high bit switched its
capacitance in.

## Fix
The switch gate takes the inverted bit and the bias resistors the buffered
bit. A low bit now switches the unit in, with its nodes held at VSS, and a
high bit leaves the switch off with its nodes at VDD.
