# Supply pushing through the amplitude setpoint

## Symptom
Once the detector's test copy was added, the pushing bench of a whole
sign-off run on the schematic gave 52.9 MHz/V at code 31 at typ, against the limit of 50 MHz/V. With the
bank's supply held apart from VDD in a scratch run, pushing grew to
80 MHz/V, so the bank was not the cause.

## Cause
The loop's setpoint current is mirrored from NBIAS, and NBIAS takes its
10 uA from a single PMOS mirror of PBIAS. That device's Vds follows VDD,
so the setpoint current, and with it the regulated amplitude, rose by 1%
over the 0.12 V step. The tank frequency falls by about 0.9 GHz for each
volt of amplitude (an estimate from two scratch runs of the pushing deck), through the varactor and the pair's nonlinear
capacitance, which turned the 7 mV of amplitude into 6.4 MHz.

## Fix
The NBIAS mirror in vt_bias is four 8 um devices of L 0.5 um in series,
which carry the same 10 uA with about a quarter of the output conductance.
The pushing bench then gave 22.3 MHz/V at typ, worst at code 31, in
`signoff sim` at typ and again in the next whole sign-off run.
