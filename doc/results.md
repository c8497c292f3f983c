# Results

All figures below come from one run of `.ci/run` on a clean clone of main at commit 2bce878,
with an empty HOME, on the 8-core machine of this workplace (`nproc` 8, so `make test` and
`make characterise` ran with `JOBS=8`). The characterisation is
`bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2 -netlist extracted`, and its report
is build/lib/tt_025C_1v80/whetau_tt_025C_1v80.report. The cold and warm times were measured after
that run, with `WHETAU_CACHE=/tmp/coldcache make characterise` twice on an empty cache folder.

## Sign-off

`signoff run signoff/whetau.toml` ended with `SIGNOFF PASS whetau: 7 passed; not applicable:
spec, rebuilt`.

| check | items | note from the sign-off |
|---|---|---|
| lock | 2 of 2 | |
| liberty | 7 of 7 | |
| reference | 1 of 1 | delays and slews 4.23% from the kit's tables at the median (bound 10%, extracted) |
| logic | 1 of 1 | run with build/netlists/sky130_fd_sc_hd__dfxtp_2.spice |
| arcs | 14 of 14 | setup, hold and capacitance compared only roughly |
| goals | 1 of 1 | constraints 11.47% from the kit's at the median (goal 25%) |
| faults | 1 of 1 | cache_key_without_models |

## Constraints of sky130_fd_sc_hd__dfxtp_2 at tt_025C_1v80

Values are in ps. Rows are the CLK slew and columns the D slew, both 0.01, 0.5 and 1.5 ns, with
Q loaded by 0.0005 pF. The Liberty holds the pushout values (clock-to-Q at most 1.1 times its
loose value). The pass-fail values (Q ends within 10% of the rail) go to the report only.

| table | criterion | CLK 0.01 ns | CLK 0.5 ns | CLK 1.5 ns |
|---|---|---|---|---|
| setup_rising rise_constraint | pushout | 72.73, 182.95, 254.14 | 0.00, 98.09, 153.74 | -6.28, 85.93, 135.26 |
| setup_rising rise_constraint | pass-fail | 41.18, 142.94, 195.33 | -16.65, 76.26, 120.62 | -20.81, 68.30, 110.36 |
| setup_rising fall_constraint | pushout | 113.18, 334.93, 666.27 | 7.08, 223.90, 550.84 | -63.21, 152.17, 474.60 |
| setup_rising fall_constraint | pass-fail | 98.11, 319.78, 648.19 | -4.54, 211.67, 535.57 | -73.43, 141.37, 460.35 |
| hold_rising rise_constraint | pushout | -28.72, -126.39, -164.95 | 24.75, -64.35, -101.90 | 25.24, -61.43, -99.06 |
| hold_rising rise_constraint | pass-fail | -31.26, -131.18, -174.31 | 22.19, -67.63, -106.88 | 23.82, -63.44, -102.05 |
| hold_rising fall_constraint | pushout | -33.79, -237.47, -498.81 | 67.04, -140.77, -424.63 | 129.02, -77.12, -364.40 |
| hold_rising fall_constraint | pass-fail | -74.80, -293.13, -604.68 | 31.09, -183.23, -494.01 | 99.07, -113.53, -420.85 |

At CLK 0.01 ns and D 0.5 ns the setup rise and fall pushout values (182.95 and 334.93 ps) lie
within 0.4 ps of the plan's probe (183.0 and 335.3 ps). Tests at one grid point of each table
(constraint_runs.test) show clock-to-Q within 1.1 times its loose value at the written value plus
1 ps and beyond it at minus 1 ps.

## Delays, slews and capacitance

CLK to Q at CLK slew 0.01 ns and 0.0005 pF: cell_rise 279.57 ps, cell_fall 297.95 ps,
rise_transition 21.71 ps, fall_transition 18.83 ps. The whole 7x7 tables are in the report.

| pin | rise_capacitance | fall_capacitance |
|---|---|---|
| CLK | 2.0376 fF | 2.0345 fF |
| D | 1.8294 fF | 1.8258 fF |

Capacitance is charge over swing on a 50 ps ramp with 0.6 ns of settling. Against RC charging
through 10 kohm to half the swing (capacitance.test) three of the four values agree within 25%.
CLK fall is 1.33 times the RC value, which is a listed miss in tests/misses.

## Run time

| figure | value | run |
|---|---|---|
| CI time, 8 cores | 189 s | `.ci/run` on the clean clone |
| CI time, 2 cores | 381 s | `.ci/run` on a clean clone of d624fe7 under `taskset -c 0,1` |
| `make characterise` in CI, 2 of 21 jobs cached | 93.4 s | `.ci/run` |
| `make characterise`, cold | 88.4 s wall, 524 s user | empty WHETAU_CACHE |
| `make characterise`, warm (all 21 jobs cached) | 1.8 s | the same cache, second run |
| constraint points | 36 | report of the CI run |
| transients per constraint point | 19.7 (709 in all) | report of the CI run |
| seconds per constraint transient | 0.710, model loading included | report of the CI run (503.5 s of simulated constraint jobs) |

The constraint template runs at a maximum step of 2 ps, which doc/convergence.md accepts.
The same `.ci/run` on a clean clone of commit d624fe7, held to 2 cores with `taskset -c 0,1`
(`nproc` 2), took 381 s and ended with SIGNOFF PASS and 168 passed, 0 failed. One search was traced step by step (setup fall at CLK 0.01 ns and D 0.5 ns, 21
transients). Nine transients went to the two ends and to bisecting the window until the first late
but correct clock-to-Q, seven to closing the pushout bracket by regula falsi, which converges
slowly on this convex curve, and five to the pass-fail bisection. A search on the resolution-time
curve and warm brackets across rows are the first performance work.
