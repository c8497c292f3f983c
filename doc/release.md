# Release record

This file is written by `make release` (lib/whetau/release.tcl) at the end of each release run and
committed with the Liberty that `make liberty` copies from that run. It records the last run:
`make release CORNERS="tt_025C_1v80"` at commit 0abff4e50e82, on 6 cores with 6 workers, 964 s from start to end.

## tt_025C_1v80

`signoff run signoff/whetau-release.toml` ended with this line.

    SIGNOFF PASS whetau-release: 7 passed; not applicable: spec, rebuilt

| step | seconds |
|---|---|
| characterise, 218 jobs of which 0 cached | 926 |
| full flop design mapped and timed, tests/release/ (8 passed, 0 failed) | 6 |
| sign-off | 32 |

Kit medians of |ours - kit| / |kit| per cell and arc class, over the points of the sign-off's
reference CSV (models/reference.tt_025C_1v80.csv), with the count of points in parentheses.

| cell | setup | hold | delay | slew |
|---|---|---|---|---|
| dfxtp_2 | 15.49% (18) | 10.46% (18) | 2.38% (98) | 4.54% (98) |
| dfrtp_4 | 15.76% (18) | 12.17% (18) | 1.66% (147) | 4.48% (147) |
| sdfxtp_1 | 15.07% (54) | 13.41% (54) | 2.98% (98) | 5.58% (98) |
| edfxtp_1 | 17.46% (36) | 13.68% (36) | 4.69% (98) | 8.06% (98) |
| dlxtp_1 | 13.68% (18) | 14.28% (18) | 5.51% (196) | 8.10% (196) |
| dlclkp_2 | 24.11% (18) | 19.13% (18) | 0.81% (98) | 2.98% (98) |
| all cells | 16.77% (162) | 13.39% (162) | 3.21% (735) | 4.81% (735) |

Over all cells: constraints 15.09% here and 15.09% in the sign-off's kit_median_error_tt_025C_1v80_constraints_pct, and delays and slews 4.31% here and 4.31% in the sign-off's kit_median_error_tt_025C_1v80_extracted_pct.

The worst off-grid constraint error and the tau figures are not in this record yet, because
their checks are not built (signoff/pending, release:acceptance:offgrid-3ps and release:tau).
