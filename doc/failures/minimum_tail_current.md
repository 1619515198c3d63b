# Minimum tail current made the loop crawl

## Symptom
To shorten the soft start, a fixed tenth of the full current was put beside
the loop-controlled branch, so the tank oscillated as soon as the supply was
up. The amplitude then crept to its setpoint over more than 100 ns at
fast_cold and slow_cold.

## Cause
The oscillation that the fixed current alone gave left DET only slightly
above REF, so the loop amplifier drove VCTRL with a small current while it
was still below the control device's threshold, where it moved nothing.

## Fix
The fixed branch was removed. With no current until VCTRL reaches the
threshold, the amplifier slews there at its full current, and start-up is
quicker at every corner.
