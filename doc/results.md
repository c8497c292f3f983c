# Results

The figures below come from four kinds of run, each named where its figures stand.

- CI on 2 cores: `.ci/run` on a clean clone of main at ace5107, with an empty HOME, held to two
  cores by `taskset -c 0,1` (`nproc` 2, so `make test` and `make characterise` ran with
  `JOBS=2`). Its characterisation is `bin/whetau characterise -corner tt_025C_1v80 -cells dfxtp_2
  -netlist extracted`, and its report is build/lib/tt_025C_1v80/whetau_tt_025C_1v80.report.
- CI on 8 cores: `.ci/run` on a clean clone of f6f1d28, with an empty HOME, on the 8-core machine
  of this workplace (`JOBS=8`). The constraint code of f6f1d28 is that of ace5107, with one more
  input check.
- Benchmarks after the search rework: `make bench` at ace5107 (the dfxtp_2 constraint step on an
  empty cache), with `JOBS=2` under `taskset -c 0,1` and with `JOBS=8`.
- Benchmarks before it: the same step at 6dc0c7c, which has no `make bench`, run as
  `WHETAU_CACHE=EMPTY tclsh bin/whetau characterise -cells dfxtp_2 -steps constraint -jobs N
  -out DIR` with N = 2 under `taskset -c 0,1` and N = 8.

## Sign-off

`signoff run signoff/whetau.toml` in the CI run on 2 cores ended with `SIGNOFF PASS whetau: 7
passed; not applicable: spec, rebuilt`.

| check | items | note from the sign-off |
|---|---|---|
| lock | 2 of 2 | |
| liberty | 7 of 7 | |
| reference | 1 of 1 | delays and slews 4.23% from the kit's tables at the median (bound 10%, extracted) |
| logic | 1 of 1 | run with build/netlists/sky130_fd_sc_hd__dfxtp_2.spice |
| arcs | 14 of 14 | setup, hold and capacitance compared only roughly |
| goals | 1 of 1 | constraints 11.33% from the kit's at the median (goal 25%) |
| faults | 1 of 1 | cache_key_without_models |

## Constraints of sky130_fd_sc_hd__dfxtp_2 at tt_025C_1v80

Values are in ps, from the report of the CI run on 2 cores. Rows are the CLK slew and columns
the D slew, both 0.01, 0.5 and 1.5 ns, with Q loaded by 0.0005 pF. The Liberty holds the pushout
values (clock-to-Q at most 1.1 times its loose value). The pass-fail values (Q ends within 10% of
the rail) go to the report only.

| table | criterion | CLK 0.01 ns | CLK 0.5 ns | CLK 1.5 ns |
|---|---|---|---|---|
| setup_rising rise_constraint | pushout | 72.71, 183.36, 254.22 | 0.32, 98.36, 153.74 | -6.07, 86.21, 135.28 |
| setup_rising rise_constraint | pass-fail | 41.31, 142.89, 195.08 | -16.49, 76.25, 120.69 | -20.65, 68.34, 110.27 |
| setup_rising fall_constraint | pushout | 113.11, 334.87, 666.14 | 7.09, 223.93, 551.28 | -63.14, 152.17, 474.52 |
| setup_rising fall_constraint | pass-fail | 98.36, 319.96, 648.40 | -4.38, 211.51, 535.76 | -73.28, 141.32, 460.72 |
| hold_rising rise_constraint | pushout | -28.72, -126.42, -164.93 | 24.55, -64.36, -101.91 | 25.29, -61.34, -98.97 |
| hold_rising rise_constraint | pass-fail | -31.40, -131.28, -174.23 | 22.24, -67.56, -106.80 | 23.56, -63.50, -101.74 |
| hold_rising fall_constraint | pushout | -33.79, -237.29, -498.88 | 67.35, -140.78, -424.63 | 129.45, -77.00, -364.07 |
| hold_rising fall_constraint | pass-fail | -75.06, -293.36, -604.59 | 31.39, -183.37, -493.99 | 98.90, -113.54, -420.78 |

Against the report of `make characterise` at 6dc0c7c, before the search rework, the 72 values
moved by at most 0.44 ps (setup fall pushout) and 0.37 ps (setup fall pass-fail), inside the
0.5 ps search tolerance. tests/constraint_runs.test searches four rows again (one per table,
among them the last row and the last column) and compares every point with the values of
6dc0c7c committed in tests/cases/constraint/. Tests at one grid point of each table show
clock-to-Q within 1.1 times its loose value at the written value plus 1 ps and beyond it at
minus 1 ps. doc/convergence.md still accepts the template's 2 ps step (0.048 ps shift).

## Delays, slews and capacitance

From the report of the CI run on 2 cores, unchanged by the search rework. CLK to Q at CLK slew
0.01 ns and 0.0005 pF: cell_rise 279.57 ps, cell_fall 297.95 ps, rise_transition 21.71 ps,
fall_transition 18.83 ps. The whole 7x7 tables are in the report.

| pin | rise_capacitance | fall_capacitance |
|---|---|---|
| CLK | 2.0376 fF | 2.0345 fF |
| D | 1.8294 fF | 1.8258 fF |

Capacitance is charge over swing on a 50 ps ramp with 0.6 ns of settling. Against RC charging
through 10 kohm to half the swing (capacitance.test) three of the four values agree within 25%.
CLK fall is 1.33 times the RC value, which is a listed miss in tests/misses.

## Constraint search cost

Each point is searched in the deck between the loose end of its window, which must pass, and a
tight end, which must fail. The pushout boundary is found by a secant search on
u = exp(-(tcq - tcqref) / 40 ps), which is close to linear in the offset near the boundary, with
regula falsi, Illinois halving and bisection as fallbacks inside the bracket. The pass-fail
boundary is found by extending u of the two passing runs nearest to it down to zero. A row after
the first waits for the row before it, and each point starts from a warm bracket predicted from
its neighbours.

| figure | before, 6dc0c7c | after, ace5107 |
|---|---|---|
| transients per constraint point (36 points) | 19.7 (709) | 13.9 (501) |
| seconds per transient, 2 workers, model loading included | 0.694 | 0.711 |
| core-seconds per constraint point, 2 workers | 13.66 | 9.89 |
| wall time of the constraint step, 2 workers | 258.7 s | 189.6 s |
| busy share of the pool, 2 workers | not reported | 95% |
| wall time of the constraint step, 8 workers | 99.9 s | 95.3 s |
| workers used and busy share, 8 workers | 8, not reported | 4, 92% |

With 8 workers only four are used, because each of the four tables is a chain of three rows.
Its wall time therefore falls little, while the core time falls by the same 28% as on 2 workers.
No warm bracket fell back to the window in any of these runs. tests/constraint_runs.test runs
one case on each side where the row before is 500 ps off.

Transients per point by the neighbours a point starts from (`make bench`, 2 workers):

| point | points | transients per point |
|---|---|---|
| first point of a table, whole window | 4 | 15.75 |
| first row, the point before in the row only | 8 | 15.00 |
| first column, the row before only | 8 | 16.50 |
| both neighbours | 16 | 11.62 |

With one neighbour, the margin of 50 ps plus 0.6 times the slew step leaves a bracket of 0.6 to
1.3 ns, so these points cost as much as a point searched in the whole window. The pass-fail
boundary takes four to eight runs at every kind of point, because u is concave some tens of ps
above the boundary and convex within a few ps of it, so its straight extension lands below the
boundary first and then closes from above.

## Run time

| figure | value | run |
|---|---|---|
| CI time, 2 cores (214 passed, 0 failed, SIGNOFF PASS) | 347 s | CI on 2 cores (ace5107) |
| CI time, 8 cores (218 passed, 0 failed, SIGNOFF PASS) | 209 s | CI on 8 cores (f6f1d28) |
| CI time, 8 cores, before the rework | 189 s | `.ci/run` on a clean clone of 2bce878 |
| `make characterise` in CI, 8 cores, 3 of 21 jobs cached | 81.4 s, busy share 53% | CI on 8 cores |
| CI time, 2 cores, before the rework | 381 s | `.ci/run` on a clean clone of d624fe7 under `taskset -c 0,1` |
| `make characterise` in CI, 2 cores, 3 of 21 jobs cached | 175.4 s | CI on 2 cores |
| pool busy share in that characterisation | 98% | CI on 2 cores |
| tests (214 passed, 0 failed, 1 listed miss) and sign-off | 172 s | CI on 2 cores, less its characterisation |

On 8 cores CI took 20 s longer than before the rework. The characterisation is shorter, but the
new tests search four table rows and two fallback points on the cell, and a row of a table now
waits for the row before it, so only four workers are busy after the delay jobs end.

## Projection for the six cells at tt_025C_1v80

The six cells have 44 constraint tables (architecture, section "CI and budget"). The projection
takes the dfxtp_2 figures of the 2-core benchmark (13.9 transients per point, 0.711 s per
transient, 95% busy share) and assumes that the other cells' transients cost the same.

| grid | points | core-seconds | constraint step on 2 cores |
|---|---|---|---|
| kit grid, 3x3 | 396 | 3,915 | 34 min |
| refined grid, 6x6 | 1,584 | 14,500 | 127 min |

On the refined grid more points have both neighbours (25 of 36), which gives about 12.9
transients per point by the table above and is already counted. Delay tables for six cells add
about 6 minutes of one core (61 s of ngspice for dfxtp_2's seven rows), and the tests and the
sign-off took about 3 minutes of the 2-core CI run. Six cells on the kit grid would therefore
end near 45 minutes on 2 cores, and the refined grid does not fit 60 minutes unless the midpoint
check drops most of the added points or the cost per point falls further.
