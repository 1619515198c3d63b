# Model bench's transistor run stopped on a solver warning at fast_cold

## Symptom
In the CI run of commit 6e1dd69 the model bench at fast_cold gave no value: its run of the whole oscillator on transistors was taken as failed on "Warning: singular matrix: check node xdut.xbuf.bn".

## Cause
That run had been moved to the KLU solver to save time. With KLU, the operating point at fast_cold warns of a singular matrix at the buffer's bias node before gmin stepping completes it, and the fit fails on any such warning but the one it knows at a transistor's noise node. The run had been tried only at typ and slow_hot.

## Fix
The transistor run of the model bench uses the default solver again. A `signoff sim` run of the model bench at fast_cold at commit 77b1a0a gave model_agreement of 0.27%.
