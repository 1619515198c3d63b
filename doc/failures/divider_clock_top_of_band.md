# Divider clock lost at the top of the band

With the wider tuning range, code 31 at VTUNE = VDD - 0.1 V runs at 3.34 GHz at slow_cold (ss, 1.08 V, -40 C, bcs passives). In the tune bench at that corner DIV8 did not toggle, so div8_ratio had no value.

## Cause

A scratch bench drove the buffer from ideal sines of 0.33 V per side (the regulated swing) into the three dividers at slow_cold. CKO stopped toggling between 2.4 and 2.8 GHz. The first self-biased inverter (2/4 um) rests at its trip point near 0.54 V, where both devices sit at threshold (an operating point gave Vth 0.52 V for each at 8 uA), and its input swing from the 4 kohm pair was only 0.63 V peak to peak, so its output reached 0.08 to 0.83 V. Widening the later stages alone made it worse, since the weak first stage then carried more load.

## Fix

The input pair was doubled to 12 um with 2 kohm loads (replica diode 1.2 um, the same 1:10 ratio), so AN swings from 0.05 to 0.87 V at slow_cold with an RC near 40 ps. The coupling capacitor grew to 9 x 9 um so that most of that swing reaches the inverter. The LO chain tapers 4/8, 6/12 and 12/24 um, and the clock branch 2/6 um (the same high trip point) and 3/6 um. In the scratch bench the three dividers divided correctly up to 3.7 GHz at slow_cold and failed at 3.8 GHz. The tune bench now prints div8_ratio = 1.0000 at code 31 at all five corners (schematic, `signoff sim signoff/valtank.toml tune`), and the row div8_ratio holds it.
