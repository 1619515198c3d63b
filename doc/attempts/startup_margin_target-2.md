# startup_margin_target, attempt 2: a denser tail diode and a shorter pair NMOS

The tail diode MTD was halved to one finger of 4 um, which drives the tail gate harder at a given current, and the pair's NMOS was tried at L 0.2 um. The gm bench at slow_hot on the schematics with the coil at typical metal gave 2.87, and 2.96 with both changes. With MT at 800u as well, 3.45.

The diode at a quarter of the current density slowed the tail gate as the wider mirror did, and the pair's layout would have changed with it. Neither was kept.
