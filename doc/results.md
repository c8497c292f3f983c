# Results

## Method

Every figure below comes from our own ngspice runs of the Magic-extracted netlist of
sky130_fd_sc_hd__dfxtp_2 at tt_025C_1v80 (models from the kit's combined library, reltol 1e-4,
gear). The kit's Liberty gives only the header (thresholds, slew derate, units) and the index
values of each table.

- Setup and hold are searched in the deck, one job a table row. The pushout value is the offset
  at which clock-to-Q grows to 1.1 times its value at the loose end of the window, and the
  pass-fail value is the offset at which Q no longer ends within 10% of the rail. The search
  closes to 0.5 ps. The Liberty holds the pushout values, and the report holds both.
- CLK to Q delays and slews are measured one row of the 7x7 table a job, on the kit's slews and
  loads, between the kit header's thresholds.
- Pin capacitance is the input current integrated over the 50 ps ramp of each edge, divided by the
  swing, with the other input held low and Q loaded by 0.0005 pF.

## Runs

| run | commit | machine | what ran |
|---|---|---|---|
| CI on 2 cores | e19a09c | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME |
| CI on 8 cores | 183592c | 8 cores, `nproc` 8 | `.ci/run` on a clean clone with an empty HOME |
| bench before | 6dc0c7c | 2 and 8 cores | the dfxtp_2 constraint step on an empty cache, before the search rework |
| bench after | ace5107 | 2 and 8 cores | `make bench`, the same step after the search rework |

The characterisation of both CI runs is `bin/whetau characterise -corner tt_025C_1v80 -cells
dfxtp_2 -netlist extracted`. Its report (build/lib/tt_025C_1v80/whetau_tt_025C_1v80.report) gave
the same constraint, delay and capacitance figures in both runs. Between e19a09c and 183592c only
the code that gathers rows into tables changed.

## Sign-off

`signoff run signoff/whetau.toml` ended with `SIGNOFF PASS whetau: 7 passed; not applicable:
spec, rebuilt` in both CI runs.

| check | items | note from the sign-off |
|---|---|---|
| lock | 2 of 2 | |
| liberty | 7 of 7 | |
| reference | 1 of 1 | delays and slews 4.23% from the kit's tables at the median (bound 10%, extracted) |
| logic | 1 of 1 | run with build/netlists/sky130_fd_sc_hd__dfxtp_2.spice |
| arcs | 14 of 14 | setup, hold and capacitance compared only roughly |
| goals | 1 of 1 | constraints 11.33% from the kit's at the median (goal 25%) |
| faults | 1 of 1 | cache_key_without_models |

## Constraints

Values are in ps. Rows are the CLK slew and columns the D slew, both 0.01, 0.5 and 1.5 ns, with Q
loaded by 0.0005 pF.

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

Against the values of 6dc0c7c, before the search rework, the 72 values moved by at most 0.44 ps,
inside the search tolerance. tests/constraint_runs.test searches four rows again and compares
every point with the values of 6dc0c7c committed in tests/cases/constraint/. At one point of each
table, clock-to-Q stays within 1.1 times its loose value at the written value plus 1 ps and goes
beyond it at minus 1 ps. doc/convergence.md accepts the template's 2 ps step (0.048 ps shift).

## Delays and slews

CLK to Q of the written tables, in ps, at five points of the 7x7 grid. The whole tables are in
the report.

| CLK slew (ns) | Q load (pF) | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| 0.01 | 0.0005 | 279.57 | 297.95 | 21.71 | 18.83 |
| 0.01 | 0.303 | 1403.17 | 809.48 | 1600.90 | 647.32 |
| 0.122 | 0.0123 | 371.06 | 376.74 | 78.39 | 44.70 |
| 1.5 | 0.0005 | 502.02 | 512.72 | 21.83 | 18.86 |
| 1.5 | 0.303 | 1625.30 | 1024.37 | 1600.90 | 647.32 |

## Pin capacitance

The second method charges the pin through 10 kohm and takes the capacitance from the time to half
the swing (tests/capacitance.test, bound 25%). tests/capacitance.test prints both methods'
figures, and those below are from its run at 06c94f4 on a warm cache. The charge values equal
those of the CI reports.

| pin and edge | charge over the ramp | RC half-swing | ratio |
|---|---|---|---|
| CLK rise | 1.6749 fF | 1.6607 fF | 1.009 |
| CLK fall | 1.5880 fF | 1.5287 fF | 1.039 |
| D rise | 1.6621 fF | 1.4980 fF | 1.110 |
| D fall | 1.5256 fF | 1.5114 fF | 1.009 |

Until 183592c the charge was integrated over the ramp and 0.6 ns of settling. That window took in
the Miller charge of the inverters that switch after the input has settled, and CLK fall was 2.035
fF, 1.33 times the RC value (CI on 2 cores at ace5107). In a probe of the deck with its ramp set to those of the kit's first
slews (not committed), the value still grew with the ramp, from 1.557 fF for CLK fall at a
16.7 ps ramp to 1.695 fF at 204 ps. The RC method reads low against any full-swing charge because
it weights the first half of the swing. The sign-off's arcs check reports its own charge over
swing, with a longer window, as 2.036 fF for CLK and 1.828 fF for D, and it compares capacitance
only roughly.

## Constraint search cost

The pushout boundary is found by a secant search on u = exp(-(tcq - tcqref) / 40 ps), which is
close to linear in the offset near the boundary, with regula falsi, Illinois halving and bisection
as fallbacks inside the bracket. The pass-fail boundary is found by extending u of the two passing
runs nearest to it down to zero. A row after the first waits for the row before it, and each
point starts from a warm bracket predicted from its neighbours.

| figure | bench before | bench after |
|---|---|---|
| transients per constraint point (36 points) | 19.7 (709) | 13.9 (501) |
| seconds per transient, 2 workers, model loading included | 0.694 | 0.711 |
| core-seconds per constraint point, 2 workers | 13.66 | 9.89 |
| wall time of the constraint step, 2 workers | 258.7 s | 189.6 s |
| busy share of the pool, 2 workers | not reported | 95% |
| wall time of the constraint step, 8 workers | 99.9 s | 95.3 s |
| workers used and busy share, 8 workers | 8, not reported | 4, 92% |

With 8 workers only four are used, because each of the four tables is a chain of three rows. No
warm bracket fell back to the window in any run listed here. tests/constraint_runs.test runs one
case on each side where the row before is 500 ps off.

Transients per point by the neighbours a point starts from (bench after, 2 workers):

| point | points | transients per point |
|---|---|---|
| first point of a table, whole window | 4 | 15.75 |
| first row, the point before in the row only | 8 | 15.00 |
| first column, the row before only | 8 | 16.50 |
| both neighbours | 16 | 11.62 |

With one neighbour, the margin of 50 ps plus 0.6 times the slew step leaves a bracket of 0.6 to
1.3 ns, so these points cost as much as a point searched in the whole window. The pass-fail
boundary takes four to eight runs at every kind of point, because u is concave some tens of ps
above the boundary and convex within a few ps of it.

## Run time

| figure | CI on 2 cores | CI on 8 cores |
|---|---|---|
| `.ci/run`, start to end | 376 s | 224 s |
| tests (`make test`) | 275 passed, 0 failed | 269 passed, 0 failed |
| `make characterise`, 3 of 21 jobs cached | 198.5 s | 88.9 s |
| pool busy share in that characterisation | 98% | 53% |

The test count grew by six between the two commits (the utility tests of e19a09c). The characterisation leaves no run folder after it passes. The folders left under
build/run after CI hold only the decks and logs of the jobs that the tests fail on purpose.

## Projection for the six cells at tt_025C_1v80

The six cells have 44 constraint tables (architecture, section "CI and budget"). The projection
takes the dfxtp_2 figures of the bench after on 2 workers (13.9 transients per point, 0.711 s per
transient, 95% busy share) and assumes that the other cells' transients cost the same.

| grid | points | core-seconds | constraint step on 2 cores |
|---|---|---|---|
| kit grid, 3x3 | 396 | 3,915 | 34 min |
| refined grid, 6x6 | 1,584 | 14,500 | 127 min |

On the refined grid more points have both neighbours (25 of 36), which gives about 12.9
transients per point by the table above and is already counted. Delay tables for six cells add
about 6 minutes of one core, and the tests and the sign-off took about 3 minutes of the 2-core CI
run. Six cells on the kit grid would therefore end near 45 minutes on 2 cores, and the refined
grid does not fit 60 minutes unless the midpoint check drops most of the added points or the cost
per point falls further.
