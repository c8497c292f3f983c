# Whetau

Whetau re-characterises the sequential cells of sky130_fd_sc_hd with ngspice whenever the
models, the simulator options or the corners change, and writes Liberty that OpenSTA and Yosys
read. Every number in a written view comes from our own ngspice runs on netlists that Magic
extracts from the kit's layout. The kit's Liberty is read only for its header (units, thresholds,
slew derate) and for the index values of its tables.

This release covers six cells at tt_025C_1v80:

| cell | Liberty group | constraints |
|---|---|---|
| sky130_fd_sc_hd__dfxtp_2 | ff | D against CLK rising |
| sky130_fd_sc_hd__dfrtp_4 | ff with clear | D against CLK rising (RESET_B high) |
| sky130_fd_sc_hd__sdfxtp_1 | ff with test_cell | D, SCD and SCE against CLK rising, SCD and SCE each under two side states |
| sky130_fd_sc_hd__edfxtp_1 | ff | D and DE against CLK rising, DE under two side states |
| sky130_fd_sc_hd__dlxtp_1 | latch | D against GATE falling |
| sky130_fd_sc_hd__dlclkp_2 | clock_gating_integrated_cell latch_posedge with a statetable | GATE against CLK rising |

The other corners, checks and commands of the design are listed in signoff/pending until they
are built.

## Set-up

The machine must have tclsh 8.6, ngspice 45, Magic with the sky130A kit in $PDK_ROOT, Yosys,
OpenSTA (`sta`) and the `signoff` command. `.ci/run` installs the Debian packages among these
where they are missing.

    make characterise    # the six cells at tt_025C_1v80, written to build/lib/tt_025C_1v80/
    make test            # the CI sample and its tau, then the test suite; its last line is "N passed, N failed"

`make test` first makes the CI sample (`make sample`): the flop dfxtp_2 and the clock gate dlclkp_2
at tt_025C_1v80, written to build/sample/tt_025C_1v80/. The latch dlxtp_1 was dropped from the
sample because CI with all three cells took 49 minutes on 2 cores against the budget of 45
(doc/results.md). The mapping and timing tests read the sample's Liberty, so `make test` works
alone on a fresh machine. The sample, the main job and the release write different folders, so none
replaces another. The test files that spend most of their time in ngspice (balance,
constraint_kinds, constraint_runs, convergence, paths, scan_data_level, scan_mode_store, slave, tau
and timeline) run side by side, as many as there are cores, and the others one at a time.

    make release CORNERS=tt_025C_1v80    # the six cells, own checks and sign-off, into build/release/
    make liberty CORNERS=tt_025C_1v80    # copies a release Liberty into liberty/ and its record into doc/release/
    make synth           # maps synth/flops.sv onto the Liberty in build/lib with Yosys
    make sta             # setup and hold of the mapped flop design in OpenSTA
    make bench           # the sample's constraint step on an empty cache, with its run figures
    make tau             # tau of dfxtp_2's master loop, written beside the sample's Liberty
    make bench-tau       # the same on an empty cache, with transients and core-seconds per loop
    make convergence     # doc/convergence.md, the template's time step against a quarter of it
    make timeline        # doc/timeline.md, the tail and the start of the arc against longer ones
    make grids           # cells/sky130_fd_sc_hd.grids, from a run on the whole candidate grid
    make grids-check     # the off-grid check, both diagonals, of GRID_CELLS on the committed grids

`make sta` also writes the design's SDF (build/sta/flops/whetau_flops.sdf) and reads it back in a
second OpenSTA process on the same Liberty and netlist. The read-back fails on any warning or error
line, and on any cell arc, net arc or timing check that OpenSTA's annotation reports leave
unannotated.

All of these take `JOBS=N` (default `nproc`) and `CACHE=DIR` (default build/cache). A folder
name with a space is accepted, and an empty CACHE is refused, as is an empty `-cache`. A cache
outside the work tree outlives it, but the key holds the absolute paths of the netlists, so a
cache serves only a checkout at the same path. `make characterise` takes `OFFGRID=main` for the
sample's off-grid points (default both diagonals).

## Runs

| run | cells | written to | checks | when |
|---|---|---|---|---|
| `make test` | dfxtp_2, dlclkp_2 at tt_025C_1v80, and the master loop of dfxtp_2 (`make tau`) | build/sample/tt_025C_1v80/ | the off-grid check of the 8 tables, the tau playback gate, the test suite, the sample design mapped and timed with its SDF read back, its timed paths against SPICE, `signoff run signoff/whetau.toml` and `make histograms` in `.ci/run` | every landing |
| `make characterise` | the six cells at tt_025C_1v80 | build/lib/tt_025C_1v80/ | none | the main job, for studies |
| `make release` | the six cells at each corner named | build/release/CORNER/ | the off-grid check of every table, tau of every loop with a stimulus, the full flop design mapped and timed with its SDF read back, its timed paths against SPICE, tests/release/, `signoff run signoff/whetau-release.toml` | when an issue asks, and before a release is cut |

Only the release judges the written tables of dlxtp_1, the clear arc of dfrtp_4, the side states of
sdfxtp_1 and edfxtp_1, and the latch, scan chain, enable and reset registers of the full flop
design. In CI, the merge of side states has unit tests (tests/constraint.test, tests/delay.test),
and tests/constraint_kinds.test searches each side state of sdfxtp_1 SCE and edfxtp_1 DE at the
first grid point. tests/scan_data_level.test searches sdfxtp_1 SCD hold rise and setup fall with
SCE=1 and D=1 at seven off-grid points and checks the committed release Liberty
(liberty/tt_025C_1v80/) within 3 ps at each. tests/scan_mode_store.test does the same for SCE hold
rise (D=0 SCD=1) with Q stored in scan mode, at four grid points and one off-grid point. The latch
is still simulated in CI by tests that build their own decks: tests/constraint_kinds.test and
tests/timeline.test search its setup and hold at the first grid point, and tests/capacitance.test
measures its inputs.

`make release` writes a record of each corner to build/release/CORNER/release.md once the run has
decided. It gives the run's outcome and the sign-off's verdict line, any items the sign-off left
open, the kit medians per cell and arc class, the constraint errors per arc class, the off-grid
errors per arc class and table, the timed paths and the SDF annotation of the flop design, the run
time with its cores, and the commit. The release never writes liberty/ or doc/.

`make histograms` reads the reference CSV that `signoff run signoff/whetau.toml` writes
(build/signoff/whetau/models/reference.tt_025C_1v80.csv) and groups its constraint points by arc
class: the cell kind (flop data, reset flop data, scan, enable, latch or clock gate), setup or
hold, and the constraint edge. For each class it gives the count, the median absolute error in ps
and relative error in %, the worst point and a text histogram of both errors, in a `kit
histograms` section of the sample's report. The locked goal bounds the median relative error over
all points at 25%, and the sign-off judges it. A class whose own median lies above 25% is named
in the section, and the command fails only on a CSV or report it cannot read. `.ci/run` runs it
after the sign-off, and then `make plots`, which also draws a PNG per class with gnuplot into
build/plots/ (not committed), and one per cell, loop and data edge of the sample's tau run: the
resolution time against log offset from balance, with the fit points, the fitted curve and the
playback points of both sides, from whetau_CORNER.tau.points beside the tau summary.

tests/paths.test judges whole paths of the sample design, and `make release` those of the full
flop design. OpenSTA times each path on our Liberty with the clock propagated (through the clock
gate where the path starts behind it), and gives the least period of a setup path (period less
slack, or for a latch capture twice the launch's arrival plus the latch setup) or the slack of a
hold path. A SPICE deck (decks/path.sp) holds the same two cells' netlists with the loads
OpenSTA reported and searches, to 0.5 ps, the shortest period at which the capture still meets
the pushout criterion, or the longest lag of the capture clock at which it still holds. The
search starts from a bracket 10% either side of OpenSTA's figure, whose ends are simulated and
fall back to the whole window where they do not hold. Each path
and data edge must agree within 10% of the SPICE value, and a miss fails the test or the
release.

| design | path | cells | checks |
|---|---|---|---|
| sample, flops | sync (meta to synced) | dfxtp_2 to dfxtp_2 | setup, hold |
| sample, flops | gated (count[3] to count_top) | dfxtp_2 behind the dlclkp_2 gate to dfxtp_2 | setup |
| flops | latch (enabled[0] to latched[0]) | edfxtp_1 into the dlxtp_1 latch | setup |
| flops | scan (scan_q[0] to SCD of scan_q[1]) | sdfxtp_1 to sdfxtp_1 | setup, hold |
| flops | reset (enabled[1] to cleared[1]) | edfxtp_1 to dfrtp_4 | setup, hold |

The launch cell's clock stays high after the launch edge, and a flop's capture clock has no edge
at the launch edge, because a symmetric clock near these periods is limited by the least pulse
widths, which our Liberty does not carry. The listed miss `paths-sync-half-duty` keeps that case.
OpenSTA's `write_path_spice` was tried for the decks on the sync path. It stopped with "missing
definitions" for values of the extracted netlists' device and capacitor cards (0.01946f, l=0.15),
and it writes one fixed transient where the check needs a search.

`make liberty` copies build/release/CORNER/whetau_CORNER.lib to liberty/CORNER/whetau_CORNER.lib,
with a first line that names the command, commit and verdict of the run that made it, and the
corner's record to doc/release/CORNER.md. build/release/CORNER/release.txt holds the sha256 of
the Liberty, of the sign-off report and of the record, with the report's verdict line. Every
corner named is checked before any file is written, and a corner is refused when:

- its sign-off report is missing or unreadable, or did not end SIGNOFF PASS or OPEN,
- the run's own checks failed (a timed path off SPICE), as release.txt records,
- its report's digest or verdict line differs from release.txt,
- its Liberty or record changed after the run.

A run that ended SIGNOFF OPEN is copied too, and its first line then lists the items that rows of
signoff/pending left open, as release.txt holds them. liberty/ may therefore hold a Liberty that
is not signed off. A release is cut only from `signoff run --release`, which needs an empty
pending list. Only tt_025C_1v80 has a release configuration so far, and the other corners stand in
signoff/pending.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool the project needs and does not
contain. It re-simulates the written Liberty, and its last line is the verdict.
`signoff run signoff/whetau.toml` judges the CI sample and `signoff run signoff/whetau-release.toml`
the release at tt_025C_1v80. Each configuration lists exactly the cells of the Liberty its run
writes. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed stands in signoff/pending with its reason.

signoff/whetau.limits.toml (tt_025C_1v80) and signoff/whetau-corners.limits.toml (ss_100C_1v60 and
ff_n40C_1v95) are locked copies of the specification's limits and must not be edited. They hold no
paths, so each configuration gives its corners' `lib`.

## How a run flows

`bin/whetau characterise` first checks everything it can without simulating: the options and
their values, the cell and step lists, the output folder, the model file and the units of the
kit's Liberty header. It then reads the kit header and index values, extracts each cell's netlist
with Magic, and fills the deck templates of decks/ into one job per table row. The jobs run in a
pool of ngspice processes, one thread each, in run folders under build/run. A job's figures are
read from its log, and any error or warning line fails the job. Results are cached in
build/cache (or the folder that -cache names), so an unchanged job is never simulated twice. A
passed job's deck and log are deleted as it finishes. When every job has passed, the -out folder
is made, the Liberty and its report are written and the run folder is removed, so a refused or
failed run leaves no -out folder. When a job fails, nothing is written, and the decks and logs of
the failed jobs stay in the run folder that the message names, listed in its failed.txt, and no
later run removes that folder. A run that was interrupted or killed leaves its folder (a Tcl
script cannot catch the signal), and the next run removes it once that process has ended.

## Command line

    bin/whetau characterise -corner tt_025C_1v80 -cells {dfxtp_2} -jobs 2 \
        -netlist extracted|kit -options {reltol=1e-3} -models FILE -out DIR -cache DIR -grids committed \
        -offgrid both|main

| option | meaning | default |
|---|---|---|
| -corner | corner name | tt_025C_1v80 |
| -cells | cells of the cell table, short or full names | every cell of cells/sky130_fd_sc_hd.tcl |
| -jobs | ngspice processes at once, one thread each | 2 |
| -netlist | `extracted` (Magic, C-only) or `kit` (the kit's SPICE) | extracted |
| -options | simulator options merged over reltol=1e-4 and method=gear | none |
| -models | the combined model library to expand the corner's section from | the kit's libs.tech/combined/sky130.lib.spice |
| -out | folder for the Liberty and its report | build/lib/CORNER |
| -steps | any of constraint, delay, capacitance, offgrid (which needs constraint) | all four |
| -cache | folder of the result cache | build/cache |
| -grids | constraint grids: `committed` (cells/sky130_fd_sc_hd.grids), `kit` (the kit's 3x3) or `candidates` | committed |
| -offgrid | the off-grid check's points: `both` diagonals of each table's intervals, or the `main` diagonal and the two corners of the cross diagonal | both |

A study may set only the options below, because ngspice ignores an option name it does not know
without a word. A job whose log reports an option that ngspice did not take fails.

| option | value |
|---|---|
| reltol | positive number below 1 |
| abstol, vntol, chgtol, trtol, gmin | positive number |
| method | gear or trap |
| maxord | 1 to 6 with gear, 1 or 2 with trap |
| tmax | the templates' maximum time step, with a SPICE suffix (0.5p) |

An empty -cells or -steps list fails. A run with only some of the steps must name its own -out,
so that a partial Liberty never replaces the full one in build/lib.

Every arc is a change arc, on which the output must move (Q captures, GCLK pulses), or a still arc,
on which it must stay where it is (edfxtp_1 DE falling before the clock and rising after it,
dlclkp_2 GATE falling before CLK and rising after it, and the latch hold). The cell table marks
each, and the stimulus is derived from the cell's Liberty function, which must agree. A change arc's
value is its pushout boundary: clock-to-Q (latch D to Q, CLK to GCLK) at most 1.1 times its value at
the window's loose end, with the output never leaving 10% of the rail once inside it. Setup and hold
are searched with the output loaded by the first load index of the delay tables (0.5 fF), and the
written constraint tables hold for that load. A still arc's value is its disturbance boundary, where
the output moves by at most 10% of the swing. Where a pin is searched under several side states or
storing vectors, the larger value is written at each point.

Setup and hold are searched inside the deck, one job a table row, so the models load once for every
point of the row. Each transient stores the state first and starts the arc's first edge, of
whichever pin moves first, a fixed time after the last storing edge (0.68 ns, and 2.18 ns for
sdfxtp_1 and edfxtp_1, whose hold boundaries settle more slowly), and it ends 0.6 ns after the
related pin's ramp (doc/timeline.md). A flop stores through its next_state, with the fewest inputs
moved from the arc's levels, once for each level of the constrained pin that allows it. Every arc of
sdfxtp_1 is so stored once in each mode, because a node of the scan mux floats in functional mode
and keeps the charge of the last scan write, which moves the SCE hold boundary. Each point is
bracketed between the window's loose end, which must pass, and a tight end, which must fail. The
pushout boundary is found by a secant search on a transformed clock-to-Q, and the pass-fail boundary
by extending that clock-to-Q to the point where it grows without bound. A still arc follows the
logarithm of its disturbance where it grows smoothly and is bisected where it does not.

A row after the first waits for the row before it, and each point starts from a narrow bracket
predicted from its neighbours in the row and in the column. A row with one neighbour takes the
step from a partner row: the same arc of a sibling cell named in the cell table where that cell
is in the run (dfxtp_2 for every D table of dfrtp_4 and for the D setup tables of sdfxtp_1 and
edfxtp_1), or else, for a hold table, the setup table of the same edge with its sign turned. The pass-fail search starts from the pushout
value less the gap its neighbours had where the passing runs give no line to extend. Every
bracket end is simulated. A bracket that does not hold falls back to the window, and the report
counts every such fallback with the transients per point by place in the table and the pool's
busy share.

Progress is printed as jobs done, cached and failed out of the total. A cache entry is keyed by
the deck text, the ngspice version and the content of every model file the deck reaches. It ends
in a sha256 digest of its own figure lines, which is checked on every read, and an entry that
fails the check is removed, reported and simulated again.

## Constraint grids and the off-grid check

Every constraint table keeps the kit's index values (0.01, 0.5 and 1.5 ns on both axes) and gains
values where lookup between the kit's values would be too far off. A run on the candidate grid
(0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17 and 1.5 ns) gives each table's values, per
side state where a pin is searched under several, each the larger over its storing vectors.
`bin/whetau grids` models each table from it: shape-preserving cubics through each side state's
values, first along index_2 and then along index_1, and the larger over the side states, as the
table is written. It then picks, per table, the fewest of the run's values whose bilinear lookup
lies within 2 ps of the model at every point of a lattice a quarter of the run's intervals apart
and at the middle of every cell of the grid. Where none does, it adds values from that lattice one
at a time, and then drops each that is not needed. The grids are committed in
cells/sky130_fd_sc_hd.grids, whose header names the runs they were chosen from and gives each
table's largest model error. The Liberty writes each table with its own index values.

The off-grid step checks every written constraint table against direct searches, with the same
deck and 0.5 ps resolution, at the midpoints of the intervals of both axes paired along the two
diagonals of the table, which put a point inside every interval of each axis. Each search starts
from a bracket 10 ps either side of bilinear lookup of its side state's table, runs both ends,
and falls back to the whole window where the bracket does not hold, so the value is the search's
own. The bound is 3 ps between bilinear lookup of the written table and the direct value. The
report gives the worst point of every table and of every arc class. A table that misses is left
out of the written Liberty and listed in the report with its error. The CI sample checks the main
diagonal and the two corners of the cross diagonal (`-offgrid main`, still every interval of both
axes), and tests/offgrid_run.test fails CI on any miss in the sample's 8 tables. `make release`
checks both diagonals of every table of the six cells and writes the figures into its record.
Its flop design is timed with the left-out tables named, so OpenSTA must find those checks
without a constraint, and its summary says which checks they are.

## Regeneration time constant and MTBF

`bin/whetau tau` measures a storage loop of the cell table after Comparator Metastability
Analysis, section 1, on the master loop of a flop, with the flop's other inputs at the side
levels of its D arc (RESET_B high, SCE and SCD low, DE high). CI measures dfxtp_2 and the release
the four flops. The slave loop has a balance and e-fold job of its own (lib/whetau/slave.tcl, a
250 ps capture pulse) but no offsets yet, and the single loops of dlxtp_1 and dlclkp_2 stand in
signoff/pending. Each data edge (D rising, D falling) has two
sides: on the early side the data edge comes before balance and the new value is captured, on
the late side it comes after and the old value is kept. The stored Q is chosen so that Q moves
on both, so each of the four stimuli has its own balance.

| job | what the deck does | figures |
|---|---|---|
| balance | bisects the data edge against the capture edge until the bracket is below 1e-16 s, then runs a pair 1 fs either side of the balance | balance and bracket ends at 17 digits, tau_efold (half the difference of the pair's loop differentials, 10 mV to 27.18 mV) |
| offsets | clock-to-Q at nine offsets from 1e-15 to 1e-11 s on its side | t(d), CLK 50% to Q 50% |
| playback | clock-to-Q at four held-out offsets: the knee and midpoints between fit points | t(d) |

Each side is fitted with t(d) = t_n + tau ln(1 + T0/d), all three free, and the fit is claimed
for the offsets it was made on. Playback must lie within 5% or 2 ps of the fit, whichever is
larger, at every held-out offset. This is an accuracy gate, and a miss fails the run. tau_fit must
lie within 10% of tau_efold. A side that misses this leaves its data edge out of the summary
and is named in the report, and its row stands in signoff/pending. The template's 2 ps step
holds tau_efold within 1% of a run at 0.5 ps (doc/convergence.md).

    bin/whetau tau -corner tt_025C_1v80 -cells {dfxtp_2} -loops {master} -jobs 2 -cache DIR -out DIR
    bin/whetau mtbf -summary FILE -settle S -fclk HZ -fdata HZ ?-duty D? ?-cells {LIST}? ?-years Y?

`whetau tau` writes OUT/whetau_CORNER.summary, one row per cell, loop and data edge (tau_efold,
tau_fit, t_n, T0 and each side's figures), and OUT/whetau_CORNER.tau.report with each side's fit,
gates, transients and ngspice seconds. `whetau mtbf` reads the summary. The window is
T_W = T0(early) + T0(late), tau the larger fitted value, and
MTBF = exp(S / tau) / (T_W f_clk f_data) after the metastability lecture (slide "Failure of
synchronization"). S is counted from the later side's t_n, and the time from the clock edge at
which it ends is printed with every MTBF and needed S. CLK falls at D / f_clk (`-duty D`, default
0.5). Settling up to that time counts over the master's tau_fit, and settling after it over the
tau_fit of the slave row of the same cell and data edge, so the exponent is the sum of the two
phases' parts. A settle past CLK falling is refused for a flop whose slave row is not in the
summary. `make bench-tau` runs the dfxtp_2 master loop on an empty cache and prints its
transients and core-seconds.

## Layout

| path | contents |
|---|---|
| bin/whetau | command line |
| lib/whetau/ | Tcl package, one file per step |
| cells/ | cell table and the committed constraint grids |
| decks/ | SPICE templates and the control-language fragments they share with the tests |
| extract/ | Magic extraction script |
| synth/ | the flop design of every cell (flops.sv), the sample design (sample.sv), the Yosys script and the mapping check |
| sta/ | OpenSTA script and the setup and hold check of a mapped design |
| signoff/ | sign-off configurations of the sample and the release, locked limits, pending list |
| liberty/ | release Liberty per corner, copied by `make liberty` |
| tests/ | tcltest files, release/ (tests of the release Liberty), cases/ (our inputs), faults/ (planted bugs) |
| doc/ | design review table, results, release records per corner (release/), convergence and timeline reports |
