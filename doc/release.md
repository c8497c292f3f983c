# Release record

This file is written by `make release` (lib/whetau/release.tcl) at the end of each release run and
committed with the Liberty that `make liberty` copies from that run. It records the last run:
`make release CORNERS="tt_025C_1v80"` at commit c14e386516c8, on 8 cores with 8 workers, 114 s from start to end.

## tt_025C_1v80

`signoff run signoff/whetau-release.toml` ended with this line.

    SIGNOFF PASS whetau-release: 7 passed; not applicable: spec, rebuilt

| step | seconds |
|---|---|
| characterise, 554 jobs of which 554 cached | 26 |
| full flop design mapped and timed with its SDF read back, its timed paths searched in SPICE, tests/release/ (8 passed, 0 failed) | 59 |
| sign-off | 29 |

Kit medians of |ours - kit| / |kit| per cell and arc class, over the points of the sign-off's
reference CSV (models/reference.tt_025C_1v80.csv), with the count of points in parentheses.

| cell | setup | hold | delay | slew |
|---|---|---|---|---|
| dfxtp_2 | 12.24% (120) | 11.73% (120) | 2.38% (98) | 4.54% (98) |
| dfrtp_4 | 11.29% (162) | 13.48% (162) | 1.66% (147) | 4.48% (147) |
| sdfxtp_1 | 9.31% (486) | 15.04% (486) | 2.98% (98) | 5.58% (98) |
| edfxtp_1 | 17.30% (324) | 10.98% (324) | 4.69% (98) | 8.06% (98) |
| dlxtp_1 | 12.07% (112) | 14.41% (104) | 5.51% (196) | 8.10% (196) |
| dlclkp_2 | 21.04% (112) | 17.35% (128) | 0.81% (98) | 2.98% (98) |
| all cells | 13.32% (1316) | 13.76% (1324) | 3.21% (735) | 4.81% (735) |

Constraint error per arc class over the same points, |ours - kit| in ps and relative to |kit|,
as `bin/whetau histograms` gives it. The locked goal bounds the median over all points at
25%, and a class whose own median lies above that figure is named below.

| arc class | points | median ps | median % |
|---|---|---|---|
| flop data setup rise | 226 | 20.20 | 16.29% |
| flop data setup fall | 218 | 33.79 | 16.26% |
| flop data hold rise | 226 | 15.09 | 11.83% |
| flop data hold fall | 218 | 31.53 | 15.97% |
| reset flop data setup rise | 81 | 14.98 | 16.50% |
| reset flop data setup fall | 81 | 15.95 | 8.66% |
| reset flop data hold rise | 81 | 12.46 | 22.35% |
| reset flop data hold fall | 81 | 8.86 | 8.25% |
| scan setup rise | 162 | 22.34 | 9.49% |
| scan setup fall | 162 | 21.62 | 5.23% |
| scan hold rise | 162 | 12.76 | 9.36% |
| scan hold fall | 162 | 35.04 | 16.76% |
| enable setup rise | 81 | 66.28 | 24.89% |
| enable setup fall | 81 | 9.61 | 3.05% |
| enable hold rise | 81 | 12.23 | 7.95% |
| enable hold fall | 81 | 20.07 | 9.64% |
| latch setup rise | 56 | 14.88 | 8.48% |
| latch setup fall | 56 | 19.75 | 16.69% |
| latch hold rise | 56 | 20.52 | 11.06% |
| latch hold fall | 48 | 20.53 | 18.16% |
| clock gate setup rise | 56 | 28.65 | 12.38% |
| clock gate setup fall | 56 | 56.42 | 27.56% |
| clock gate hold rise | 72 | 15.04 | 12.51% |
| clock gate hold fall | 56 | 48.87 | 23.98% |

Arc classes above 25%: clock gate setup fall (27.56%).

Over all cells: constraints 13.58% here and 13.58% in the sign-off's kit_median_error_tt_025C_1v80_constraints_pct, and delays and slews 4.31% here and 4.31% in the sign-off's kit_median_error_tt_025C_1v80_extracted_pct.

Off-grid check: bilinear lookup of each written constraint table against direct searches at
the midpoints of the first and last intervals of both axes, 144 points in 36 tables, bound 3.00 ps.
0 tables miss.

| arc class | worst error | at (related, constrained) ns | table |
|---|---|---|---|
| flop data setup rise | +1.12 ps | 0.040625, 0.0253125 | dfxtp_2 D CLK setup_rising rise_constraint |
| flop data setup fall | -1.17 ps | 0.0253125, 1.335 | dfxtp_2 D CLK setup_rising fall_constraint |
| flop data hold rise | -0.65 ps | 0.0253125, 0.0253125 | edfxtp_1 D CLK hold_rising rise_constraint |
| flop data hold fall | -1.22 ps | 1.335, 0.040625 | dfxtp_2 D CLK hold_rising fall_constraint |
| reset flop data setup rise | -0.59 ps | 0.0253125, 1.335 | dfrtp_4 D CLK setup_rising rise_constraint |
| reset flop data setup fall | -1.26 ps | 0.0253125, 1.335 | dfrtp_4 D CLK setup_rising fall_constraint |
| reset flop data hold rise | -0.68 ps | 0.0253125, 0.0253125 | dfrtp_4 D CLK hold_rising rise_constraint |
| reset flop data hold fall | +1.02 ps | 0.0253125, 1.335 | dfrtp_4 D CLK hold_rising fall_constraint |
| scan setup rise | -0.93 ps | 0.0253125, 1.335 | sdfxtp_1 SCE CLK setup_rising rise_constraint |
| scan setup fall | +0.85 ps | 1.335, 0.0253125 | sdfxtp_1 SCE CLK setup_rising fall_constraint |
| scan hold rise | +0.52 ps | 0.0253125, 1.335 | sdfxtp_1 SCD CLK hold_rising rise_constraint |
| scan hold fall | -0.65 ps | 1.335, 0.0253125 | sdfxtp_1 SCE CLK hold_rising fall_constraint |
| enable setup rise | +1.82 ps | 1.335, 1.335 | edfxtp_1 DE CLK setup_rising rise_constraint |
| enable setup fall | +0.92 ps | 1.335, 0.0253125 | edfxtp_1 DE CLK setup_rising fall_constraint |
| enable hold rise | +0.70 ps | 0.0253125, 1.335 | edfxtp_1 DE CLK hold_rising rise_constraint |
| enable hold fall | -0.73 ps | 0.0253125, 0.0253125 | edfxtp_1 DE CLK hold_rising fall_constraint |
| latch setup rise | +1.16 ps | 1.165, 0.040625 | dlxtp_1 D GATE setup_falling rise_constraint |
| latch setup fall | +1.29 ps | 1.335, 0.0253125 | dlxtp_1 D GATE setup_falling fall_constraint |
| latch hold rise | -1.04 ps | 1.165, 0.040625 | dlxtp_1 D GATE hold_falling rise_constraint |
| latch hold fall | -1.41 ps | 1.335, 0.0253125 | dlxtp_1 D GATE hold_falling fall_constraint |
| clock gate setup rise | -0.81 ps | 1.335, 0.07125 | dlclkp_2 GATE CLK setup_rising rise_constraint |
| clock gate setup fall | -0.15 ps | 0.040625, 1.335 | dlclkp_2 GATE CLK setup_rising fall_constraint |
| clock gate hold rise | +0.81 ps | 0.0253125, 1.335 | dlclkp_2 GATE CLK hold_rising rise_constraint |
| clock gate hold fall | +0.37 ps | 0.0253125, 1.335 | dlclkp_2 GATE CLK hold_rising fall_constraint |

| table | grid | worst error | at (related, constrained) ns | direct | lookup |
|---|---|---|---|---|---|
| dfxtp_2 D CLK setup_rising rise_constraint | 8x8 | +1.12 ps | 0.040625, 0.0253125 | 65.13 ps | 66.25 ps |
| dfxtp_2 D CLK setup_rising fall_constraint | 8x7 | -1.17 ps | 0.0253125, 1.335 | 613.84 ps | 612.67 ps |
| dfxtp_2 D CLK hold_rising rise_constraint | 8x8 | -0.35 ps | 0.040625, 0.040625 | -33.02 ps | -33.37 ps |
| dfxtp_2 D CLK hold_rising fall_constraint | 8x7 | -1.22 ps | 1.335, 0.040625 | 110.70 ps | 109.48 ps |
| dfrtp_4 D CLK setup_rising rise_constraint | 9x9 | -0.59 ps | 0.0253125, 1.335 | 249.31 ps | 248.72 ps |
| dfrtp_4 D CLK setup_rising fall_constraint | 9x9 | -1.26 ps | 0.0253125, 1.335 | 610.62 ps | 609.36 ps |
| dfrtp_4 D CLK hold_rising rise_constraint | 9x9 | -0.68 ps | 0.0253125, 0.0253125 | -37.80 ps | -38.49 ps |
| dfrtp_4 D CLK hold_rising fall_constraint | 9x9 | +1.02 ps | 0.0253125, 1.335 | -439.95 ps | -438.93 ps |
| sdfxtp_1 D CLK setup_rising rise_constraint | 9x9 | -0.88 ps | 0.0253125, 1.335 | 369.12 ps | 368.24 ps |
| sdfxtp_1 D CLK setup_rising fall_constraint | 9x9 | -1.00 ps | 0.0253125, 1.335 | 681.12 ps | 680.12 ps |
| sdfxtp_1 D CLK hold_rising rise_constraint | 9x9 | +0.42 ps | 0.0253125, 1.335 | -273.66 ps | -273.24 ps |
| sdfxtp_1 D CLK hold_rising fall_constraint | 9x9 | -0.86 ps | 1.335, 0.0253125 | 41.27 ps | 40.41 ps |
| sdfxtp_1 SCD CLK setup_rising rise_constraint | 9x9 | -0.92 ps | 0.0253125, 1.335 | 395.49 ps | 394.57 ps |
| sdfxtp_1 SCD CLK setup_rising fall_constraint | 9x9 | -0.46 ps | 0.0253125, 1.335 | 701.05 ps | 700.58 ps |
| sdfxtp_1 SCD CLK hold_rising rise_constraint | 9x9 | +0.52 ps | 0.0253125, 1.335 | -314.29 ps | -313.78 ps |
| sdfxtp_1 SCD CLK hold_rising fall_constraint | 9x9 | +0.53 ps | 0.0253125, 1.335 | -494.58 ps | -494.05 ps |
| sdfxtp_1 SCE CLK setup_rising rise_constraint | 9x9 | -0.93 ps | 0.0253125, 1.335 | 399.84 ps | 398.90 ps |
| sdfxtp_1 SCE CLK setup_rising fall_constraint | 9x9 | +0.85 ps | 1.335, 0.0253125 | 131.32 ps | 132.17 ps |
| sdfxtp_1 SCE CLK hold_rising rise_constraint | 9x9 | +0.44 ps | 0.0253125, 1.335 | -255.56 ps | -255.12 ps |
| sdfxtp_1 SCE CLK hold_rising fall_constraint | 9x9 | -0.65 ps | 1.335, 0.0253125 | 33.79 ps | 33.14 ps |
| edfxtp_1 D CLK setup_rising rise_constraint | 9x9 | -0.84 ps | 0.0253125, 1.335 | 374.36 ps | 373.52 ps |
| edfxtp_1 D CLK setup_rising fall_constraint | 9x9 | -1.12 ps | 0.0253125, 1.335 | 806.66 ps | 805.55 ps |
| edfxtp_1 D CLK hold_rising rise_constraint | 9x9 | -0.65 ps | 0.0253125, 0.0253125 | -102.31 ps | -102.96 ps |
| edfxtp_1 D CLK hold_rising fall_constraint | 9x9 | +0.92 ps | 0.0253125, 1.335 | -680.91 ps | -679.98 ps |
| edfxtp_1 DE CLK setup_rising rise_constraint | 9x9 | +1.82 ps | 1.335, 1.335 | 278.28 ps | 280.10 ps |
| edfxtp_1 DE CLK setup_rising fall_constraint | 9x9 | +0.92 ps | 1.335, 0.0253125 | 122.04 ps | 122.96 ps |
| edfxtp_1 DE CLK hold_rising rise_constraint | 9x9 | +0.70 ps | 0.0253125, 1.335 | -334.86 ps | -334.16 ps |
| edfxtp_1 DE CLK hold_rising fall_constraint | 9x9 | -0.73 ps | 0.0253125, 0.0253125 | -176.21 ps | -176.94 ps |
| dlxtp_1 D GATE setup_falling rise_constraint | 7x8 | +1.16 ps | 1.165, 0.040625 | 63.27 ps | 64.44 ps |
| dlxtp_1 D GATE setup_falling fall_constraint | 7x8 | +1.29 ps | 1.335, 0.0253125 | -337.81 ps | -336.52 ps |
| dlxtp_1 D GATE hold_falling rise_constraint | 7x8 | -1.04 ps | 1.165, 0.040625 | 6.60 ps | 5.55 ps |
| dlxtp_1 D GATE hold_falling fall_constraint | 6x8 | -1.41 ps | 1.335, 0.0253125 | 349.80 ps | 348.39 ps |
| dlclkp_2 GATE CLK setup_rising rise_constraint | 8x7 | -0.81 ps | 1.335, 0.07125 | 176.71 ps | 175.90 ps |
| dlclkp_2 GATE CLK setup_rising fall_constraint | 8x7 | -0.15 ps | 0.040625, 1.335 | 509.21 ps | 509.06 ps |
| dlclkp_2 GATE CLK hold_rising rise_constraint | 9x8 | +0.81 ps | 0.0253125, 1.335 | -219.11 ps | -218.30 ps |
| dlclkp_2 GATE CLK hold_rising fall_constraint | 8x7 | +0.37 ps | 0.0253125, 1.335 | -485.83 ps | -485.46 ps |

Timed paths of the flop design: the least period (setup) or the hold slack from OpenSTA on this
Liberty against a SPICE search of the same two cells at the loads OpenSTA reported, bound
10% of the SPICE value.

| path | check | data edge | OpenSTA ns | SPICE ns | error |
|---|---|---|---|---|---|
| sync | setup | rise | 0.3669 | 0.3672 | -0.08% |
| sync | setup | fall | 0.4261 | 0.4261 | +0.00% |
| sync | hold | rise | 0.3339 | 0.3363 | -0.70% |
| sync | hold | fall | 0.3499 | 0.3521 | -0.62% |
| latch | setup | rise | 1.2166 | 1.2261 | -0.78% |
| latch | setup | fall | 0.9551 | 0.9619 | -0.70% |
| gated | setup | rise | 0.5744 | 0.5834 | -1.54% |
| gated | setup | fall | 0.6142 | 0.6224 | -1.31% |
| scan | setup | rise | 0.5052 | 0.5052 | +0.00% |
| scan | setup | fall | 0.5988 | 0.5997 | -0.16% |
| scan | hold | rise | 0.4588 | 0.4638 | -1.08% |
| scan | hold | fall | 0.4650 | 0.4748 | -2.07% |
| reset | setup | rise | 0.4860 | 0.4894 | -0.70% |
| reset | setup | fall | 0.5606 | 0.5646 | -0.70% |
| reset | hold | rise | 0.4582 | 0.4618 | -0.78% |
| reset | hold | fall | 0.4812 | 0.4843 | -0.62% |

Paths past the bound: none.

The design's SDF was written and read back with no warning, annotated: 50 cell arcs, 33 internal net arcs, 43 net arcs from primary inputs, 22 net arcs to primary outputs, 36 cell setup arcs, 36 cell hold arcs.

The tau figures are not in this record yet, because their checks are not built (signoff/pending,
release:tau).
