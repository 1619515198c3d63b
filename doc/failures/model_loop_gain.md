# Model loop at the top of its gain curve

## Symptom
With tau_loop and tau_env fitted at typ (40.6 ns and 3.6 ns), the model at code 0 started from 0.717 V of swing fell to 0.54 V and had not come back to its setpoint of 0.717 V after 400 ns. A 5% step of a_set0 then moved the envelope about as slowly, while the transistors' loop closes a step with a pole of about 30 ns (a scratch run of the model's step deck on the card of the model bench at typ).

## Cause
gm_max was three times the tank's small-signal loss. The tanh limiter passes only about a third of the gain at the rest swing (its fundamental conductance is 0.34 of the gain at 0.72 V with v_sat at 0.2 V), so the gain at rest was about 0.9 of gm_max, near the top of the tanh that sets the gain from the loop state. There the gain moves with the loop state at about a seventh of its slope at the middle, and the fit had assumed the middle. With the earlier 2 ns loop this was too fast to show.

## Fix
gm_max is now twice the gain that the largest loss of codes 0, 16 and 31 needs through the limiter at that code's rest swing, so the gain at rest lies near the middle of the tanh. The fit of tau_loop takes the tanh's slope at the model's own gain at rest, and the limiter's slope with amplitude. In the same scratch run with gm_max at 25.4 mS and tau_loop at 32.6 ns, the envelope held 0.719 V before the step and settled within 1% 45.7 ns after it.
