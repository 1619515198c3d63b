# Model fit's search ran out of steps at two corners

## Symptom
In the CI run of commit 6e1dd69, the overlap bench gave no value at fast_hot and at slow_cold: "code 0: no rest point in 12 steps" at fast_hot and the same for code 31 at slow_cold. The model and calibration benches share the fit, so code_overlap, model_agreement and calibration had no figure at those corners.

## Cause
The search for the core's rest point (amplitude, VCTRL and detector level) updates its Jacobian from each step. At fast_hot, code 0 the first steps swung the amplitude between 0.70 V and 0.92 V before closing in, and at slow_cold, code 31 the steps alternated in sign and shrank slowly. Both had reached the rest point at their twelfth run, within 0.02% and 1.5% of the tank's conductance, but the limit of 12 steps left no step in which to find that the next move was below the tolerance. The search had been run only at typ and slow_hot after its change to three unknowns.

## Fix
The search may take 24 steps. The tolerances are unchanged. In `signoff sim` runs of the overlap bench at commit 02197ff, the search closed at step 13 in both cases, and code_overlap was 26.31 MHz at fast_hot and 41.87 MHz at slow_cold. The model and calibration benches at the same corners gave model_agreement of 0.16% and 0.04% and calibration of 0 codes.
