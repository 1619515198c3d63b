# Test outputs loading the amplitude loop

## Symptom
With the test gates switching DET and REP onto the tester through 20 kohm
series resistors, raising ATEST_EN in the aac bench of a whole sign-off run on the schematic lifted the amplitude
from 0.65 V to between 0.91 V and 1.0 V. It then crept back with the
200 ns time constant of 20 kohm and the tester's 10 pF, so the envelope had
not settled when the next IREF step came, at fast_cold, slow_cold and
slow_hot.

## Cause
The tester's capacitance starts discharged and charges from DET and REP.
REP keeps only 10 uA of its 30 uA source after the loop's setpoint branch,
so the charging current pulled REP down further than DET, and the loop
read that as a low amplitude. The series resistors kept the 10 pF out of
the loop's bandwidth, but not its charging current out of the loop.

## Fix
The tester is now driven by a test copy inside vt_detector: two more
followers on the same coupled gates with their own source and hold
capacitor, and a copy of the replica. The copy's outputs are ATESTP and
ATESTN themselves. Its supply is switched off and both outputs are held at
VSS while ATEST_EN is low. DET and REP carry no test load at all, and the
series resistors are gone.

A transmission gate between the copy and the tester was tried first. In
the detector bench of a whole sign-off run it left the tester's node still
moving at slow_cold and slow_hot, and a scratch run at slow_cold showed it
at about 10 kohm (from its 100 ns time constant with the 10 pF) at 0.5 V
on a 1.08 V supply, with the node not settled
140 ns into the run. With the copy's outputs on the pins, the next whole sign-off run settled
the tester's node within the 80 ns of each detector run at every corner,
and the detector bench reads that node directly.
