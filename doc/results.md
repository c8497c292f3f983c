# Results

## Method

Every figure below comes from our own ngspice runs of the Magic-extracted netlists of the six
cells at tt_025C_1v80 (models from the kit's combined library, reltol 1e-4, gear). The kit's
Liberty gives only the header (thresholds, slew derate, units) and the index values of each
table.

- Setup and hold are searched in the deck, one job a table row and side state, on the kit's 3x3
  grid up to 330af40 and on the committed grids of cells/sky130_fd_sc_hd.grids since c1400af
  (section Constraint grids and the off-grid check). Each arc is a change arc (the output must move)
  or a still arc (it must stay), as the cell table marks it and the cell's function confirms. The
  written value of a change arc is its pushout boundary: clock-to-Q (latch D to Q, CLK to GCLK) at
  most 1.1 times its value at the loose end of the window, with the output never leaving 10% of the
  rail once inside it. Setup and hold are searched with the output loaded by the first load index of
  the delay tables (0.5 fF), and the written constraint tables hold for that load. The written value
  of a still arc is its disturbance boundary, where the output moves by at most 10% of the swing.
  The pass-fail value is the offset at which the output no longer ends within 10% of the rail 0.6 ns
  after the measured edge. Searches close to 0.5 ps. The Liberty holds the pushout and disturbance
  values, and the report holds the pass-fail values too.
- SCE of sdfxtp_1 is searched under D=0 SCD=1 and D=1 SCD=0, SCD under SCE=1 with D=0 and with
  D=1, and DE of edfxtp_1 under D=0 and D=1 with Q stored opposite to D. Every arc of sdfxtp_1 is
  searched with Q stored in functional mode and in scan mode, through the storing vector of
  fewest moves with the constrained pin at either level. The larger value is written at each
  point.
- Delays and slews are measured one row of the 7x7 table a job, on the kit's slews and loads of
  each arc, between the kit header's thresholds. Where an arc has two side states (sdfxtp_1 CLK
  to Q through D and through SCD, dfrtp_4 clear with CLK low and high), the slower is written at
  each point.
- Pin capacitance is the input current integrated over the 50 ps ramp of each edge, divided by the
  swing, with the other inputs held at the levels of the cell table and the output loaded by the
  first load index.

## Runs

| run | commit | machine | what ran |
|---|---|---|---|
| CI on 2 cores | 111c43b | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME |
| CI on 2 cores, before | 8fb02e7 | `taskset -c 0,1`, `nproc` 2 | the same, before the delay settling was sized per arc |
| CI on 8 cores | 8a22d99 | 8 cores, `nproc` 8 | the same, before the constraint runs' settling was cut from 1 ns to 0.6 ns |
| bench before and after | 6dc0c7c, ace5107 | 2 and 8 cores | the dfxtp_2 constraint step on an empty cache, around the search rework |
| CI sample on 2 cores | 0abff4e | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME, while the release at 0abff4e ran on the other six cores |
| CI sample on 8 cores | 40d48f8 | 8 cores, `nproc` 8 | `.ci/run` on a clean clone with an empty HOME, alone on the machine |
| CI sample on 2 cores, first | 247062c | `taskset -c 6,7`, `nproc` 2 | the same, while the release at 247062c ran on the other six cores |
| sample bench | 006170f | `taskset -c 6,7`, 2 workers | `make bench JOBS=2`: the sample's constraint step on an empty cache |
| release at tt | 0abff4e | `taskset -c 2-7`, `nproc` 6 | `make release CORNERS=tt_025C_1v80 JOBS=6` on a clean clone with an empty cache, then `make liberty` |
| release at tt, first | 247062c | `taskset -c 0-5`, `nproc` 6 | the same |
| sample bench, before, 8 workers | 54f53c8 | 8 cores, alone | `make bench JOBS=8` |
| sample bench, after | 330af40 | `taskset -c 0,1`, 2 workers | `make bench JOBS=2`, while the release at 330af40 ran on the other six cores |
| sample bench, after, 8 workers | 51d0127 | 8 cores, alone | `make bench JOBS=8` |
| release at tt, after | 330af40 | `taskset -c 2-7`, `nproc` 6 | `make release CORNERS=tt_025C_1v80 JOBS=6` on a clean clone with an empty cache, then `make liberty` |
| timeline | 330af40 | 8 cores | `make timeline JOBS=8` (doc/timeline.md) |
| convergence | 330af40 | `taskset -c 0,1`, then 8 cores | `make convergence` with the report script of b0b98f7 (doc/convergence.md) |
| off-grid on the kit's grid | 187717c | 8 cores, 1 worker | `bin/whetau characterise -cells dlclkp_2 -grids kit -steps {constraint offgrid}` |
| six-value grid | 1f4b86d | `taskset -c 1-7`, 7 workers | `bin/whetau characterise -grids candidates -steps constraint` of the six cells on 0.01, 0.255, 0.5, 0.83, 1.17 and 1.5 ns, then its off-grid step from a copy with nudged stimulus corners |
| candidate grid | 3b8b96b | `taskset -c 1-7`, 7 workers | `bin/whetau characterise -cells {dfxtp_2 dlxtp_1 dlclkp_2} -grids candidates -steps constraint`, the run cells/sky130_fd_sc_hd.grids was chosen from |
| CI sample on 2 cores, off-grid gate | c1400af | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME, while the release at c1400af ran on the other six cores |
| CI sample on 2 cores, off-grid gate, second | 01b37ba | `taskset -c 0,1`, `nproc` 2 | the same, while the release at c1400af ran on the other six cores |
| CI sample on 8 cores, off-grid gate | fb32835 | 8 cores, `nproc` 8 | `.ci/run` on a clean clone with an empty HOME, alone on the machine |
| CI sample on 2 cores, off-grid gate, alone | d067a0d | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME, alone on the machine |
| CI sample on 2 cores, last | 7881553 | `taskset -c 0,1`, `nproc` 2 | the same, after a refactor of the grid chooser's lookups |
| release at tt, refined grids | c1400af | `taskset -c 2-7`, `nproc` 6 | `make release CORNERS=tt_025C_1v80 JOBS=6` on a clean clone with an empty cache, then `make liberty` |
| CI sample on 2 cores, timed paths, beside the release | 7a26bba | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME, while the release at 7a26bba ran on the other six cores |
| CI sample on 2 cores, timed paths, alone | 638cfd3 | `taskset -c 0,1`, `nproc` 2 | `.ci/run` on a clean clone with an empty HOME, alone on the machine |
| CI sample on 2 cores, last | c14e386 | `taskset -c 0,1`, `nproc` 2 | the same, with the predicted path bracket and the test files side by side |
| release at tt, timed paths | 7a26bba | `taskset -c 2-7`, `nproc` 6 | `make release CORNERS=tt_025C_1v80 JOBS=6` on a clone whose cache (outside the clone) held 315 of the 554 jobs from two runs stopped part way at 2ad498e and 5403cf9, whose decks are the same |
| release at tt, record | c14e386 | 8 cores, `nproc` 8 | the same with every characterisation job cached, then `make liberty`; doc/release.md at f741525 is its record |
| release at tt, SCD under both D levels | 7282254 with the cell table of 243048c | `taskset -c 2-7` with 6 workers, then 8 cores with 8 | `make release CORNERS=tt_025C_1v80` on a clone with an empty cache outside it, stopped after 289 jobs and started again from that cache |
| release at tt, SCD record | 60a8f25 | 8 cores, 8 workers | the same clone and cache, every job cached, then `make liberty` |
| release at tt, both storing modes | 7f42dc1 | 8 cores, 7 workers | `make release CORNERS=tt_025C_1v80` on the same clone and cache, which held the 1052 jobs of the first storing vectors, beside `make timeline` (1 worker) for its first 15 minutes and CI at 7555240 on cores 6 and 7 from its 30th |
| release at tt, storing record | 1a47b06 | 8 cores, 6 workers | the same clone and cache, every job cached, then `make liberty` |

Up to 9dfd285 CI characterised all six cells with `bin/whetau characterise -corner tt_025C_1v80
-cells {dfxtp_2 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_2} -netlist extracted`, and its report
was build/lib/tt_025C_1v80/whetau_tt_025C_1v80.report. Unless a figure names another run, it is
from the CI on 2 cores at 111c43b. Its constraint and capacitance figures equal those of
8fb02e7, whose constraint and capacitance decks are the same. Since 247062c, CI characterises
only the sample (dfxtp_2, dlxtp_1 and dlclkp_2), and the six cells are characterised by
`make release`, whose record of each corner is copied to doc/release/CORNER.md. The decks did
not change between 111c43b and 0abff4e, and both releases gave the same kit medians (15.09% for
constraints and 4.31% for delays and slews) as the CI at 111c43b. The two releases, each on an empty cache, wrote
byte-identical Liberty files. The constraint decks changed at cc4a49d, f31c1ab and 330af40, where
the timeline and the search were reworked for cost (section Cost of a constraint point). The
release at 330af40 gave the same kit medians to two decimals (15.13% for constraints against
15.09%, 4.31% for delays and slews).

## Sign-off

`signoff run signoff/whetau.toml` ended with `SIGNOFF PASS whetau: 7 passed; not applicable:
spec, rebuilt`.

| check | items | note from the sign-off |
|---|---|---|
| lock | 2 of 2 | |
| liberty | 22 of 22 | |
| reference | 1 of 1 | delays and slews 4.31% from the kit's tables at the median (bound 10%, extracted) |
| logic | 6 of 6 | run with the six netlists of build/netlists |
| arcs | 112 of 112 | setup, hold and capacitance compared only roughly |
| goals | 1 of 1 | constraints 15.09% from the kit's at the median (goal 25%) |
| faults | 1 of 1 | cache_key_without_models |

## Constraints

The 36 written tables (44 searched, as SCE and DE have two side states each), with their
pass-fail values, transients and the side state written at each point, are in doc/tables.md,
generated from the report of this run. Against the kit's tables, read from the sign-off's
reference output (build/signoff/whetau/models), the median absolute error per cell is:

| cell | tables | points | median error against the kit |
|---|---|---|---|
| dfxtp_2 | 4 | 36 | 11.34% |
| dfrtp_4 | 4 | 36 | 14.42% |
| sdfxtp_1 | 12 | 108 | 13.44% |
| edfxtp_1 | 8 | 72 | 15.66% |
| dlxtp_1 | 4 | 36 | 14.28% |
| dlclkp_2 | 4 | 36 | 22.00% |

The locked goal bounds the median over all 324 points at 25%. dlclkp_2 is the furthest from the
kit. Its GATE setup values lie from 14 ps below to 107 ps above the kit's, the largest at a CLK
slew of 1.5 ns. The errors per arc class are in the section Kit histograms, timed paths and SDF,
and the off-grid check has its own section below.

Each new kind of figure was checked at the first grid point (both slews 0.01 ns) against direct
runs (tests/constraint_kinds.test):

- Every still arc and side state (dlxtp_1 hold, dlclkp_2 GATE setup fall and hold rise, edfxtp_1
  DE setup fall and hold rise under both side states): 1 ps looser than the written value the
  output moves by at most 10% of the swing and ends where it was, and 1 ps tighter it moves by
  more.
- Latch setup: the search's reference D to Q is within 2% of D to Q in a run with GATE held
  high, and the written value splits the 1.1 limit 1 ps either side.
- Clock gate setup: the same for CLK to GCLK against a run with GATE held high.
- Clock gate hold: 1 ps looser than the written value GCLK rises and stays within 10% of the
  rail, and 1 ps tighter the pulse fails. In probe sweeps of the GATE hold fall that were not
  committed (slews of 0.01 and 1.5 ns, offsets 4 and 10 ps apart) no run dipped, so that
  criterion has not moved a written value yet.
- SCE setup rise: both side states searched and collected as the characterisation does; the
  larger is written, and the two differ by more than the search tolerance.

doc/convergence.md, made by `make convergence JOBS=8` with the template of 8fb02e7 (the same
as 111c43b), accepts the template's 2 ps step on the two dfxtp_2 arcs and on one arc of each new
kind. The latch setup is the closest, with a shift of 0.098 ps against a 0.1 ps limit.
The dfxtp_2 values stay within 0.5 ps of those committed before the search rework
(tests/constraint_runs.test).

## Delays and slews

Median absolute error of every delay and slew point against the kit's tables, from the sign-off's
reference output:

| cell | arcs | points | median error |
|---|---|---|---|
| dfxtp_2 | 1 | 196 | 4.27% |
| dfrtp_4 | 2 | 294 | 2.82% |
| sdfxtp_1 | 1 | 196 | 4.55% |
| edfxtp_1 | 1 | 196 | 6.37% |
| dlxtp_1 | 2 | 392 | 6.29% |
| dlclkp_2 | 1 | 196 | 1.84% |

The rise transitions of the _1 cells are the furthest from the kit, 13.3 to 14.3% high at the
median of each (sdfxtp_1, edfxtp_1, dlxtp_1), and edfxtp_1 cell_rise is 8.6% high. The sign-off
bounds only the median over all points. For the dfrtp_4 clear arc CLK high is the slower side
state at 37 of 49 points of cell_fall, and for sdfxtp_1 CLK to Q the path through SCD is the
slower at every point of cell_fall.

## Pin capacitance

The second method charges the pin through 10 kohm and takes the capacitance from the time to half
the swing (tests/capacitance.test, bound 25%). tests/capacitance.test prints both methods'
figures, and the charge values equal those of the report.

| cell | pin | rise, charge | rise, RC | fall, charge | fall, RC |
|---|---|---|---|---|---|
| dfxtp_2 | CLK | 1.6749 | 1.6607 | 1.5880 | 1.5287 |
| dfxtp_2 | D | 1.6621 | 1.4980 | 1.5256 | 1.5114 |
| dfrtp_4 | CLK | 1.6865 | 1.6707 | 1.5988 | 1.5393 |
| dfrtp_4 | D | 1.9555 | 1.7690 | 1.8008 | 1.7844 |
| dfrtp_4 | RESET_B | 3.7466 | 3.7106 | 3.6969 | 3.6923 |
| sdfxtp_1 | CLK | 1.6714 | 1.6609 | 1.5858 | 1.5282 |
| sdfxtp_1 | D | 1.5448 | 1.5734 | 1.4608 | 1.4643 |
| sdfxtp_1 | SCD | 1.7268 | 1.6784 | 1.6183 | 1.5632 |
| sdfxtp_1 | SCE | 3.4656 | 3.4118 | 3.3219 | 3.1888 |
| edfxtp_1 | CLK | 1.6686 | 1.6672 | 1.5863 | 1.5324 |
| edfxtp_1 | D | 1.6191 | 1.6373 | 1.5279 | 1.5336 |
| edfxtp_1 | DE | 3.2736 | 3.1946 | 3.1051 | 2.9716 |
| dlxtp_1 | D | 1.7393 | 1.5848 | 1.5991 | 1.5000 |
| dlxtp_1 | GATE | 1.6624 | 1.6128 | 1.5625 | 1.4902 |
| dlclkp_2 | CLK | 4.0448 | 4.0325 | 3.8975 | 3.7896 |
| dlclkp_2 | GATE | 1.7567 | 1.7126 | 1.7168 | 1.6899 |

Values are in fF. The ratios of the two methods lie between 0.98 and 1.11. dlxtp_1 starts its
capacitance run with GATE low, so its loop begins between the rails until the first edge. Held
at either rail instead, in a probe run of the deck that was not committed, its D and GATE
values moved by at most 0.3%, so they stand.

## Constraint search cost

The pushout boundary is found by a secant search on u = exp(-(tcq - tcqref) / 40 ps), which is
close to linear in the offset near the boundary, with regula falsi, Illinois halving and bisection
as fallbacks inside the bracket. A still arc's disturbance stays below 1% of the swing and then
jumps as the output flips, so its bracket is bisected. The pass-fail boundary is found by
extending u of the two passing runs nearest to it down to zero. A row after the first waits for
the row before it, and each point starts from a warm bracket predicted from its neighbours.

| searches | count | transients per search |
|---|---|---|
| flop change arcs (dfxtp_2, dfrtp_4, sdfxtp_1, edfxtp_1) | 288 | 13.91 |
| flop still arcs (edfxtp_1 DE) | 36 | 12.39 |
| latch change arcs (setup) | 18 | 13.39 |
| latch still arcs (hold) | 18 | 14.78 |
| clock gate change arcs | 18 | 15.83 |
| clock gate still arcs | 18 | 15.00 |

A point of SCE or DE costs two searches. Over the 324 points there were 5,515 transients,
17.0 per point, at 0.847 s per transient with model loading included on 2
workers. Three warm brackets fell back to the window.

The dfxtp_2 figures of the search rework, on its bench (the constraint step alone on an empty
cache, 36 points):

| figure | bench before (6dc0c7c) | bench after (ace5107) |
|---|---|---|
| transients per constraint point | 19.7 | 13.9 |
| core-seconds per constraint point, 2 workers | 13.66 | 9.89 |
| wall time of the constraint step, 2 workers | 258.7 s | 189.6 s |

## Run time of the six-cell CI (up to 9dfd285)

| figure | CI on 2 cores (111c43b) | CI on 2 cores (8fb02e7) | CI on 8 cores (8a22d99) |
|---|---|---|---|
| `.ci/run`, start to end | 3173 s | 3166 s | 1064 s |
| `make characterise`, 218 jobs, none cached | 2813 s | 2790 s | 791 s |
| ngspice seconds of constraint jobs | 4673 | 4470 | 4825 |
| ngspice seconds of delay jobs | 904 | 1063 | 1095 |
| pool busy share | 100% | 100% | 95% |
| tests (`make test`) | 534 passed, 0 failed | 534 passed, 0 failed | 529 passed, 0 failed |

Five tests were added between 8a22d99 and 8fb02e7. The run at 8a22d99 still let each constraint
run settle for 1 ns after the measured edge. Sizing the delay runs' settling per arc cut their
ngspice seconds from 1063 to 904, but the constraint transients of the run at 111c43b were 5%
slower than those of 8fb02e7, with the same count, while other work ran on the machine's other
cores. The characterisation takes about nine tenths of the 2-core run.

## CI sample and release

| figure | CI sample on 2 cores (0abff4e) | CI sample on 2 cores (247062c) | CI sample on 8 cores (40d48f8) |
|---|---|---|---|
| `.ci/run`, start to end | 1021 s | 999 s | 501 s |
| `make sample`, 70 jobs, none cached | 594 s | 600 s | 185 s |
| ngspice seconds of constraint, delay and capacitance jobs | 883, 280 and 5 | 909, 267 and 4 | 853, 270 and 5 |
| pool busy share | 99% | 99% | 78% |
| tests (`make test`) | 599 passed, 0 failed | 599 passed, 0 failed | 599 passed, 0 failed |
| `signoff run signoff/whetau.toml` | SIGNOFF PASS, 7 passed | SIGNOFF PASS, 7 passed | SIGNOFF PASS, 7 passed |

The sign-off puts the sample's constraints 15.32% and its delays and slews 4.27% from the kit's
tables at the median. Both 2-core runs shared the machine with a release on its other six cores.
On 8 cores the sample's rows wait for the rows before them, so the pool is busy only 78% of its
time, and the tests take most of the run.

The sample's constraint step on its own (`make bench JOBS=2` at 006170f) ran 1,555 transients
for 108 points in 512 s of wall time, so 14.4 transients and 9.07 core-seconds a point at
0.630 s a transient. No warm bracket fell back to the window. The CI run's own characterisation
took the same 1,555 transients, at 8.17 core-seconds a point (0abff4e).

| cell | points | transients per point |
|---|---|---|
| dfxtp_2 | 36 | 13.7 |
| dlxtp_1 | 36 | 14.1 |
| dlclkp_2 | 36 | 15.4 |

The release at tt_025C_1v80 (0abff4e, 6 cores) took 964 s: 926 s to characterise the six
cells (218 jobs, none cached), 6 s to map and time the full flop design with tests/release/, and
32 s for `signoff run signoff/whetau-release.toml`, which ended SIGNOFF PASS. The first release,
at 247062c, took 982 s. The kit medians per cell and arc class are in doc/release.md at 40d48f8.

The release at 330af40 (6 cores, empty cache) took 815 s against 964 s at 0abff4e: 784 s to
characterise, 6 s for the flop design and tests/release/, and 25 s for the sign-off, which ended
SIGNOFF PASS. Its constraint points took 15.1 transients each against 17.0 (the decks of 0abff4e
are those of 111c43b), at 0.762 s a transient and 11.47 core-seconds a point, with 19 warm
brackets that fell back. sdfxtp_1 and edfxtp_1 now start each arc 2.18 ns after the storing
phase, so their transients are longer. A release at 39ae3c1, with those two cells at 0.68 ns,
took 700 s. `make liberty` renewed liberty/tt_025C_1v80/whetau_tt_025C_1v80.lib from the release
at 330af40. Against the Liberty of 0abff4e its 324 constraint values moved by 0.06 ps at the
median and by at most 3.55 ps (edfxtp_1 DE hold fall at the first grid point). 21 moved by more
than 0.5 ps and 5 by more than 1 ps, all on the flops: 17 on hold tables and 4 on the setup tables
of dfrtp_4 D and edfxtp_1 DE, where the stored state settles slowly (design review finding 22).

## Cost of a constraint point

Each transient now starts the arc's first edge, of whichever pin moves first, a fixed time after
the last storing edge, whatever the offset tried: 0.68 ns, and 2.18 ns for sdfxtp_1 and edfxtp_1,
whose hold boundaries settle more slowly. Before, the related pin's edge was placed for the
earliest data edge of the window, so most runs near a boundary idled for the width of the window
first. The tail stays 0.6 ns after the related pin's ramp. doc/timeline.md (`make timeline` at
330af40) gives the evidence for both times: with the tail at 0.4 ns the pass-fail values move by
up to 11.3 ps, and with the arc 3 ns later every arc of the six cells at the first grid point
moves by at most 0.47 ps, except two sdfxtp_1 hold fall arcs at 0.52 and 0.53 ps. A hold table now
takes the steps of its first row and column from the setup table of the same edge with the sign
turned, and its first point from the setup value with its sign turned plus 50 ps, with a 50 ps
margin. A still arc
starts a warm bracket at the bracket's own loose end, and it follows the logarithm of its
disturbance where that grows smoothly. The sample has no sibling cell, so its bench does not use
the sibling prediction, which serves the release: dfrtp_4 in every D table and sdfxtp_1 and
edfxtp_1 in their D setup tables, from dfxtp_2.

| figure | before, 2 workers (006170f) | before, 8 workers (54f53c8) | after, 2 workers (330af40) | after, 8 workers (51d0127) |
|---|---|---|---|---|
| transients per point | 14.4 | 14.4 | 12.5 | 12.5 |
| seconds per transient, model loading included | 0.630 | 0.558 | 0.439 | 0.453 |
| core-seconds per point | 9.07 | 8.04 | 5.47 | 5.64 |
| wall time of the constraint step | 512 s | 150.9 s | 310.8 s | 111.4 s |
| pool busy share | not recorded | 74% | 96% | 71% |
| warm brackets that fell back | 0 | 0 | 3 | 3 |

All four are `make bench` on an empty cache (the sample's 108 constraint points), the 2-worker
runs pinned to two cores while other work ran on the others. The search is the same at 006170f and
54f53c8, and the decks the same at 330af40 and 51d0127, so the transient counts agree and only the
seconds differ with the load. The earlier benches of this work, at e63bea8 (2 workers, 0.459 s a
transient, 5.72 core-seconds a point) and 39ae3c1 (8 workers, 0.459 s, 5.71), ran the same
transients. On 8 workers the hold rows now wait for the setup rows of their edge as well as for
the row before, so the pool is busy 71% of its time against 74%.

CI before and after, each `.ci/run` on a clean clone with an empty HOME:

| figure | 2 cores, before (0abff4e) | 8 cores, before (40d48f8) | 2 cores, after (8ea1342) | 8 cores, after (8ea1342) |
|---|---|---|---|---|
| `.ci/run`, start to end | 1021 s | 501 s | 889 s | 461 s |
| `make sample`, 70 jobs, none cached | 594 s | 185 s | 414 s | 129 s |
| ngspice seconds of constraint, delay and capacitance jobs | 883, 280 and 5 | 853, 270 and 5 | 571, 235 and 4 | 534, 217 and 3 |
| pool busy share | 99% | 78% | 99% | 75% |
| tests (`make test`) | 599 passed, 0 failed | 599 passed, 0 failed | 653 passed, 0 failed, 1 listed miss | 653 passed, 0 failed, 1 listed miss |
| `signoff run signoff/whetau.toml` | SIGNOFF PASS, 7 passed | SIGNOFF PASS, 7 passed | SIGNOFF PASS, 7 passed | SIGNOFF PASS, 7 passed |

Both runs at 8ea1342 had the machine to themselves, the 2-core run under `taskset -c 0,1`. The
last runs, at a4b4760 on 8 cores and 425c517 on 2 cores, after a guard that leaves the job graph
of the six cells unchanged and a new test, took 493 s and 880 s, with 654 passed, 0 failed, the
same listed miss and SIGNOFF PASS. A last 2-core run at 0c2bb51, after a refactor of how the
partner rows are read, took 1022 s with the same results. Its sample took 456 s, with the
same 1,345 constraint transients at 0.483 s each against 0.425 s at 8ea1342, so the transients
themselves ran slower on that run. The
2-core run at 0abff4e shared the machine with a release. The CI's own characterisation at 8ea1342
took the same 1,345 transients, at 0.425 s a transient and 5.29 core-seconds a point on 2 cores,
and 0.397 s and 4.94 core-seconds on 8. The sign-off puts the sample's constraints 15.32% and its
delays and slews 4.27% from the kit's tables at the median, as before.

Transients per point by place in the table (from the same runs; a side state counts as a point of
its own):

| place | points | before, setup | before, hold | after, setup | after, hold |
|---|---|---|---|---|---|
| first point of a table | 6 + 6 | 15.67 | 16.00 | 15.50 | 11.50 |
| rest of the first row and column | 24 + 24 | 16.67 | 16.25 | 16.25 | 10.92 |
| inner points | 24 + 24 | 12.54 | 11.42 | 12.08 | 10.04 |

The bench times jobs, not points. At the 0.439 s a transient of the 2-worker run at 330af40, a
first or edge point of a setup table costs about 6.8 to 7.1 core-seconds, an inner point of a
setup table 5.3, and a hold point 4.4 to 5.0.

The counts of runs by stage below come from traces of the same decks on the sample, with every
run's stage and offset printed, which were run at f31c1ab and not committed.

The goal of at most 6 core-seconds and 0.55 s a transient is met. The goal of at most 11
transients a point is not: the sample takes 12.5. Where it falls short:

- Setup tables, first row and column (24 points, 16.25): such a point has one neighbour in its own
  table and no partner in the sample. One slew step moves a setup value by up to 331 ps (dfxtp_2
  setup fall, D slew 0.5 to 1.5 ns, at 54f53c8), so the warm bracket is 344 to 650 ps to either
  side, and the pushout search then took 8.6 runs in the traces. The other edge of the same arc
  does not predict the step: along the first rows of the bench at 54f53c8, the rise and fall
  tables moved by 110 and 222 ps, 71 and 331 ps (dfxtp_2), 74 and 172, 15 and 202 ps (dlxtp_1),
  106 and 161, 78 and 237 ps (dlclkp_2). It is not used.
- Setup tables, first point (6 points, 15.5): searched from the whole window.
- Pass-fail on the setup tables: 4.8 to 5.7 runs a point in the traces, against 1.8 to 2.4 on the
  hold tables. The clock gate's and the latch's pass-fail values lie 20 to 150 ps below their
  pushout values, too far for the line through the passing runs near the pushout value, and the
  last few ps are bisected.
- Inner points (11.1): one reference run at the window's loose end, which the pushout limit is
  measured against, two warm ends, then 3.6 pushout and 5.7 pass-fail runs on a setup table and
  5.1 and 2.4 on a hold table in the traces.

## Constraint grids and the off-grid check

The first use case accepts a constraint table only if bilinear lookup of it lies within 3 ps of
a direct search at off-grid slews. The off-grid step (`-steps offgrid`, part of every full run)
searches each written table, with the same deck and the same 0.5 ps resolution, at the midpoints
of the first and last intervals of both axes, under every side state, and takes the larger
value over the side states as the table does. Three runs led to the committed grids.

| run | commit | grid | tables | points | worst off-grid error |
|---|---|---|---|---|---|
| dlclkp_2, `-grids kit`, 1 worker | 187717c | the kit's 0.01, 0.5 and 1.5 ns | 4 | 36 | 14.42 ps (setup rise at 0.255, 0.255 ns); all 4 miss |
| six cells, `-grids candidates`, 7 workers | 1f4b86d | 0.01, 0.255, 0.5, 0.83, 1.17 and 1.5 ns | 36 | 1,296 | 12.56 ps (sdfxtp_1 SCE setup fall at 0.1325, 0.1325 ns); 34 of 36 miss |
| sample, `-grids candidates`, 7 workers | 3b8b96b | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17 and 1.5 ns | 12 | 972 | not run; the chooser's input |

On the six-value grid every worst point lay in the first interval of the related pin's slew or
of both slews (0.1325 ns). The last intervals held within 1.89 ps on all 36 tables (edfxtp_1 DE
setup rise at 1.335, 1.335 ns). The constraints bend most at the fastest slews: halving the
first interval cut the error about threefold, not fourfold. Its off-grid searches ran from a
copy whose decks had their stimulus corners moved by multiples of 0.1 fs, in a pattern other than
the committed one (design review finding 26), because seven rows at 1.335 ns aborted without.

The candidate grid therefore halves the first interval three times. `bin/whetau grids` reads the
report of the candidate run and keeps, per table, the fewest values that hold the kit's three and
whose bilinear lookup lies within 1.5 ps of every candidate value left out, over both axes at
once. The limit leaves 1.5 ps of the 3 ps bound for the searches' own resolution on both sides.
The 24 tables of the three cells outside the sample were not in that run and keep the whole
candidate grid. cells/sky130_fd_sc_hd.grids holds the result, with its estimate per table.

| table | index_1 (related pin, ns) | index_2 (constrained pin, ns) | points | largest error of a left-out value |
|---|---|---|---|---|
| dfxtp_2 D CLK setup_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 64 | +1.12 ps at (0.040625, 0.01) |
| dfxtp_2 D CLK setup_rising fall_constraint | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.07125, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | +0.99 ps at (0.07125, 0.040625) |
| dfxtp_2 D CLK hold_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 64 | -1.04 ps at (0.040625, 0.01) |
| dfxtp_2 D CLK hold_rising fall_constraint | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.07125, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | -1.11 ps at (0.07125, 0.040625) |
| dlxtp_1 D GATE setup_falling rise_constraint | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | +1.28 ps at (1.17, 0.040625) |
| dlxtp_1 D GATE setup_falling fall_constraint | 0.01, 0.040625, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | +1.07 ps at (0.1325, 0.01) |
| dlxtp_1 D GATE hold_falling rise_constraint | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.5 | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | -1.34 ps at (1.17, 0.01) |
| dlxtp_1 D GATE hold_falling fall_constraint | 0.01, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 48 | +1.41 ps at (0.07125, 0.1325) |
| dlclkp_2 GATE CLK setup_rising rise_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | +1.06 ps at (0.040625, 0.01) |
| dlclkp_2 GATE CLK setup_rising fall_constraint | 0.01, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.07125, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | -0.65 ps at (1.17, 0.1325) |
| dlclkp_2 GATE CLK hold_rising rise_constraint | 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 72 | +0.63 ps at (1.5, 0.07125) |
| dlclkp_2 GATE CLK hold_rising fall_constraint | 0.01, 0.040625, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5 | 0.01, 0.07125, 0.255, 0.5, 0.83, 1.17, 1.5 | 56 | +0.92 ps at (1.17, 0.1325) |

The sample's 12 tables now have 696 points against 108 on the kit's grid. The candidate run took
10.9 transients and 3.76 core-seconds a point (0.344 s a transient, 709 s wall on 7 workers),
against 13.9 and 10.17 (0.731 s a transient) for the six cells on the six-value grid. That run
holds sdfxtp_1 and edfxtp_1, whose transients store for 2.18 ns, and the SCE and DE tables with
two side states each.

## Off-grid gate in CI

CI characterises the sample on the committed grids and runs the off-grid step on its 12 tables;
tests/offgrid_run.test fails on any table past 3 ps. The figures below are from `.ci/run` on a
clean clone with an empty HOME at c1400af, on 2 cores (`taskset -c 0,1`) while the release at
c1400af ran on the other six.

| table | worst error | at (related, constrained) ns | direct | lookup |
|---|---|---|---|---|
| dfxtp_2 D CLK setup_rising rise_constraint | +1.12 ps | 0.040625, 0.0253125 | 65.13 ps | 66.25 ps |
| dfxtp_2 D CLK setup_rising fall_constraint | -1.17 ps | 0.0253125, 1.335 | 613.84 ps | 612.67 ps |
| dfxtp_2 D CLK hold_rising rise_constraint | -0.35 ps | 0.040625, 0.040625 | -33.02 ps | -33.37 ps |
| dfxtp_2 D CLK hold_rising fall_constraint | -1.22 ps | 1.335, 0.040625 | 110.70 ps | 109.48 ps |
| dlxtp_1 D GATE setup_falling rise_constraint | +1.16 ps | 1.165, 0.040625 | 63.27 ps | 64.44 ps |
| dlxtp_1 D GATE setup_falling fall_constraint | +1.29 ps | 1.335, 0.0253125 | -337.81 ps | -336.52 ps |
| dlxtp_1 D GATE hold_falling rise_constraint | -1.04 ps | 1.165, 0.040625 | 6.60 ps | 5.55 ps |
| dlxtp_1 D GATE hold_falling fall_constraint | -1.41 ps | 1.335, 0.0253125 | 349.80 ps | 348.39 ps |
| dlclkp_2 GATE CLK setup_rising rise_constraint | -0.81 ps | 1.335, 0.07125 | 176.71 ps | 175.90 ps |
| dlclkp_2 GATE CLK setup_rising fall_constraint | -0.15 ps | 0.040625, 1.335 | 509.21 ps | 509.06 ps |
| dlclkp_2 GATE CLK hold_rising rise_constraint | +0.81 ps | 0.0253125, 1.335 | -219.11 ps | -218.30 ps |
| dlclkp_2 GATE CLK hold_rising fall_constraint | +0.37 ps | 0.0253125, 1.335 | -485.83 ps | -485.46 ps |

Each table is also the worst of its arc class (flop data, latch and clock gate, setup and hold,
rise and fall), so the largest error over the sample is 1.41 ps (dlxtp_1 hold fall), and no
table misses. The worst points lie in the first intervals as often as in the last. One direct search (dfxtp_2 setup rise at 0.040625 and 1.335
ns) is probed 1 ps either side in tests/offgrid_run.test, at its own slews and at the slews
swapped and doubled.

| figure | CI on 2 cores (c1400af) |
|---|---|
| `.ci/run`, start to end | 2457 s |
| `make sample`, 150 jobs, none cached | 1803 s |
| ngspice seconds of constraint, off-grid, delay and capacitance jobs | 3040, 302, 225 and 4 |
| constraint points, transients a point, seconds a transient | 696, 11.1, 0.395 |
| core-seconds a constraint point | 4.37 |
| off-grid points, core-seconds a point | 48, 6.30 |
| tests (`make test`) | 768 passed, 1 failed, 1 listed miss |
| `signoff run signoff/whetau.toml` | SIGNOFF PASS, 7 passed |

The failed test was `offgrid-run-probe-swapped`: it probed the point whose two slews are both
1.335 ns, where swapping them changes nothing. The probe now takes the point whose slews lie
furthest apart (01b37ba).

The second 2-core run, at 01b37ba with the probe mended, ended with exit 0 in 2312 s: 769
passed, 0 failed, the same listed miss, and SIGNOFF PASS. Both 2-core runs shared the machine
with the release, and both stayed within the 45 minutes, so no refinement point and no cell was
cut from the sample. Alone on the machine, `.ci/run` at d067a0d on 2 cores ended with exit 0 in 2281 s: 770 passed,
0 failed, the same listed miss, and SIGNOFF PASS. Its sample took 1797 s at 4.30 core-seconds a
constraint point (0.389 s a transient), about as long as beside the release. The last run, at 7881553, ended with exit 0 in 2235 s, with
the same counts and verdict. On 8 cores, alone,
`.ci/run` at fb32835 ended with exit 0 in 888 s (501 s
at 40d48f8 on the kit's grid), with the same tests and verdict. Its sample took 512 s, 3.96
core-seconds a constraint point at 0.358 s a transient, with the pool busy 81% of its time.

## Release on the refined grids

The release at c1400af (6 cores, empty cache) took 4859 s: 4825 s to characterise the six cells
(554 jobs), 5 s for the flop design and tests/release/, and 28 s for the sign-off, which ended
SIGNOFF PASS. It checked all 36 written tables off the grid, 144 points, and none missed. The
largest error was 1.82 ps (edfxtp_1 DE setup rise at 1.335 and 1.335 ns). Apart from that table,
the largest outside the sample was 1.26 ps (dfrtp_4 D setup fall). doc/release.md at ac36649 lists
the worst point of every table and arc class. The 24 tables of dfrtp_4, sdfxtp_1 and edfxtp_1
are on the whole candidate grid of 81 points, so the release searched 2,640 constraint points at
13.6 transients and 9.56 core-seconds a point (0.703 s a transient), and the off-grid searches
took 2,203 core-seconds. The pushout, disturbance and pass-fail values of the sample's 12 tables
equal those of the CI run at c1400af to the report's 0.01 ps. The kit medians are 13.58% for constraints (15.13% on the kit's
grid at 330af40) and 4.31% for delays and slews. `make liberty` renewed
liberty/tt_025C_1v80/whetau_tt_025C_1v80.lib, now 117 kB with the larger tables.

## Constraint grids inside every interval

A held-back probe of liberty/tt_025C_1v80 at c1400af found bilinear lookup more than 3 ps from
direct searches inside the inner intervals, worst 6.62 ps (design review, finding 34). Neither the
check (first and last intervals) nor the chooser (left-out candidate values) looked there. Both
are now built to see inside every interval.

### The check's points

The check searches, per table, the midpoints of the intervals of both axes paired along the two
diagonals of the table (`whetau::offgrid::points`): with p intervals on index_1, q on index_2 and
K the larger, step k of the main diagonal pairs interval floor(kp/K) with floor(kq/K), and the
cross diagonal pairs the same index_1 interval with q - 1 - floor(kq/K). Each diagonal passes
through every interval of both axes, and the two hold the four corner pairs of the earlier check.
A grid of 9 values on each axis gets 16 points, one of 6 values 9, one of 3 values 4. The CI
sample runs the main diagonal and the two corners of the cross diagonal (`-offgrid main`, 10
points on a 9 by 9 grid), to stay within its budget; the release runs both diagonals.

Each direct search now starts from a bracket 10 ps either side of bilinear lookup of its own side
state's table. Both ends are run and a bracket that does not hold falls back to the whole window,
as the constraint search's own warm brackets do, so the value is the search's own to its 0.5 ps
resolution; the report counts the fallbacks. On dlclkp_2 on the kit's 3x3 grid (`-grids kit`,
2 workers beside other runs, 16 points) the worst error came out 14.44 ps at (0.255, 0.255) ns
against 14.42 ps from the searches started from the whole window at 187717c, at 6.29
core-seconds a checked point against 8.63 in CI at c14e386. On the sample's whole candidate grid
(below) the searches took 11.3 transients and 4.68 core-seconds a point, and 8 of 192 brackets
fell back.

### The chooser

`whetau grids` models each table from a run that holds the kit's values, by shape-preserving
(Fritsch and Carlson) cubics through each side state's values, first along index_2 and then along
index_1, and takes the larger over the side states, so the model has the crease where two side
states cross. It judges a grid by bilinear lookup against the model at every point of a lattice a
quarter of the run's intervals apart and at the middle of every cell of the grid, which holds the
check's points. Per table it takes the fewest of the run's own values that leave no point past
the limit; where the run's whole grid does not hold, it adds lattice values one at a time, the
one that most lowers the sum of squared excess, and then drops each added value not needed.

The model was compared with direct searches that it was not built from:

| direct searches | model from | points | largest difference | median of the differences' sizes |
|---|---|---|---|---|
| CI sample at c14e386, first and last intervals | the sample's candidate run at fb2c819 | 48 | 0.48 ps | 0.15 ps |
| release at c14e386, release cells, first and last intervals | the same release (whole candidate grid) | 96 | 0.57 ps | 0.18 ps |
| the sample's candidate grid, both diagonals (below) | the sample's candidate run at fb2c819 | 192 | 2.70 ps | 0.14 ps |

The 2.70 ps lies in dlclkp_2 GATE CLK setup_rising rise_constraint at (0.3775, 0.19375) ns, where
the model stands 2.70 and 2.33 ps above the direct values at two points and 1.38 ps below at a
third: that table bends more sharply between 0.255 and 0.5 ns of the CLK slew than the cubics
through the run's values show. Everywhere else the model lay within 0.68 ps of the searches.

What was tried, on the sample's candidate run at fb2c819 (run 1 below) and the release at
c14e386 (its 24 tables of dfrtp_4, sdfxtp_1 and edfxtp_1 were on the whole candidate grid, run 2).
Each row is one `bin/whetau grids` process of this work's code before 58d8f60, some side by side;
the sample-only rows read run 1 alone, and the time is that of the whole process:

| chooser | limit | lattice | sample points (12 tables) | all points (36 tables) | tables over the limit | time |
|---|---|---|---|---|---|---|
| adding values only | 1.5 ps | quarter | 1,113 | 4,854 | 5 | 2 min |
| adding values only | 2.0 ps | half | 865 | | | 1 min |
| adding values only | 2.0 ps | quarter | 844 | 3,635 | 1 | 2 min |
| adding values only | 2.0 ps | eighth | 859 | | | 4 min |
| adding values only | 2.5 ps | quarter | 710 | 3,035 | 1 | 2 min |
| the run's values first, then adding | 2.0 ps | quarter | 822 | 3,613 | 1 | 7 min |

The last is committed (cells/sky130_fd_sc_hd.grids, from both runs, `-limit 2.0 -split 4`).
The limit leaves 1 ps of the 3 ps bound for the model's error and the searches' resolution. The
previous chooser (1.5 ps at the left-out candidate values only) gave the sample 696 points. The
whole candidate grid itself does not hold 2 ps of the model in 10 of the sample's 12 tables,
mostly at 0.3775 and 0.665 ns, the middles of the intervals from 0.255 to 0.5 and from 0.5 to
0.83 ns, which is where the probe found its misses. The checked figures of that grid agree: with
both diagonals searched on the sample's whole candidate grid (`-steps "constraint offgrid" -grids
candidates` at fb2c819 with this work's check, 6 workers, 192 points), no table missed 3 ps but
the worst errors per arc class reached 2.59 ps (dfxtp_2 setup fall at (0.101875, 0.665) ns),
2.35 ps (clock gate hold fall at (0.3775, 0.19375) ns) and 2.29 ps (latch setup fall).

The side-state tables need far more points than the others, because bilinear lookup is poor
across a crease: sdfxtp_1 SCE setup rise and fall take 255 points each, SCE hold rise 154, and
the four edfxtp_1 DE tables 156 to 272, each searched under both side states. For sdfxtp_1 SCE
setup rise no grid of the lattice holds 2 ps of the model (estimate 2.76 ps); in the release
(below) it held within 1.40 ps at its 32 checked points.

The sample's candidate run (run 1) took 932.6 s on 6 workers: 972 points, 10.9 transients and
4.58 core-seconds a point.

### Direct searches that stop at the pushout boundary

The check compares only the pushout (or disturbance) value, and in the search the pass-fail
search comes after the pushout bracket has closed and never moves it. Since 4ca5dc2 a direct
search ends there: its deck is the table's deck with two lines edited
(`whetau::constraint::pushout_only`), so a table's deck, and its cache entry, is the same as
before. The 22 first-row decks of the six cells that wait for no other row (those a run builds
before any result) came out the same byte for byte as at 58d8f60. Run again on dlclkp_2 on the kit's grid (2 workers beside the
release), the 16 direct values and lookups came out the same to the report's 0.01 ps as with the
full search, in 118 transients, 7.4 a point, against 11.3 a point for the full searches on the
sample's candidate grid above; the ngspice seconds were 94.1 against 100.7 for the full searches
of the same decks, both runs beside other work. tests/search.test ``search-pushout-only-*`` holds
the same on the analytic curves, and a deck without either edited line fails.

### The check in CI

`.ci/run` at 58d8f60 on a clean clone with an empty HOME, on 2 cores (`taskset -c 0,1`) while the
release ran on the other six: the sample's 12 tables on the new grids, 117 points (main diagonal
and the cross diagonal's corners), none past 3 ps. Each table here is also the worst of its arc
class.

| table | points | worst error | at (related, constrained) ns | direct | lookup |
|---|---|---|---|---|---|
| dfxtp_2 D CLK setup_rising rise_constraint | 81 | -1.58 ps | 0.0291406, 1.2925 | 238.19 ps | 236.61 ps |
| dfxtp_2 D CLK setup_rising fall_constraint | 90 | +1.57 ps | 0.0750781, 0.0291406 | 98.15 ps | 99.72 ps |
| dfxtp_2 D CLK hold_rising rise_constraint | 80 | +1.42 ps | 0.224375, 0.239687 | -51.41 ps | -49.99 ps |
| dfxtp_2 D CLK hold_rising fall_constraint | 80 | -1.72 ps | 0.07125, 0.0597656 | -35.50 ps | -37.22 ps |
| dlxtp_1 D GATE setup_falling rise_constraint | 72 | +1.89 ps | 0.0789063, 0.0176563 | 178.12 ps | 180.01 ps |
| dlxtp_1 D GATE setup_falling fall_constraint | 81 | -1.72 ps | 0.0253125, 1.25 | 360.62 ps | 358.91 ps |
| dlxtp_1 D GATE hold_falling rise_constraint | 48 | -1.55 ps | 1.165, 0.040625 | 6.97 ps | 5.42 ps |
| dlxtp_1 D GATE hold_falling fall_constraint | 72 | -1.56 ps | 1.2925, 0.0214843 | 342.79 ps | 341.23 ps |
| dlclkp_2 GATE CLK setup_rising rise_constraint | 64 | +2.00 ps | 0.3775, 0.408125 | 177.29 ps | 179.29 ps |
| dlclkp_2 GATE CLK setup_rising fall_constraint | 42 | +1.01 ps | 0.07125, 1.335 | 500.26 ps | 501.27 ps |
| dlclkp_2 GATE CLK hold_rising rise_constraint | 56 | +1.86 ps | 0.0253125, 1.25 | -215.31 ps | -213.45 ps |
| dlclkp_2 GATE CLK hold_rising fall_constraint | 56 | -1.13 ps | 1.25, 0.0482812 | -13.61 ps | -14.74 ps |

The largest, 2.00 ps in dlclkp_2 setup rise, is in the table whose model was furthest from the
searches (above); the chooser's estimate there was 1.90 ps.

### The release on the new grids

`make release CORNERS=tt_025C_1v80` on a clean clone at 368cf3d (`JOBS=8`, cache outside the
work tree): SIGNOFF PASS (whetau-release, 7 passed), and `make liberty` copied its Liberty into
liberty/tt_025C_1v80, and its record is doc/release.md at f490efd. The run began at 58d8f60 on 6 workers,
was stopped and started again twice from the same cache (at 0bd398a and 368cf3d, whose table
decks are the same byte for byte), and was held for 50 minutes while CI ran alone; the last run
took 4098 s, 3995 s of it characterising with 554 of 988 jobs read from the cache. The 36 tables
have 3,613 points (15.4 transients a point, side states counted together). The check searched
both diagonals of every table, 644 points in 9.9 transients a point, no bracket fell back, and no
table missed 3 ps, so none was left out. The largest error is 2.33 ps (sdfxtp_1 D setup fall),
and the side-state tables hold within 2.17 ps (edfxtp_1 DE setup rise). The kit medians are
11.62% for constraints and 4.31% for delays and slews.

| table | checked points | worst error | at (related, constrained) ns | direct | lookup |
|---|---|---|---|---|---|
| dfxtp_2 D CLK setup_rising rise_constraint | 16 | -1.58 ps | 0.0291406, 1.2925 | 238.19 ps | 236.61 ps |
| dfxtp_2 D CLK setup_rising fall_constraint | 18 | +1.77 ps | 1.125, 0.0750781 | -17.09 ps | -15.32 ps |
| dfxtp_2 D CLK hold_rising rise_constraint | 16 | +1.42 ps | 0.224375, 0.239687 | -51.41 ps | -49.99 ps |
| dfxtp_2 D CLK hold_rising fall_constraint | 17 | -1.78 ps | 0.95875, 0.0597656 | 83.61 ps | 81.83 ps |
| dfrtp_4 D CLK setup_rising rise_constraint | 16 | +1.50 ps | 0.0482812, 0.0367969 | 66.61 ps | 68.11 ps |
| dfrtp_4 D CLK setup_rising fall_constraint | 18 | -1.68 ps | 1.0425, 1 | 349.45 ps | 347.77 ps |
| dfrtp_4 D CLK hold_rising rise_constraint | 13 | -1.45 ps | 0.3775, 0.43875 | -75.13 ps | -76.58 ps |
| dfrtp_4 D CLK hold_rising fall_constraint | 18 | -1.53 ps | 0.0903906, 0.0367969 | -15.18 ps | -16.71 ps |
| sdfxtp_1 D CLK setup_rising rise_constraint | 16 | +1.36 ps | 0.147813, 0.270312 | 170.77 ps | 172.12 ps |
| sdfxtp_1 D CLK setup_rising fall_constraint | 16 | +2.33 ps | 0.285625, 0.1325 | 176.81 ps | 179.14 ps |
| sdfxtp_1 D CLK hold_rising rise_constraint | 14 | +1.54 ps | 0.0138281, 1.2925 | -275.43 ps | -273.88 ps |
| sdfxtp_1 D CLK hold_rising fall_constraint | 16 | -1.53 ps | 0.91625, 0.124844 | -17.81 ps | -19.34 ps |
| sdfxtp_1 SCD CLK setup_rising rise_constraint | 16 | -1.46 ps | 0.0214843, 1.2925 | 392.82 ps | 391.36 ps |
| sdfxtp_1 SCD CLK setup_rising fall_constraint | 16 | +1.82 ps | 0.0789063, 0.0138281 | 245.67 ps | 247.49 ps |
| sdfxtp_1 SCD CLK hold_rising rise_constraint | 13 | +1.70 ps | 0.54125, 0.74875 | -208.60 ps | -206.90 ps |
| sdfxtp_1 SCD CLK hold_rising fall_constraint | 12 | -1.80 ps | 1.2075, 0.0253125 | -24.50 ps | -26.30 ps |
| sdfxtp_1 SCE CLK setup_rising rise_constraint | 32 | +1.40 ps | 0.163125, 1.1275 | 331.84 ps | 333.24 ps |
| sdfxtp_1 SCE CLK setup_rising fall_constraint | 32 | -1.61 ps | 0.8725, 0.186094 | 201.41 ps | 199.80 ps |
| sdfxtp_1 SCE CLK hold_rising rise_constraint | 25 | +1.92 ps | 0.0214843, 1.2075 | -255.45 ps | -253.53 ps |
| sdfxtp_1 SCE CLK hold_rising fall_constraint | 13 | +1.62 ps | 0.109531, 1.20875 | -415.91 ps | -414.28 ps |
| edfxtp_1 D CLK setup_rising rise_constraint | 13 | +1.15 ps | 0.0482812, 0.1325 | 149.14 ps | 150.29 ps |
| edfxtp_1 D CLK setup_rising fall_constraint | 18 | -1.68 ps | 0.5825, 0.665 | 453.44 ps | 451.76 ps |
| edfxtp_1 D CLK hold_rising rise_constraint | 14 | +1.05 ps | 0.0253125, 1.2925 | -328.59 ps | -327.54 ps |
| edfxtp_1 D CLK hold_rising fall_constraint | 18 | -1.95 ps | 0.128672, 0.0559375 | -182.52 ps | -184.46 ps |
| edfxtp_1 DE CLK setup_rising rise_constraint | 23 | +2.17 ps | 1.16875, 1.29375 | 273.09 ps | 275.26 ps |
| edfxtp_1 DE CLK setup_rising fall_constraint | 32 | +1.34 ps | 0.78875, 0.70625 | 347.79 ps | 349.13 ps |
| edfxtp_1 DE CLK hold_rising rise_constraint | 31 | +1.88 ps | 1.29375, 0.331562 | -143.50 ps | -141.63 ps |
| edfxtp_1 DE CLK hold_rising fall_constraint | 31 | +1.63 ps | 0.285625, 0.300937 | -251.65 ps | -250.02 ps |
| dlxtp_1 D GATE setup_falling rise_constraint | 15 | +1.89 ps | 0.0789063, 0.0176563 | 178.12 ps | 180.01 ps |
| dlxtp_1 D GATE setup_falling fall_constraint | 16 | -1.82 ps | 0.7475, 0.147812 | -158.95 ps | -160.77 ps |
| dlxtp_1 D GATE hold_falling rise_constraint | 13 | -1.55 ps | 1.165, 0.040625 | 6.97 ps | 5.42 ps |
| dlxtp_1 D GATE hold_falling fall_constraint | 16 | +1.60 ps | 0.0214843, 0.91625 | -293.38 ps | -291.78 ps |
| dlclkp_2 GATE CLK setup_rising rise_constraint | 13 | +2.00 ps | 0.3775, 0.408125 | 177.29 ps | 179.29 ps |
| dlclkp_2 GATE CLK setup_rising fall_constraint | 11 | +1.01 ps | 0.07125, 1.335 | 500.26 ps | 501.27 ps |
| dlclkp_2 GATE CLK hold_rising rise_constraint | 13 | +1.63 ps | 0.0253125, 1.25 | -215.07 ps | -213.45 ps |
| dlclkp_2 GATE CLK hold_rising fall_constraint | 14 | -1.13 ps | 1.25, 0.0482812 | -13.61 ps | -14.74 ps |

### CI time

| figure | 2 cores, beside the release (58d8f60) | 2 cores, alone (0915a07) |
|---|---|---|
| `.ci/run`, start to end | 3180 s | 2958 s |
| `make sample`, 220 jobs, none cached | 2377 s | 2294 s |
| constraint points, transients a point, seconds a transient | 822, 11.0, 0.428 | 822, 11.0, 0.416 |
| core-seconds a constraint point | 4.71 | 4.59 |
| off-grid points, transients a point, core-seconds a point | 117, 11.0, 4.93 | 117, 7.1, 3.45 |
| ngspice seconds of constraint, off-grid, delay and capacitance jobs | 3875, 577, 252 and 4 | 3772, 404, 269 and 5 |
| tests, sign-off and histograms | 803 s | 664 s |
| tests (`make test`) | 925 passed, 0 failed, 2 listed misses | 940 passed, 0 failed, 2 listed misses |
| `signoff run signoff/whetau.toml` | SIGNOFF PASS, 7 passed | SIGNOFF PASS, 7 passed |

Both ended with exit 0. The run at 0915a07 had the machine to itself: the release was stopped
(SIGSTOP) for its whole length and resumed after it, and the last two ngspice processes of an
earlier CI run, killed as it started, shared its two cores for about its first minute. Between
the two, direct searches came to stop at the pushout boundary (7.1 against 11.0 transients a
point) and constraint_kinds.test came to search only the first grid point it tests.

CI does not fit its budget: 2958 s is 258 s over the 45 minutes, with the machine at 0.416 s a
transient against 0.377 s at c14e386. The sample's tables grew from 696 to 822 points, which is
what holding 3 ps inside every interval costs on this search (11.0 transients and 4.59
core-seconds a point), and the sample's characterisation alone now takes 38 minutes of the 45.
No check was cut to fit. The plan's remedies are the DC start of each transient (section CI and
budget), which removes 0.68 ns of every sample transient before its arc, or a sample without
one of its cells; both are beyond this issue, and the row release:cost:ci-budget of
signoff/pending keeps the figure open.

## Kit histograms, timed paths and SDF

These are the acceptance figures of the constraints beside the off-grid check. Each is a check
of our own, because the sign-off compares constraints with the kit only at the median over all
points and times no whole path.

### Kit histograms

`make histograms` groups the constraint points of the sign-off's reference CSV by arc class and
gives the median error per class, both as |ours - kit| and relative to |kit|. The figures below
are from `signoff run signoff/whetau.toml` on the CI sample of `.ci/run` at 7a26bba on 2 cores. The locked goal bounds
the median over all 696 points at 25%, and the sign-off reported 15.18%.

| arc class | points | median ps | median % |
|---|---|---|---|
| flop data setup rise | 64 | 15.20 | 16.70 |
| flop data setup fall | 56 | 27.74 | 9.85 |
| flop data hold rise | 64 | 12.50 | 16.69 |
| flop data hold fall | 56 | 9.92 | 6.42 |
| latch setup rise | 56 | 14.88 | 8.48 |
| latch setup fall | 56 | 19.75 | 16.69 |
| latch hold rise | 56 | 20.52 | 11.06 |
| latch hold fall | 48 | 20.53 | 18.16 |
| clock gate setup rise | 56 | 28.65 | 12.38 |
| clock gate setup fall | 56 | 56.42 | 27.56 |
| clock gate hold rise | 72 | 15.04 | 12.51 |
| clock gate hold fall | 56 | 48.87 | 23.98 |
| all points | 696 | 21.06 | 15.18 |

The clock gate setup fall class lies above 25% at the median (27.56%, 56 ps). Our values are the
larger at 51 of its 56 points, and every error in the class is at least 20 ps. Its arc is a still
arc here (GCLK must not move by more than 10% of the swing when GATE falls before CLK), and we
have not read how the kit's table was defined. The goal applies to the median over all points
only, so the class is named in the report and in this note and fails nothing. The relative
errors of the flop hold and setup rise classes reach past 100% at a few points, all where the
kit's value lies within a few ps of zero, which is why the absolute error is given too.

Histograms of the relative error per class, points per bin:

| arc class | [0,5) | [5,10) | [10,15) | [15,20) | [20,25) | [25,35) | [35,50) | [50,100) | >=100 |
|---|---|---|---|---|---|---|---|---|---|
| flop data setup rise | 11 | 10 | 10 | 6 | 3 | 5 | 1 | 6 | 12 |
| flop data setup fall | 12 | 16 | 7 | 5 | 3 | 5 | 2 | 3 | 3 |
| flop data hold rise | 8 | 7 | 14 | 5 | 3 | 9 | 1 | 8 | 9 |
| flop data hold fall | 21 | 12 | 9 | 3 | 0 | 2 | 3 | 3 | 3 |
| latch setup rise | 19 | 16 | 11 | 4 | 4 | 2 | 0 | 0 | 0 |
| latch setup fall | 7 | 7 | 10 | 13 | 7 | 2 | 4 | 4 | 2 |
| latch hold rise | 15 | 11 | 11 | 4 | 1 | 5 | 0 | 5 | 4 |
| latch hold fall | 6 | 4 | 6 | 12 | 9 | 5 | 2 | 2 | 2 |
| clock gate setup rise | 14 | 8 | 8 | 4 | 5 | 4 | 3 | 10 | 0 |
| clock gate setup fall | 0 | 0 | 4 | 14 | 8 | 8 | 8 | 4 | 10 |
| clock gate hold rise | 15 | 16 | 13 | 9 | 3 | 2 | 2 | 8 | 4 |
| clock gate hold fall | 0 | 0 | 4 | 21 | 5 | 9 | 3 | 5 | 9 |

Histograms of the absolute error per class, points per bin in ps:

| arc class | [0,2) | [2,5) | [5,10) | [10,20) | [20,40) | [40,80) | >=80 |
|---|---|---|---|---|---|---|---|
| flop data setup rise | 7 | 5 | 7 | 19 | 23 | 3 | 0 |
| flop data setup fall | 0 | 10 | 3 | 10 | 15 | 18 | 0 |
| flop data hold rise | 5 | 9 | 10 | 21 | 16 | 3 | 0 |
| flop data hold fall | 5 | 8 | 15 | 15 | 11 | 2 | 0 |
| latch setup rise | 4 | 7 | 11 | 14 | 16 | 4 | 0 |
| latch setup fall | 7 | 3 | 2 | 16 | 13 | 15 | 0 |
| latch hold rise | 5 | 6 | 4 | 12 | 17 | 11 | 1 |
| latch hold fall | 3 | 5 | 4 | 12 | 12 | 12 | 0 |
| clock gate setup rise | 2 | 5 | 4 | 13 | 12 | 17 | 3 |
| clock gate setup fall | 0 | 0 | 0 | 0 | 16 | 29 | 11 |
| clock gate hold rise | 9 | 8 | 12 | 15 | 23 | 5 | 0 |
| clock gate hold fall | 0 | 0 | 0 | 5 | 17 | 26 | 8 |

### Timed paths

tests/paths.test times three paths of the sample design and the release five of the full flop
design (README, section Runs, lists them). OpenSTA gives the least period of a setup path and the
slack of a hold path on our Liberty, with the clock propagated, and a SPICE search of the same
two cells' extracted netlists, loaded as OpenSTA reported, gives the shortest period at which
the capture meets the pushout criterion, or the longest lag of the capture clock at which it
still holds its value. The bound is 10% of the SPICE value per path and data edge.

| design | path | check | data edge | OpenSTA ns | SPICE ns | error |
|---|---|---|---|---|---|---|
| sample | sync | setup | rise | 0.3669 | 0.3672 | -0.08% |
| sample | sync | setup | fall | 0.4261 | 0.4261 | +0.00% |
| sample | sync | hold | rise | 0.3339 | 0.3363 | -0.70% |
| sample | sync | hold | fall | 0.3499 | 0.3521 | -0.62% |
| sample | latch | setup | rise | 1.0478 | 1.0584 | -1.01% |
| sample | latch | setup | fall | 0.7223 | 0.7268 | -0.62% |
| sample | gated | setup | rise | 0.5744 | 0.5834 | -1.54% |
| sample | gated | setup | fall | 0.6142 | 0.6224 | -1.31% |
| flops | latch | setup | rise | 1.2166 | 1.2261 | -0.78% |
| flops | latch | setup | fall | 0.9551 | 0.9619 | -0.70% |
| flops | scan | setup | rise | 0.5052 | 0.5052 | +0.00% |
| flops | scan | setup | fall | 0.5988 | 0.5997 | -0.16% |
| flops | scan | hold | rise | 0.4588 | 0.4638 | -1.08% |
| flops | scan | hold | fall | 0.4650 | 0.4748 | -2.07% |
| flops | reset | setup | rise | 0.4860 | 0.4894 | -0.70% |
| flops | reset | setup | fall | 0.5606 | 0.5646 | -0.70% |
| flops | reset | hold | rise | 0.4582 | 0.4618 | -0.78% |
| flops | reset | hold | fall | 0.4812 | 0.4843 | -0.62% |

The sample rows are from tests/paths.test in `.ci/run` at c14e386 on 2 cores, and the flops rows
from `make release CORNERS=tt_025C_1v80` at c14e386. The full design's sync and gated paths equal
the sample's to the digits shown. The worst error is -2.07% (scan hold fall), and OpenSTA is the
lower figure on 16 of the 18 rows and equal on the other two.

Each search first runs the window's passing end (3 ns, or a capture clock 0.3 ns ahead for
hold) for the reference delay, then a bracket 10% either side of OpenSTA's figure, and bisects
to 0.5 ps. Both bracket ends are simulated, and an end that does not hold falls back to the
window's and is counted, so OpenSTA's figure sets only the number of steps. The sample's eight
searches took 90 transients and no fallback. Before the bracket was predicted (7a26bba and
638cfd3) every search bisected the whole window, with 15 transients, and the figures were the
same within 0.3 ps (the sample rows of those runs differ by 0.1 to 0.3 ps, because the run also
ended 1 ns rather than 0.6 ns after the capture edge).

The template's 2 ps step was held against a run at a quarter of it (0.5 ps) on the sample's eight
searches at c14e386: the figures moved by at most 0.3 ps (sync setup fall and hold rise), 0.07%
of the figure, against a bound of 10%. A 5 ps step moved them by up to 1.3 ps (latch setup
rise) at less than half the cost, and was not taken.

The sync path was also worked out from the table entries it uses (tests/paths.test,
`paths-hand-setup` and `paths-hand-hold`). The test reads the sample Liberty itself and looks up
CLK to Q and the output slew of dfxtp_2 at a CLK slew of 0.1 ns and the 1.662 fF of the D pin it
drives, then the D setup (or hold) rise at that slew. Its sums agree with OpenSTA's least period
of 366.87 ps (319.14 ps CLK to Q plus 47.73 ps setup) and hold slack of 333.94 ps within 1 ps,
and swapping setup and hold or doubling either term misses OpenSTA by more than 1 ps.

With a symmetric capture clock the sync setup search gave 0.4531 ns (rise) and 0.5015 ns (fall),
19.0% and 15.0% above OpenSTA. Near 0.4 ns the capture cell's clock is low for about 0.2 ns,
less than its master latch needs to open before the data arrives, so that period is set by the
least low pulse width, which our Liberty does not carry (the kit's table gives about 0.32 ns at a
0.1 ns slew). The search therefore gives a flop capture no clock edge at the launch edge, and the
symmetric case stays in the suite as the listed miss `paths-sync-half-duty`, with the pending row
`release:arcs:min-pulse-width`. A latch capture keeps the symmetric clock, because the latch
closes half a period after it opens.

### SDF

OpenSTA writes the SDF of the mapped design and reads it back in a second process, and the
read-back log must hold no warning or error and OpenSTA's annotation reports must leave nothing
unannotated, with one setup and one hold check per constrained pin.

| design | cell arcs | internal net arcs | from inputs | to outputs | setup checks | hold checks |
|---|---|---|---|---|---|---|
| sample, in CI | 38 | 26 | 18 | 14 | 16 | 16 |
| flops, in the release at 1af400a | 50 | 33 | 43 | 22 | 36 | 36 |

Every row was annotated in full, and the read-back logs held no warning.

### CI time

| figure | 2 cores, beside the release (7a26bba) | 2 cores, alone (638cfd3) | 2 cores, alone (c14e386) | 8 cores, alone (39965b6) |
|---|---|---|---|---|
| `.ci/run`, start to end | 2750 s | 2836 s | 2276 s | 908 s |
| `make sample`, 150 jobs, none cached | 1970 s | 2077 s | 1727 s | 623 s |
| seconds a constraint transient | | 0.451 | 0.377 | 0.438 |
| tests, sign-off and histograms | 780 s | 759 s | 549 s | 285 s |
| tests (`make test`) | 884 passed, 0 failed, 2 listed misses | the same | the same | the same |
| `signoff run signoff/whetau.toml` | SIGNOFF PASS, 7 passed | the same | the same | the same |

The run at 638cfd3 was over the 45 minutes. Its sample did the same 7,693 constraint transients
as the one at c14e386, at 0.451 s against 0.377 s a transient, so most of the difference is the
machine's speed on the day, 20% apart between the two runs alone. On 2 cores with the cache
holding only the sample's jobs, the test files took 747 s one after another at 638cfd3, of which
constraint_kinds 226 s, convergence 119 s, paths 110 s, constraint_runs 102 s and timeline 61 s,
and 659 s with those five side by side. Since c14e386 they run side by side, and the path search
starts from OpenSTA's bracket, which cut paths.test from 135 s to 99 s on 2 cores with an empty
cache. The budget has no margin left on a slow day, as the plan's section CI and budget already
said of a 222 s spread between two runs of one commit.

## Release record per corner

Since 6c1423b each corner's record is written to build/release/CORNER/release.md once the run
has decided, built from the run's data, and `make liberty` copies it to doc/release/CORNER.md with
the Liberty after every corner named has passed its checks. To write the tt record in that form,
`make release CORNERS=tt_025C_1v80` ran again on the clone of the 368cf3d release, at 526257c
(`JOBS=6`, the same cache outside the work tree). Every one of its 988 characterisation jobs
came from the cache and it took 89 s, 36 s of them in the sign-off, which ended SIGNOFF PASS
(whetau-release, 7 passed). The Liberty below its first line is byte for byte the one of the
368cf3d run. Its record, doc/release/tt_025C_1v80.md, differs from that run's (doc/release.md
at f490efd) only in its opening lines and the step times, so the off-grid and kit-median tables
built from the run's data match those read from the report's text.

`.ci/run` on a clean clone at 526257c, on 2 cores (`taskset -c 0,1`) with an empty HOME, while
other ngspice work used cores 2 to 7: exit 0 in 2960 s, 1031 passed, 0 failed, the two listed
misses as before (paths-sync-half-duty, timeline-settled-dfxtp_2-hold-fall-1.5), and SIGNOFF PASS
(whetau, 7 passed). `make sample` took 2414 s for the same 822 points and 9,056 transients, 4.91
core-seconds a point, so the run stays over the 45 minutes as pending row release:cost:ci-budget
says.

## Regeneration time constant of dfxtp_2

`make bench-tau JOBS=2` at 7590519 (cores 2 and 3, empty cache) measured the master loop of
dfxtp_2 at tt_025C_1v80: 12 jobs, 156 transients, 57.6 core-seconds and 30.2 s on 2 workers.
Each stimulus took 39 transients (26 in its balance job: both window ends, 22 bisection steps and
the e-fold pair, then 9 offsets and 4 playback offsets). Every fit is claimed for offsets from
1e-15 to 1e-11 s. The times are from the capture edge of CLK at 50%.

| data edge | side | balance (ps) | tau_efold (ps) | tau_fit (ps) | t_n (ps) | T0 (ps) | tau_fit / tau_efold | playback worst |
|---|---|---|---|---|---|---|---|---|
| rise | early | -41.085100 | 72.06 | 70.44 | 323.90 | 2.738 | 0.978 | +4.17 ps (1.17%) at 5.62e-12 s |
| rise | late | -34.459162 | 65.67 | 61.19 | 287.07 | 3.007 | 0.932 | -3.25 ps (1.05%) at 5.62e-12 s |
| fall | early | -98.029184 | 69.50 | 62.30 | 307.06 | 9.862 | 0.896, miss | +4.72 ps (1.10%) at 1.78e-12 s |
| fall | late | -75.157499 | 71.89 | 70.23 | 324.65 | 9.473 | 0.977 | -2.91 ps (0.65%) at 1.78e-12 s |

The rise row is written: tau_efold 72.06 ps, tau_fit 70.44 ps, t_n 323.90 ps (the early side's)
and T_W 5.75 ps. Every side holds the playback gate with room, at 1.17% or less. The fall row is
left out, because its early side's tau_fit is 0.896 times its tau_efold, past the 10% agreement.
It stands in signoff/pending (release:tau:efold-vs-fit), and tests/tau.test lists its three
real-run cases as misses.

The miss comes from where each figure looks at the loop. We ran the balance job of each
stimulus again with whetau::balance::spread set to other values (probe runs at 7590519, 2 ps
step, not committed). The 10 mV to 27.18 mV window then falls at other times after the capture
edge.

| pair either side of balance | t1 after the capture edge (ps) | tau_efold, four stimuli (ps) |
|---|---|---|
| 5e-17 s (the final bracket) | 615 to 777 | 70.77 to 72.35 |
| 1e-16 s | 566 to 727 | 70.56 to 71.94 |
| 1e-15 s (the template) | 410 to 562 | 65.67 to 72.06 |
| 1e-14 s | 254 to 395 | 64.41 to 75.42 |
| 1e-13 s | 121 to 206 | 44.22 to 91.69 |

Late after the edge the loop regenerates at about 71 to 72 ps on all four stimuli. Closer to
the edge the figure spreads from one stimulus to another. The offsets from 1e-15 s resolve in
that earlier span, and their fitted tau is lower on two sides (61 to 62 ps).
The issue asked for the pair to be the final bracket runs, 1e-16 s apart. On that pair
tau_efold scattered by up to 2.7% between steps of 1 ps and 0.25 ps (rise late: 72.14 against
70.25 ps) and by up to 1.9% between 2 ps and 0.5 ps (fall early), with no trend, so it fails the 1% convergence
rule at every step tried. The
template therefore takes the pair 1 fs either side of balance, which holds 1% at 2 ps
(doc/convergence.md). On the final bracket pair, the rise late and fall early sides would miss
the 10% agreement instead of fall early alone.

The review probe of finding 8 fitted tau 40.7 ps with t_n fixed at 166 ps. Our t_n is 287 to
325 ps with a 20 ps data and clock ramp and the constraint template's load, so that probe's
stimulus was not the one measured here, and its figures are not compared.

MTBF from the summary of that run (`whetau mtbf`, f_data 100 MHz):

| f_clk | S | S ends after CLK | MTBF | result |
|---|---|---|---|---|
| 1 GHz | 0.5 ns | 823.9 ps | none | refused: past the clock-high phase (500 ps), and the slave loop is not measured |
| 1 GHz | 0.15 ns | 473.9 ps | 1.46e-5 s | ten years not reachable before CLK falls |
| 500 MHz | 0.5 ns | 823.9 ps | 4.21e-3 s | ten years not reachable before CLK falls |

At 500 MHz this is exp(500 / 70.44) / (5.746e-12 x 5e8 x 1e8) = 1210.5 / 287,300 = 4.21e-3 s
from the formula, as printed.

### Slave loop of dfxtp_2

The slave loop of dfxtp_2 was measured at tt_025C_1v80 (whetau::slave::job, runs at 7940054
that are not in doc/convergence.tcl) with the default options and a capture pulse of 250 ps (CLK 50% to 50%), whose choice is given below. The bisection moves the data edge
until the slave ends undecided, and tau_efold is taken on a pair of runs 1 fs either side of that
balance, on the slave loop nets. t1, the 10 mV point of the half difference, is counted from the
CLK fall. The template's step is accepted when tau_efold lies within 1% of the run at 0.5 ps.

| data edge | side | tmax (ps) | balance (ps) | tau_efold (ps) | t1 (ps) | transients |
|---|---|---|---|---|---|---|
| rise | early | 2.00 | -43.3945 | 86.936 | 433.5 | 26 |
| rise | early | 0.50 | -43.3692 | 87.000 | 433.4 | 26 |
| rise | late | 2.00 | -34.2879 | 90.599 | 296.6 | 26 |
| rise | late | 0.50 | -34.2854 | 90.621 | 296.3 | 26 |
| fall | early | 2.00 | -98.6386 | 89.370 | 405.0 | 26 |
| fall | early | 0.50 | -98.6230 | 89.375 | 405.0 | 26 |
| fall | late | 2.00 | -66.0841 | 87.326 | 543.4 | 26 |
| fall | late | 0.50 | -66.0985 | 87.341 | 543.5 | 26 |

| data edge | side | shift at 2.00 ps against 0.50 ps | accepted |
|---|---|---|---|
| rise | early | 0.07% | yes |
| rise | late | 0.02% | yes |
| fall | early | 0.01% | yes |
| fall | late | 0.02% | yes |

#### Capture pulse

The pulse was chosen from the sweep below, run on data rising, early side, at the 2 ps step. The
master differential is that of the late run of the pair at the CLK fall, and the slave figure is
the half difference of the pair at that instant.

| pulse (ps) | balance (ps) | master differential (V) | slave half difference (mV) | tau_efold (ps) | t1 (ps) |
|---|---|---|---|---|---|
| 150 | no bracket | | | | |
| 175 | -87.3781 | 1.550 | 0.005 | 87.258 | 684.4 |
| 200 | -60.1419 | 1.533 | 0.014 | 87.218 | 600.1 |
| 250 | -43.3945 | 1.415 | 0.083 | 86.936 | 433.5 |
| 300 | -41.8222 | 1.217 | 0.383 | 86.342 | 283.7 |
| 350 | -41.4299 | 1.061 | 0.845 | 88.231 | 215.9 |

At 150 ps the slave is not written even when the master has long held the new value, so the
early end of the bracket keeps the old value. On data rising, late side, the same sweep gave a
slave half difference of 1.0 mV at 300 ps and 5.1 mV at 400 ps, and tau_efold moved to 100.9 ps
and 59.6 ps, because the slave follows the regenerating master while CLK is high. We use 250 ps,
which writes the slave with at least 75 ps to spare and leaves every stimulus's slave half
difference at the CLK fall below 0.35 mV.

The master is not undecided at the CLK fall for any pulse. Its differential there was 1.41 V and
0.21 V on data rising (early and late side), 0.18 V and 1.41 V on data falling, and 0.13 V to
0.28 V on data rising, late side, for pulses from 200 ps to 500 ps. With the master balanced the
slave is pulled only part of the way towards the middle and returns to the old value, so the
slave balances where the master has already leant well towards the new value. The slave still
resolves later than the master would have. Counted from the capture edge, its 10 mV point lies
at 683 ps, 547 ps, 655 ps and 793 ps, against the master's 473 ps, 411 ps, 516 ps and 562 ps.

The slave job is not yet part of `whetau tau`. Q at 50% does not follow the slave's resolution:
it moved only 5.7 ps (data rising, early side) and 1.6 ps (data falling, late side) between
offsets of 1 fs and 10 fs, against about 200 ps for the slave differential. A trial on adf9142,
not committed, timed the slave runs from the CLK fall to the slave differential at vdd/2
over the master's offsets, 1e-15 to 1e-11 s (6 workers, 41.4 s for master and slave, 95.9
core-seconds for the slave). Every run ended on its side's value, but up to an offset of 3e-13 s
(rising, late side) or 3e-12 to 1e-11 s (the other sides) the time fell by about 100 ps a half
decade, as tau_efold gives, and beyond it faster still, since the master writes the slave before
CLK falls. t_n + tau ln(1 + T0/d) levels off instead, so three sides missed playback (6.2%, 7.3%
and 13.1%) and the falling late fit found no knee. With the top offset at 2.5e-12 s every gate
passed, but at 1.5e-12, 2e-12 and 3.16e-12 s the rising late side missed, so no range was chosen
from these runs (signoff/pending, release:tau:slave-loops).

`.ci/run` on a clean clone at 54b63f2 (the three-cell sample with `make tau`), on 2 cores
(`taskset -c 0,1`) with an empty HOME, beside a second CI run and a cached release on other
cores: exit 0 in 2997 s, 1163 passed, 0 failed, five listed misses (the two before and the three
tau cases of the fall row), SIGNOFF PASS (whetau, 7 passed). `make tau` took 49.5 s there (156
transients, 93.5 core-seconds), within its 4 minutes.

## CI sample without the latch

The three-cell sample took 2958 s (0915a07, alone) and 2960 s (526257c) of CI on 2 cores, against
45 minutes, with `make sample` alone at 2294 and 2414 s. As the plan's section CI and budget
prescribes, the sample lost a cell before any check was cut: since 5c66719 it is dfxtp_2 and
dlclkp_2. dlxtp_1 was chosen because it saves the most time (273 of the 822 points) and because
taking it out raises the CI sample's constraint kit median rather than lowering it (from 14.17%
to 15.61%, recomputed from the reference CSV of the CI run at 0915a07; the sign-off of the CI
run at 8b59667 gave 15.61%), whereas taking out
dlclkp_2, the cell furthest from the kit, would have lowered it to 12.27%.

The latch's checks moved as follows. Its tables, off-grid check and timed latch path are judged
by `make release`, whose off-grid check leaves a missing table out and names it, as for the
other release cells. Its mapping and timing faults moved to tests/release/ (synth-without-dlxtp,
synth-enable-polarity, sta-no-latch-setup), and the release at 8b59667 ran them (12 passed,
SIGNOFF PASS, doc/release/tt_025C_1v80.md). tests/timeline.test searches the first point of its
two latch arcs itself, and tests/paths.test extracts dlxtp_1 for its latch decks.
tests/constraint_kinds.test, convergence.test, delay.test, capacitance.test and liberty.test
build their own dlxtp_1 decks as before.

`.ci/run` on a clean clone at 8b59667, on 2 cores (`taskset -c 2,3`) with an empty HOME, for its
first 29 minutes beside another CI run on cores 0 and 1: exit 0 in 2296 s (38.3 minutes), 1155
passed, 0 failed, five listed misses, SIGNOFF PASS (whetau, 7 passed).

| step | figure |
|---|---|
| `make sample`, 144 jobs, none cached | 1731 s, 549 constraint points, 6,179 transients (11.3 a point), 5.30 core-seconds a point |
| off-grid check | 8 tables, 78 points, 3.67 core-seconds a point, no table past 3 ps |
| `make tau` | 42.8 s, 156 transients, 80.7 core-seconds |
| test suite, sign-off and histograms | about 520 s |

The core-seconds a point are higher than alone (4.59 at 0915a07), because the other CI run
shared the machine for most of the sample, so the 2296 s is an upper figure for this commit.

## Tau in the release

Since a67a99a `make release` runs `whetau tau` on every loop with a stimulus, the master loops of
dfxtp_2, dfrtp_4, sdfxtp_1 and edfxtp_1, and writes their figures and the MTBF into the record.
The release at a67a99a (clone at /work/rel2, 6 workers, characterisation cached) ran the 48 tau
jobs in 120 s and ended SIGNOFF PASS. Every side held playback within 1.17% (edfxtp_1 rise
early, -3.72 ps). Two fall rows missed the 10% agreement on their early side and are left out:
dfxtp_2 (0.896) and sdfxtp_1 (0.886). tau_fit of the written rows lies between 61.9 ps
(edfxtp_1) and 75.8 ps (dfrtp_4). The record, doc/release/tt_025C_1v80.md, gives every side.
No MTBF is given at S = 0.5 ns and 1 GHz: every t_n + S ends past CLK falling at 500 ps, and no
slave row is measured yet, so each flop is named with that reason. Each loop took 156
transients; the core-seconds were 101.7 (dfrtp_4), 143.0 (sdfxtp_1) and 149.7 (edfxtp_1) in a
`whetau tau` run of those three at f8f1d51 on 6 workers.

## CI with tau, plots and the loop checks

`.ci/run` on a clean clone at 6dc54a5, on 2 cores (`taskset -c 2,3`) with an empty HOME, beside a
second CI run on cores 0 and 1 (for its first 21 minutes with two stray characterise runs
there as well): exit 0 in 2456 s (40.9 minutes), 1247 passed, 0 failed, five listed misses (the
two before and the three tau cases of the dfxtp_2 fall row), SIGNOFF PASS (whetau, 7 passed).

The same at e91a936 on cores 0 and 1, beside the run above: exit 0 in 3303 s, 1247 passed, 0
failed, the same five listed misses, SIGNOFF PASS. For its first 21 minutes two stray
characterise runs of stopped CI runs shared its two cores, which is why it took longer; its time
is not a budget figure.

## SCD of sdfxtp_1 with D high

Since 243048c SCD of sdfxtp_1 is searched under SCE=1 with D=0 and with D=1, and the larger value
is written at each point. tests/scan_data_level.test searches SCD hold rise and setup fall with
SCE=1 and D=1 at seven off-grid points, with the table's own deck and pushout criterion, to 0.5
ps from a bracket 10 ps either side of lookup, and compares bilinear lookup of the release Liberty.
Written less direct, in ps, so that a negative figure is optimistic:

| table | related, constrained slew (ns) | Liberty of a67a99a (D=0 only) | Liberty of 60a8f25 |
|---|---|---|---|
| hold_rising rise_constraint | 0.0636, 1.4175 | -18.80 | -1.38 |
| hold_rising rise_constraint | 0.3775, 0.7488 | -7.32 | +0.63 |
| hold_rising rise_constraint | 0.0177, 0.1325 | -4.06 | +1.65 |
| hold_rising rise_constraint | 1.25, 0.3163 | -3.40 | -0.24 |
| setup_rising fall_constraint | 0.0789, 1.2925 | -10.27 | -0.11 |
| setup_rising fall_constraint | 0.4081, 0.9575 | -4.71 | +0.01 |
| setup_rising fall_constraint | 0.0177, 0.0138 | -3.30 | +0.22 |

The first column is the test at 2b82cec and the second the test on the tree of 27b3847, both on 2
cores. The direct values of the two runs differ by up to 0.38 ps, because each search starts from
lookup of its own Liberty and closes to 0.5 ps.

The release with both D levels ran on an empty cache (run "release at tt, SCD under both D
levels" above) in 6293 s, 6142 s of it characterising 1052 jobs (988 before, the rest being the
D=1 rows and their off-grid searches), 58,344 transients for 3,613 points (16.1 a point, side
states counted together). It ended SIGNOFF PASS (whetau-release, 7 passed). Its side-state
tables give D=1 against D=0:

| SCD table | D=1 less D=0 (ps) | points written from D=1 |
|---|---|---|
| setup_rising rise_constraint | -8.79 to -0.88 | 0 of 63 |
| setup_rising fall_constraint | -1.34 to +12.35 | 51 of 60 |
| hold_rising rise_constraint | +1.43 to +18.79 | 64 of 64 |
| hold_rising fall_constraint | -32.22 to -5.27 | 0 of 49 |

So only setup fall and hold rise changed in the Liberty. The off-grid check searched both D
levels at both diagonals of each SCD table, and no table missed 3 ps. The SCD tables' worst
errors are -1.46, +1.67, +1.67 and -1.80 ps, against -1.46, +1.82, +1.70 and -1.80 ps before.
`make release` at 60a8f25 from the same cache ("release at tt, SCD record", every job cached, 87
s) wrote the same Liberty below its first line, ended SIGNOFF PASS, and `make liberty` copied it
with its record, doc/release/tt_025C_1v80.md. The sdfxtp_1 kit medians moved from 8.70% to 8.78%
for setup and from 13.00% to 12.91% for hold. The timed scan path of the flop design is now +0.63%
from SPICE on setup fall (-0.16% before) and -2.44% on hold rise (-1.46% before). `make timeline`
at 243048c (2 workers) gives the D=1 arcs a shift of at most 0.47 ps when started 3 ns later
(doc/timeline.md).


`.ci/run` on a clean clone at ff45235, on 2 cores (`taskset -c 2,3`) with an empty HOME, beside a
second CI run at 27b3847 on cores 0 and 1: exit 0 in 2063 s, 1262 passed, 0 failed, the five
listed misses as before, SIGNOFF PASS (whetau, 7 passed). The run at 27b3847 ended the same in
2085 s. tests/scan_data_level.test ran its seven searches on the empty cache in both.

After the table reader of that test took its numbers by whetau::is_number (a60ca68), `.ci/run`
on a clean clone at a60ca68, on 2 cores (`taskset -c 0,1`) alone on the machine with an empty
HOME: exit 0 in 2207 s, 1263 passed, 0 failed, the same five listed misses, SIGNOFF PASS
(whetau, 7 passed).

## Storing in both modes on sdfxtp_1

Since 7f42dc1 every arc is searched through the storing vector of fewest moves at each level of
the constrained pin that can store the state, and the larger value is written at each point. For
sdfxtp_1 that is one vector in functional mode and one in scan mode, and for the other five cells
a single vector, as before. tests/scan_mode_store.test searches SCE hold rise under D=0 SCD=1
with Q=1 stored by SCE=1 SCD=1, with the table's own deck and pushout criterion, to 0.5 ps from a
bracket 10 ps either side of lookup, and compares bilinear lookup of the release Liberty. Written
less direct, in ps:

| related, constrained slew (ns) | Liberty of 27b3847 (one vector) | Liberty of 1a47b06 |
|---|---|---|
| 0.0329687, 0.3775 (grid point) | -4.30 | -0.13 |
| 0.01, 0.3775 (grid point) | -4.24 | 0.00 |
| 0.0329687, 0.31625 (grid point) | -4.02 | 0.00 |
| 0.01, 0.31625 (grid point) | -3.71 | 0.00 |
| 0.0215, 0.3469 | -4.08 | -0.14 |

The first column is the test at 04ea786, alone on the machine, and the second the test on the
tree of f238776 after the release, both with 2 workers.

The release "release at tt, both storing modes" took 4531 s, 4470 s of it characterising 1446
jobs, of which 1052 came from the cache and 394 (the second vectors' rows and their off-grid
searches) ran. It spent 82,362 transients on 3,613 points (22.8 a point, side states and vectors
counted together), against 58,344 before, and ended SIGNOFF PASS (whetau-release, 7 passed). Its
report gives the second vector against the first, per side state:

| sdfxtp_1 table | second vector less first (ps) | points written from the second |
|---|---|---|
| SCE setup rise | +0.01 to +7.43 (scan mode larger) | 255 of 255 |
| SCE setup fall | -3.21 to -0.53 | 0 of 255 |
| SCE hold rise | -0.01 to +10.60 (scan mode larger) | 153 of 154 |
| SCE hold fall | -0.08 to +0.54 | 64 of 64 |
| SCD setup rise | -3.12 to -0.38 | 0 of 63 |
| SCD setup fall | -7.24 to -1.73 | 0 of 60 |
| SCD hold rise | -0.25 to +0.13 | 58 of 64 |
| SCD hold fall | -0.55 to +0.10 | 0 of 49 |
| D setup rise | -0.01 to 0.00 | 0 of 72 |
| D setup fall | -0.23 to +0.70 | 80 of 81 |
| D hold rise | -0.11 to +0.08 | 20 of 56 |
| D hold fall | -0.37 to -0.11 | 0 of 72 |

Against the 27b3847 Liberty six tables moved, each upward: SCE setup rise by +0.06 to +7.44 ps, SCE
hold rise by up to +7.12 ps, SCE hold fall by +0.16 to +0.54 ps, D setup fall by up to +0.70 ps,
and D hold rise and SCD hold rise by up to +0.08 ps. The off-grid check searched both vectors at
both diagonals of every table, and no table missed 3 ps. The worst errors of the four SCE tables
are +1.14, -1.61, +1.98 and +1.63 ps, against +1.40, -1.61, +1.92 and +1.62 ps before. The sdfxtp_1
kit medians moved from 8.78% to 8.96% for setup and from 12.91% to 12.06% for hold, and the timed
paths of the flop design did not change. `make timeline` on the tree of f0cdfdc (1 worker) started
each second vector 3 ns later as well. All but one shift by at most 0.57 ps. SCD setup fall under
SCE=1 D=0, stored in functional mode, shifts by 1.06 ps. At that point its scan-mode vector gives
270.70 ps, 5.55 ps above, so the functional-mode value is not written there.

Only two vectors an arc are searched. At the grid point (0.0329687, 0.3775) ns a probe run on the
tree of 7f42dc1, from a script not kept in the tree, searched SCE hold rise (D=0 SCD=1) through all
four vectors that store Q=1: -187.12 and -187.10 ps in scan mode (D low and high), -191.56 and
-195.70 ps in functional mode (SCD high and low). The two searched vectors give -187.12 and -191.56
ps, so the larger of the two lies 0.02 ps below the largest of the four. D hold rise at the same
slews lay within 0.32 ps across its four vectors.


`.ci/run` on a clean clone at 3c7598b, on 2 cores (`taskset -c 0,1`) alone on the machine with an
empty HOME: exit 0 in 2123 s, 1288 passed, 0 failed, the five listed misses as before, SIGNOFF
PASS (whetau, 7 passed). An earlier run at 7555240 on cores 6 and 7, beside the release on 7
workers, ended exit 0 in 2635 s with 1278 passed, 0 failed and the five scan-store rows still
listed as misses beside the five.

After the storing-vector walk was gathered into whetau::constraint::variants (858cb7f, the same
job lists and decks as before), `make release` at 858cb7f on the same clone and cache took every
job from the cache (122 s, `taskset -c 2-7`, 6 workers), ended SIGNOFF PASS and wrote the same
Liberty as the committed one below its first line. `.ci/run` on a clean clone at 858cb7f, on 2
cores (`taskset -c 0,1`) with an empty HOME: exit 0 in 2285 s, 1289 passed, 0 failed, the five
listed misses as before, SIGNOFF PASS (whetau, 7 passed).
