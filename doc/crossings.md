# Crossings

The crossings that the specification's ranges allow were run once, outside CI, with `make crossings`: slow and cold transistors at both supplies and both passive corners, fast and hot transistors at 1.08 V with both passive corners, and typical transistors with wcs and with bcs passives. Each block's shortest bench was run at each of them, with the pair, the tail and the bank as extracted from their layouts and the coil's metal at the crossing's passive corner, at the commit given with each bench. Corners marked locked are also sign-off corners and run in CI.

The crossings are defined below. The metal is the coil's TopMetal2 sheet resistance.

| Corner | Process | VDD (V) | Temperature (C) | Passives | Metal (mohm/sq) |
|---|---|---|---|---|---|
| slow_cold (locked) | ss | 1.08 | -40 | bcs | 7.5 |
| slow_cold_wcs | ss | 1.08 | -40 | wcs | 14.5 |
| slow_cold_high_bcs | ss | 1.32 | -40 | bcs | 7.5 |
| slow_cold_high_wcs | ss | 1.32 | -40 | wcs | 14.5 |
| fast_hot (locked) | ff | 1.08 | 125 | wcs | 14.5 |
| fast_hot_bcs | ff | 1.08 | 125 | bcs | 7.5 |
| typ_wcs | tt | 1.20 | 25 | wcs | 14.5 |
| typ_bcs | tt | 1.20 | 25 | bcs | 7.5 |

## tune

Figures of the tune bench at each crossing, over all its points, run at commit 70a4494.

| Row | Limit | slow_cold | slow_cold_wcs | slow_cold_high_bcs | slow_cold_high_wcs | fast_hot | fast_hot_bcs | typ_wcs | typ_bcs |
|---|---|---|---|---|---|---|---|---|---|
| coverage_low | at most 2.3 | 2.156 | 1.978 | 2.151 | 1.975 | 1.896 | 2.043 | 1.94 | 2.114 |
| coverage_high | at least 2.6 | 3.011 | 2.851 | 3.021 | 2.863 | 2.668 | 2.755 | 2.781 | 2.931 |
| coverage_low_wide (stretch) | at most 2.2 | 2.156 | 1.978 | 2.151 | 1.975 | 1.896 | 2.043 | 1.94 | 2.114 |
| coverage_high_wide (stretch) | at least 2.7 | 3.011 | 2.851 | 3.021 | 2.863 | 2.668 (missed) | 2.755 | 2.781 | 2.931 |
| div8_ratio | at least 0.995 and at most 1.005 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |

## gm

Figures of the gm bench at each crossing, over all its points, run at commit 70a4494.

| Row | Limit | slow_cold | slow_cold_wcs | slow_cold_high_bcs | slow_cold_high_wcs | fast_hot | fast_hot_bcs | typ_wcs | typ_bcs |
|---|---|---|---|---|---|---|---|---|---|
| startup_margin | at least 2.5 | 5.517 | 3.498 | 12.38 | 7.763 | 4.356 | 7.001 | 6.036 | 9.549 |
| startup_margin_target | at least 3 | 5.517 | 3.498 | 12.38 | 7.763 | 4.356 | 7.001 | 6.036 | 9.549 |

## detector

Figures of the detector bench at each crossing, over all its points, run at commit 70a4494.

| Row | Limit | slow_cold | slow_cold_wcs | slow_cold_high_bcs | slow_cold_high_wcs | fast_hot | fast_hot_bcs | typ_wcs | typ_bcs |
|---|---|---|---|---|---|---|---|---|---|
| detector_linearity | at most 10 | 4.605 | 2.1 | 4.466 | 2.317 | 3.913 | 4.351 | 2.717 | 4.385 |

## startup

Figures of the startup bench at each crossing, over all its points, run at commit 79e52ff.

| Row | Limit | slow_cold | slow_cold_wcs | slow_cold_high_bcs | slow_cold_high_wcs | fast_hot | fast_hot_bcs | typ_wcs | typ_bcs |
|---|---|---|---|---|---|---|---|---|---|
| startup_time | at most 150 | 71.67 to 89.18 | 90.55 to 99.46 | 70.58 to 75.27 | 78.98 to 84.76 | 80.62 to 91.77 | 55.71 to 58.73 | 78.49 to 87.72 | 61.04 to 66.11 |
| en_start_peak | at most 1 | 1.049 to 1.114 (missed) | 1.015 to 1.122 (missed) | 1.271 to 1.325 (missed) | 1.226 to 1.34 (missed) | 0.7755 to 0.9271 | 0.8136 to 0.8907 | 1.031 to 1.159 (missed) | 1.073 to 1.133 (missed) |

## Misses

The cases below missed their row or gave no value, and stand in signoff/pending.

- en_start_peak at slow_cold: 1.0487 to 1.1143
- en_start_peak at slow_cold_wcs: 1.0147 to 1.1221
- en_start_peak at slow_cold_high_bcs: 1.2714 to 1.3245
- en_start_peak at slow_cold_high_wcs: 1.2257 to 1.3403
- en_start_peak at typ_wcs: 1.0312 to 1.1593
- en_start_peak at typ_bcs: 1.0728 to 1.1335
