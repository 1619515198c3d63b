# startup_margin_target, attempt 1: a wider tail mirror

The tail mirror MT was widened from 400u to 600u and 800u, with its diode kept at 8u, so that at full current it carries more for the same Vsd in triode. The gm bench at slow_hot on the schematics with the coil at typical metal gave gm_ratio 2.88 and 3.10, from 2.52.

The larger tail gate moved its pole towards the amplitude loop's crossover, and the aac bench overshot by 25 to 56% at typ and slow_cold. The wider mirror was not kept (design failure note "Start-up current at slow_hot limited by headroom").
