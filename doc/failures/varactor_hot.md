# Varactor model fails above 100 C

## Symptom
Every transient and AC run that holds sg13_hv_svaricap stopped at slow_hot
with "Timestep too small; initial timepoint: trouble with ...:dsubw". A bare
varactor between two sines failed the same way at 100, 110 and 125 C, and ran
at 25 C.

## Cause
The kit's well-to-substrate diode model (dsubw, inside the sg13_hv_svaricap
subcircuit) has vj = 0.1 V and sets cta, a parameter that ngspice reads only
with tlevc = 1. It leaves tlevc at 0, so ngspice scales vj with the SPICE2
formula, which turns it negative above about 100 C. The junction capacitance
is then NaN (ngspice's `show` prints cd = -nan).

## Fix
Every deck that holds the varactor sets `altermod PATH:dsubw tlevc=1` for each
instance before its first analysis, which gives the linear temperature model
that the kit's cta asks for. The kit's files are not changed or copied. With
it the bare varactor runs at 125 C, and 25 C results do not move.
