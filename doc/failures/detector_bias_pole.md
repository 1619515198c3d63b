# Slow pole from the detector's gate bias

## Symptom
With the follower gates biased through 100 kohm, a 10 mV step of the loop's
control voltage moved the tank amplitude within 8 ns, but DET took more than
60 ns to follow. Closed, the loop rang with a period near 65 ns.

## Cause
The follower's gate capacitance is nonlinear, so the DC level of each
AC-coupled gate shifts with amplitude. That shift settles with the time
constant of the bias network, 100 kohm by 110 fF, about 12 ns, which put a
slow pole inside the loop.

## Fix
The bias resistors are 20 kohm (rhigh), 2 ns. DET now settles within 20 ns
of an amplitude step. The tank sees 40 kohm more load differentially.
