# Release record of tt_025C_1v80

This record is written by `make release` (lib/whetau/release.tcl) to build/release/tt_025C_1v80/release.md
once the run has decided, and `make liberty` copies it to doc/release/tt_025C_1v80.md with the Liberty it
documents. The run was `make release CORNERS="tt_025C_1v80"` at commit 1a47b06d2c81, on 8 cores with 6 workers,
93 s from start to end.

The run passed its own checks, and its sign-off ended PASS.

`signoff run signoff/whetau-release.toml` ended with this line.

    SIGNOFF PASS whetau-release: 7 passed; not applicable: spec, rebuilt

| step | seconds |
|---|---|
| characterise, 1446 jobs of which 1446 cached | 51 |
| full flop design mapped and timed with its SDF read back, its timed paths searched in SPICE, tests/release/ (12 passed, 0 failed) | 10 |
| tau of every loop with a stimulus, 48 jobs of which 48 cached | 6 |
| sign-off | 26 |

Kit medians of |ours - kit| / |kit| per cell and arc class, over the points of the sign-off's
reference CSV (models/reference.tt_025C_1v80.csv), with the count of points in parentheses.

| cell | setup | hold | delay | slew |
|---|---|---|---|---|
| dfxtp_2 | 11.40% (171) | 11.90% (160) | 2.38% (98) | 4.54% (98) |
| dfrtp_4 | 11.75% (171) | 9.79% (154) | 1.66% (147) | 4.48% (147) |
| sdfxtp_1 | 8.96% (786) | 12.06% (459) | 2.98% (98) | 5.58% (98) |
| edfxtp_1 | 13.98% (531) | 10.43% (690) | 4.69% (98) | 8.06% (98) |
| dlxtp_1 | 11.77% (153) | 14.91% (120) | 5.51% (196) | 8.10% (196) |
| dlclkp_2 | 20.64% (106) | 18.12% (112) | 0.81% (98) | 2.98% (98) |
| all cells | 11.42% (1918) | 11.65% (1695) | 3.21% (735) | 4.81% (735) |

Constraint error per arc class over the same points, |ours - kit| in ps and relative to |kit|,
as `bin/whetau histograms` gives it. The locked goal bounds the median over all points at
25%, and a class whose own median lies above that figure is named below.

| arc class | points | median ps | median % |
|---|---|---|---|
| flop data setup rise | 217 | 17.96 | 14.04% |
| flop data setup fall | 261 | 33.49 | 15.99% |
| flop data hold rise | 192 | 15.35 | 12.86% |
| flop data hold fall | 242 | 30.77 | 15.74% |
| reset flop data setup rise | 81 | 14.16 | 17.56% |
| reset flop data setup fall | 90 | 19.09 | 10.39% |
| reset flop data hold rise | 64 | 13.43 | 22.96% |
| reset flop data hold fall | 90 | 8.86 | 7.50% |
| scan setup rise | 318 | 25.93 | 11.38% |
| scan setup fall | 315 | 18.35 | 5.32% |
| scan hold rise | 218 | 12.06 | 8.17% |
| scan hold fall | 113 | 35.57 | 14.88% |
| enable setup rise | 156 | 66.57 | 27.68% |
| enable setup fall | 221 | 9.99 | 2.59% |
| enable hold rise | 272 | 16.12 | 7.30% |
| enable hold fall | 272 | 30.30 | 10.78% |
| latch setup rise | 72 | 16.41 | 8.96% |
| latch setup fall | 81 | 18.47 | 15.37% |
| latch hold rise | 48 | 21.74 | 12.84% |
| latch hold fall | 72 | 19.03 | 15.74% |
| clock gate setup rise | 64 | 28.70 | 13.55% |
| clock gate setup fall | 42 | 60.14 | 30.48% |
| clock gate hold rise | 56 | 14.38 | 11.88% |
| clock gate hold fall | 56 | 47.14 | 25.64% |

Arc classes above 25%: enable setup rise (27.68%), clock gate setup fall (30.48%), clock gate hold fall (25.64%).

Over all cells: constraints 11.60% here and 11.60% in the sign-off's kit_median_error_tt_025C_1v80_constraints_pct, and delays and slews 4.31% here and 4.31% in the sign-off's kit_median_error_tt_025C_1v80_extracted_pct.

Off-grid check: bilinear lookup of each written constraint table against direct searches at
the interval midpoints along both diagonals of each table, 644 points in 36 tables, bound 3.00 ps.
0 tables miss.

| arc class | worst error | at (related, constrained) ns | table |
|---|---|---|---|
| flop data setup rise | -1.58 ps | 0.0291406, 1.2925 | dfxtp_2 D CLK setup_rising rise_constraint |
| flop data setup fall | +2.33 ps | 0.285625, 0.1325 | sdfxtp_1 D CLK setup_rising fall_constraint |
| flop data hold rise | +1.54 ps | 0.0138281, 1.2925 | sdfxtp_1 D CLK hold_rising rise_constraint |
| flop data hold fall | -1.95 ps | 0.128672, 0.0559375 | edfxtp_1 D CLK hold_rising fall_constraint |
| reset flop data setup rise | +1.50 ps | 0.0482812, 0.0367969 | dfrtp_4 D CLK setup_rising rise_constraint |
| reset flop data setup fall | -1.68 ps | 1.0425, 1 | dfrtp_4 D CLK setup_rising fall_constraint |
| reset flop data hold rise | -1.45 ps | 0.3775, 0.43875 | dfrtp_4 D CLK hold_rising rise_constraint |
| reset flop data hold fall | -1.53 ps | 0.0903906, 0.0367969 | dfrtp_4 D CLK hold_rising fall_constraint |
| scan setup rise | -1.46 ps | 0.0214843, 1.2925 | sdfxtp_1 SCD CLK setup_rising rise_constraint |
| scan setup fall | +1.67 ps | 0.0789063, 0.0138281 | sdfxtp_1 SCD CLK setup_rising fall_constraint |
| scan hold rise | +1.98 ps | 0.0214843, 1.2075 | sdfxtp_1 SCE CLK hold_rising rise_constraint |
| scan hold fall | -1.80 ps | 1.2075, 0.0253125 | sdfxtp_1 SCD CLK hold_rising fall_constraint |
| enable setup rise | +2.17 ps | 1.16875, 1.29375 | edfxtp_1 DE CLK setup_rising rise_constraint |
| enable setup fall | +1.34 ps | 0.78875, 0.70625 | edfxtp_1 DE CLK setup_rising fall_constraint |
| enable hold rise | +1.88 ps | 1.29375, 0.331562 | edfxtp_1 DE CLK hold_rising rise_constraint |
| enable hold fall | +1.63 ps | 0.285625, 0.300937 | edfxtp_1 DE CLK hold_rising fall_constraint |
| latch setup rise | +1.89 ps | 0.0789063, 0.0176563 | dlxtp_1 D GATE setup_falling rise_constraint |
| latch setup fall | -1.82 ps | 0.7475, 0.147812 | dlxtp_1 D GATE setup_falling fall_constraint |
| latch hold rise | -1.55 ps | 1.165, 0.040625 | dlxtp_1 D GATE hold_falling rise_constraint |
| latch hold fall | +1.60 ps | 0.0214843, 0.91625 | dlxtp_1 D GATE hold_falling fall_constraint |
| clock gate setup rise | +2.00 ps | 0.3775, 0.408125 | dlclkp_2 GATE CLK setup_rising rise_constraint |
| clock gate setup fall | +1.01 ps | 0.07125, 1.335 | dlclkp_2 GATE CLK setup_rising fall_constraint |
| clock gate hold rise | +1.63 ps | 0.0253125, 1.25 | dlclkp_2 GATE CLK hold_rising rise_constraint |
| clock gate hold fall | -1.13 ps | 1.25, 0.0482812 | dlclkp_2 GATE CLK hold_rising fall_constraint |

| table | grid | worst error | at (related, constrained) ns | direct | lookup |
|---|---|---|---|---|---|
| dfxtp_2 D CLK setup_rising rise_constraint | 9x9 | -1.58 ps | 0.0291406, 1.2925 | 238.19 ps | 236.61 ps |
| dfxtp_2 D CLK setup_rising fall_constraint | 10x9 | +1.77 ps | 1.125, 0.0750781 | -17.09 ps | -15.32 ps |
| dfxtp_2 D CLK hold_rising rise_constraint | 10x8 | +1.42 ps | 0.224375, 0.239687 | -51.41 ps | -49.99 ps |
| dfxtp_2 D CLK hold_rising fall_constraint | 8x10 | -1.78 ps | 0.95875, 0.0597656 | 83.61 ps | 81.83 ps |
| dfrtp_4 D CLK setup_rising rise_constraint | 9x9 | +1.50 ps | 0.0482812, 0.0367969 | 66.61 ps | 68.11 ps |
| dfrtp_4 D CLK setup_rising fall_constraint | 10x9 | -1.68 ps | 1.0425, 1 | 349.45 ps | 347.77 ps |
| dfrtp_4 D CLK hold_rising rise_constraint | 8x8 | -1.45 ps | 0.3775, 0.43875 | -75.13 ps | -76.58 ps |
| dfrtp_4 D CLK hold_rising fall_constraint | 10x9 | -1.53 ps | 0.0903906, 0.0367969 | -15.18 ps | -16.71 ps |
| sdfxtp_1 D CLK setup_rising rise_constraint | 8x9 | +1.36 ps | 0.147813, 0.270312 | 170.77 ps | 172.12 ps |
| sdfxtp_1 D CLK setup_rising fall_constraint | 9x9 | +2.33 ps | 0.285625, 0.1325 | 177.00 ps | 179.33 ps |
| sdfxtp_1 D CLK hold_rising rise_constraint | 8x7 | +1.54 ps | 0.0138281, 1.2925 | -275.36 ps | -273.81 ps |
| sdfxtp_1 D CLK hold_rising fall_constraint | 8x9 | -1.53 ps | 0.91625, 0.124844 | -17.81 ps | -19.34 ps |
| sdfxtp_1 SCD CLK setup_rising rise_constraint | 9x7 | -1.46 ps | 0.0214843, 1.2925 | 392.82 ps | 391.36 ps |
| sdfxtp_1 SCD CLK setup_rising fall_constraint | 10x6 | +1.67 ps | 0.0789063, 0.0138281 | 249.97 ps | 251.64 ps |
| sdfxtp_1 SCD CLK hold_rising rise_constraint | 8x8 | +1.67 ps | 0.54125, 0.74875 | -201.37 ps | -199.71 ps |
| sdfxtp_1 SCD CLK hold_rising fall_constraint | 7x7 | -1.80 ps | 1.2075, 0.0253125 | -24.50 ps | -26.30 ps |
| sdfxtp_1 SCE CLK setup_rising rise_constraint | 17x15 | +1.14 ps | 0.0559375, 0.0482812 | 273.84 ps | 274.98 ps |
| sdfxtp_1 SCE CLK setup_rising fall_constraint | 17x15 | -1.61 ps | 0.8725, 0.186094 | 201.41 ps | 199.80 ps |
| sdfxtp_1 SCE CLK hold_rising rise_constraint | 11x14 | +1.98 ps | 0.0214843, 1.2075 | -255.15 ps | -253.17 ps |
| sdfxtp_1 SCE CLK hold_rising fall_constraint | 8x8 | +1.63 ps | 0.109531, 1.20875 | -415.55 ps | -413.92 ps |
| edfxtp_1 D CLK setup_rising rise_constraint | 8x8 | +1.15 ps | 0.0482812, 0.1325 | 149.14 ps | 150.29 ps |
| edfxtp_1 D CLK setup_rising fall_constraint | 10x9 | -1.68 ps | 0.5825, 0.665 | 453.44 ps | 451.76 ps |
| edfxtp_1 D CLK hold_rising rise_constraint | 8x7 | +1.05 ps | 0.0253125, 1.2925 | -328.59 ps | -327.54 ps |
| edfxtp_1 D CLK hold_rising fall_constraint | 10x9 | -1.95 ps | 0.128672, 0.0559375 | -182.52 ps | -184.46 ps |
| edfxtp_1 DE CLK setup_rising rise_constraint | 13x12 | +2.17 ps | 1.16875, 1.29375 | 273.09 ps | 275.26 ps |
| edfxtp_1 DE CLK setup_rising fall_constraint | 17x13 | +1.34 ps | 0.78875, 0.70625 | 347.79 ps | 349.13 ps |
| edfxtp_1 DE CLK hold_rising rise_constraint | 17x16 | +1.88 ps | 1.29375, 0.331562 | -143.50 ps | -141.63 ps |
| edfxtp_1 DE CLK hold_rising fall_constraint | 17x16 | +1.63 ps | 0.285625, 0.300937 | -251.65 ps | -250.02 ps |
| dlxtp_1 D GATE setup_falling rise_constraint | 9x8 | +1.89 ps | 0.0789063, 0.0176563 | 178.12 ps | 180.01 ps |
| dlxtp_1 D GATE setup_falling fall_constraint | 9x9 | -1.82 ps | 0.7475, 0.147812 | -158.95 ps | -160.77 ps |
| dlxtp_1 D GATE hold_falling rise_constraint | 6x8 | -1.55 ps | 1.165, 0.040625 | 6.97 ps | 5.42 ps |
| dlxtp_1 D GATE hold_falling fall_constraint | 8x9 | +1.60 ps | 0.0214843, 0.91625 | -293.38 ps | -291.78 ps |
| dlclkp_2 GATE CLK setup_rising rise_constraint | 8x8 | +2.00 ps | 0.3775, 0.408125 | 177.29 ps | 179.29 ps |
| dlclkp_2 GATE CLK setup_rising fall_constraint | 7x6 | +1.01 ps | 0.07125, 1.335 | 500.26 ps | 501.27 ps |
| dlclkp_2 GATE CLK hold_rising rise_constraint | 7x8 | +1.63 ps | 0.0253125, 1.25 | -215.07 ps | -213.45 ps |
| dlclkp_2 GATE CLK hold_rising fall_constraint | 8x7 | -1.13 ps | 1.25, 0.0482812 | -13.61 ps | -14.74 ps |

Timed paths of the flop design: the least period (setup) or the hold slack from OpenSTA on this
Liberty against a SPICE search of the same two cells at the loads OpenSTA reported, bound
10% of the SPICE value.

| path | check | data edge | OpenSTA ns | SPICE ns | error |
|---|---|---|---|---|---|
| sync | setup | rise | 0.3676 | 0.3670 | +0.16% |
| sync | setup | fall | 0.4264 | 0.4261 | +0.08% |
| sync | hold | rise | 0.3333 | 0.3362 | -0.85% |
| sync | hold | fall | 0.3500 | 0.3522 | -0.62% |
| latch | setup | rise | 1.2180 | 1.2261 | -0.66% |
| latch | setup | fall | 0.9529 | 0.9619 | -0.93% |
| gated | setup | rise | 0.5749 | 0.5834 | -1.46% |
| gated | setup | fall | 0.6143 | 0.6224 | -1.31% |
| scan | setup | rise | 0.5043 | 0.5055 | -0.23% |
| scan | setup | fall | 0.6033 | 0.5995 | +0.63% |
| scan | hold | rise | 0.4523 | 0.4636 | -2.44% |
| scan | hold | fall | 0.4653 | 0.4747 | -1.99% |
| reset | setup | rise | 0.4849 | 0.4895 | -0.93% |
| reset | setup | fall | 0.5613 | 0.5644 | -0.54% |
| reset | hold | rise | 0.4583 | 0.4616 | -0.70% |
| reset | hold | fall | 0.4824 | 0.4843 | -0.39% |

Paths past the bound: none.

The design's SDF was written and read back with no warning, annotated: 50 cell arcs, 33 internal net arcs, 43 net arcs from primary inputs, 22 net arcs to primary outputs, 36 cell setup arcs, 36 cell hold arcs.

Regeneration time constant of every loop with a stimulus (`whetau tau`), each side fitted with
t(d) = t_n + tau ln(1 + T0/d) over the offsets it claims. Times in ps, t_n from the capture edge of
CLK at 50% to Q at 50%.

| cell | loop | edge | side | tau_efold | tau_fit | fit / e-fold | t_n | T0 | claimed offsets (s) | playback worst | transients | row |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| dfxtp_2 | master | rise | early | 72.06 | 70.44 | 0.978 | 323.90 | 2.74 | 1e-15 to 1e-11 | +4.17 ps (1.17%) | 39 | written |
| dfxtp_2 | master | rise | late | 65.67 | 61.19 | 0.932 | 287.07 | 3.01 | 1e-15 to 1e-11 | -3.25 ps (1.05%) | 39 | written |
| dfxtp_2 | master | fall | early | 69.50 | 62.30 | 0.896 | 307.06 | 9.86 | 1e-15 to 1e-11 | +4.72 ps (1.10%) | 39 | left out |
| dfxtp_2 | master | fall | late | 71.89 | 70.23 | 0.977 | 324.65 | 9.47 | 1e-15 to 1e-11 | -2.91 ps (0.65%) | 39 | left out |
| dfrtp_4 | master | rise | early | 78.75 | 75.14 | 0.954 | 428.09 | 3.21 | 1e-15 to 1e-11 | +2.52 ps (0.52%) | 39 | written |
| dfrtp_4 | master | rise | late | 76.92 | 71.30 | 0.927 | 447.41 | 3.72 | 1e-15 to 1e-11 | +3.10 ps (0.58%) | 39 | written |
| dfrtp_4 | master | fall | early | 78.26 | 72.32 | 0.924 | 466.10 | 13.20 | 1e-15 to 1e-11 | +2.40 ps (0.43%) | 39 | written |
| dfrtp_4 | master | fall | late | 78.69 | 75.84 | 0.964 | 421.18 | 11.60 | 1e-15 to 1e-11 | +1.49 ps (0.29%) | 39 | written |
| sdfxtp_1 | master | rise | early | 72.32 | 70.62 | 0.976 | 326.26 | 3.40 | 1e-15 to 1e-11 | -4.16 ps (1.05%) | 39 | written |
| sdfxtp_1 | master | rise | late | 66.86 | 60.77 | 0.909 | 272.15 | 3.95 | 1e-15 to 1e-11 | +3.74 ps (1.08%) | 39 | written |
| sdfxtp_1 | master | fall | early | 70.22 | 62.22 | 0.886 | 294.61 | 12.12 | 1e-15 to 1e-11 | +2.76 ps (0.75%) | 39 | left out |
| sdfxtp_1 | master | fall | late | 72.23 | 70.50 | 0.976 | 315.22 | 13.16 | 1e-15 to 1e-11 | -2.30 ps (0.58%) | 39 | left out |
| edfxtp_1 | master | rise | early | 63.29 | 62.27 | 0.984 | 282.98 | 5.04 | 1e-15 to 1e-11 | -3.72 ps (1.15%) | 39 | written |
| edfxtp_1 | master | rise | late | 62.44 | 61.70 | 0.988 | 238.33 | 40.98 | 1e-15 to 1e-11 | -4.01 ps (1.10%) | 39 | written |
| edfxtp_1 | master | fall | early | 62.65 | 58.37 | 0.932 | 352.87 | 78.07 | 1e-15 to 1e-11 | +0.42 ps (0.08%) | 39 | written |
| edfxtp_1 | master | fall | late | 63.00 | 61.89 | 0.982 | 235.25 | 44.92 | 1e-15 to 1e-11 | -1.11 ps (0.30%) | 39 | written |

Left out of the summary, with the reason (signoff/pending, release:tau):

- dfxtp_2 master fall: early side: tau_fit 62.30 ps is 0.896 times tau_efold 69.50 ps, outside 10%
- sdfxtp_1 master fall: early side: tau_fit 62.22 ps is 0.886 times tau_efold 70.22 ps, outside 10%

MTBF per flop and data edge at S = 0.5 ns, f_clk 1 GHz,
f_data 100 MHz and duty 0.5, with S counted from the row's t_n (`whetau mtbf`).

| cell | edge | t_n (ps) | S ends (ps) | MTBF (s) | result |
|---|---|---|---|---|---|
| dfxtp_2 | rise | 323.90 | 823.90 | none | sky130_fd_sc_hd__dfxtp_2 master rise: S 500.00 ps from t_n 323.90 ps ends at 823.90 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__dfxtp_2 rise, the loop that resolves after it |
| dfrtp_4 | rise | 447.41 | 947.41 | none | sky130_fd_sc_hd__dfrtp_4 master rise: S 500.00 ps from t_n 447.41 ps ends at 947.41 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__dfrtp_4 rise, the loop that resolves after it |
| dfrtp_4 | fall | 466.10 | 966.10 | none | sky130_fd_sc_hd__dfrtp_4 master fall: S 500.00 ps from t_n 466.10 ps ends at 966.10 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__dfrtp_4 fall, the loop that resolves after it |
| sdfxtp_1 | rise | 326.26 | 826.26 | none | sky130_fd_sc_hd__sdfxtp_1 master rise: S 500.00 ps from t_n 326.26 ps ends at 826.26 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__sdfxtp_1 rise, the loop that resolves after it |
| edfxtp_1 | rise | 282.98 | 782.98 | none | sky130_fd_sc_hd__edfxtp_1 master rise: S 500.00 ps from t_n 282.98 ps ends at 782.98 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__edfxtp_1 rise, the loop that resolves after it |
| edfxtp_1 | fall | 352.87 | 852.87 | none | sky130_fd_sc_hd__edfxtp_1 master fall: S 500.00 ps from t_n 352.87 ps ends at 852.87 ps, past CLK falling (500.00 ps at duty 0.5), and there is no slave row of sky130_fd_sc_hd__edfxtp_1 fall, the loop that resolves after it |

