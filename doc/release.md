# Release record

This file is written by `make release` (lib/whetau/release.tcl) at the end of each release run and
committed with the Liberty that `make liberty` copies from that run. It records the last run:
`make release CORNERS="tt_025C_1v80"` at commit 330af40e6bd5, on 6 cores with 6 workers, 815 s from start to end.

## tt_025C_1v80

`signoff run signoff/whetau-release.toml` ended with this line.

    SIGNOFF PASS whetau-release: 7 passed; not applicable: spec, rebuilt

| step | seconds |
|---|---|
| characterise, 218 jobs of which 0 cached | 784 |
| full flop design mapped and timed, tests/release/ (8 passed, 0 failed) | 6 |
| sign-off | 25 |

Kit medians of |ours - kit| / |kit| per cell and arc class, over the points of the sign-off's
reference CSV (models/reference.tt_025C_1v80.csv), with the count of points in parentheses.

| cell | setup | hold | delay | slew |
|---|---|---|---|---|
| dfxtp_2 | 15.47% (18) | 10.28% (18) | 2.38% (98) | 4.54% (98) |
| dfrtp_4 | 15.91% (18) | 12.22% (18) | 1.66% (147) | 4.48% (147) |
| sdfxtp_1 | 15.07% (54) | 13.50% (54) | 2.98% (98) | 5.58% (98) |
| edfxtp_1 | 17.47% (36) | 13.69% (36) | 4.69% (98) | 8.06% (98) |
| dlxtp_1 | 13.67% (18) | 14.15% (18) | 5.51% (196) | 8.10% (196) |
| dlclkp_2 | 24.10% (18) | 19.10% (18) | 0.81% (98) | 2.98% (98) |
| all cells | 16.77% (162) | 13.49% (162) | 3.21% (735) | 4.81% (735) |

Over all cells: constraints 15.13% here and 15.13% in the sign-off's kit_median_error_tt_025C_1v80_constraints_pct, and delays and slews 4.31% here and 4.31% in the sign-off's kit_median_error_tt_025C_1v80_extracted_pct.

The worst off-grid constraint error and the tau figures are not in this record yet, because
their checks are not built (signoff/pending, release:acceptance:offgrid-3ps and release:tau).
