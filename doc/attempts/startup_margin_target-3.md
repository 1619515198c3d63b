# startup_margin_target, attempt 3: a higher start-up limit

MN1 was cut to a quarter of MN2, so that MN2 caps the tail diode at 400 uA rather than 100 uA, and MNC lost its degeneration. In regulation MNC sets the current, so the loop and the power at typ are unchanged, but at start-up the diode pulls the tail gate lower and the tail runs deeper into triode. The gm bench at slow_hot gave 3.07 on the schematics with the coil at typical metal, and 2.73 with the extracted pair and bank and the coil at the maximum metal with its tank run, gap, jog and skin effect. This is kept.

The coil at 125 C with the maximum metal has a Q of 7.6 at 2.44 GHz, and its loss is about four fifths of the tank's at code 0. With 1.08 V shared by the tail and both halves of the pair, a target of 3.0 at slow_hot needs either a coil of higher Q or more headroom for the tail, and the row stays open with its figure.
