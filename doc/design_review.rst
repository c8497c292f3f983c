Design review findings
======================

The design was reviewed before it was built, and a second review added four cases. A reading of the
split into a CI sample and a release run added five, the work on the cost of a constraint point
three and the refined grids two more. The third review of the plan added seven, its probe of the
off-grid check one, and a search of the scan input with D high one. Each finding below names the
test or run that covers it in this repository. A finding whose part is not built yet says so, and
its pending row in signoff/pending keeps it open.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - ngspice exits 0 after a failed ``meas`` and after ``no such vector``, so a job read only
       by its exit code passes with a missing figure.
     - high
     - Templates name the measures that may fail; any other ``Error:`` or ``Warning`` line, and
       any line that reports an option ngspice did not take, fails the job; a sentinel is never
       reported.
     - tests/pool.test ``pool-wrong-net``, ``pool-measure-not-may-fail``,
       ``parse-option-not-taken``, ``pool-option-not-taken``;
       tests/constraint_runs.test ``constraint-wrong-net``,
       ``constraint-tight-end-measure-fails``
   * - 2
     - Still arcs (edfxtp_1 DE, dlclkp_2 GATE, latch hold) have no clock-to-Q at the loose end,
       so every bracket fails.
     - high
     - Change and still arcs in the cell table, checked against the cell's function; still arcs
       use the 10% disturbance criterion and are bisected.
     - tests/constraint_kinds.test ``constraint-still-*`` (each still arc at the first grid
       point against direct runs 1 ps either side of the written value); tests/constraint.test
       ``stimulus-*``, ``criteria-still-*``; tests/search.test ``search-still``
   * - 3
     - The late side of balance moves with the stored value, and single-loop cells move no
       output on the late side.
     - high
     - A balance per stimulus; single-loop cells timed on their loop nets.
     - The four balance jobs of each loop (tests/tau.test ``tau-jobs-graph``), each offsets run
       judged on its own side's value (``tau-times``, ``tau-times-wrong-side``) in the dfxtp_2
       run of ``make tau`` in CI, where the four balances at tt lie between -34.5 and -98.0 ps
       (doc/results.md). The single-loop cells are not built yet (``release:tau:balance-efold``).
   * - 4
     - ``$&`` passes six significant digits, so offsets below about 1e-14 s are lost.
     - high
     - Times enter as 17-digit literals and every PWL corner is a double computed in the deck
       and passed by ``alter`` as a vector.
     - tests/constraint.test ``constraint-offset-1e-16``; tests/constraint_runs.test
       ``constraint-bracket-direct-runs``
   * - 5
     - The kit's 3x3 grid cannot meet 3 ps off the grid (20 to 36 ps in the last interval).
     - high
     - Six index values per axis, dropped only where the midpoint check allows.
     - Not built yet. Pending rows ``release:acceptance:grid-refinement`` and
       ``release:acceptance:offgrid-3ps``.
   * - 6
     - The default time step moves the pass-fail boundary by 2.3 ps.
     - high
     - The template's step comes from a convergence run.
     - doc/convergence.md (``make convergence``, dfxtp_2); tests/convergence.test
       ``convergence-step-*`` (dfxtp_2 and one arc of each new kind: latch D to Q, clock gate
       pulse, still arc)
   * - 7
     - The constraint budget was four times too low for three corners in CI.
     - high
     - A CI sample of cells at tt, and every cell and corner by ``make release``
       (findings 20 and 21). Secant search on a transformed clock-to-Q, warm brackets from the
       row and column neighbours, and rows that wait for the row before.
     - CI time, transients per point and the pool's busy share in doc/results.md, from
       ``make bench`` and the characterisation report; tests/search.test (search fragments on
       analytic curves); tests/constraint_runs.test ``constraint-committed-*`` (values before
       the rework) and ``constraint-warm-fallback*``. The ss and ff release is pending
       (``release:corners:*``).
   * - 8
     - A one-tau fit with t_n fixed misses the knee by 11.2 ps against an 11.0 ps bound.
     - medium
     - t_n, tau and T0 fitted together, claimed range stated, playback at the knee.
     - tests/resolution.test ``fit-recovers-*``, ``heldout-knee``, ``playback-five-percent`` and
       ``playback-two-ps``; tests/tau.test ``tau-side-playback-miss`` and ``tau-write-miss``; the
       playback gate of ``make tau`` on dfxtp_2 master in CI (worst 1.17% at tt). Other loops
       are pending (``release:tau:fit-playback``).
   * - 9
     - A hash memo keyed by path alone hides a model file changed under the same path.
     - medium
     - sha256sum, memo by path, size and time, and each characterisation in a fresh process.
     - tests/cache_fault.test ``cache-fault-model-change``; tests/cache.test
       ``key-include-change``, ``fault-key-without-models``; the [[fault]]
       ``cache_key_without_models`` in signoff/whetau.toml
   * - 10
     - Two runs share a worker folder, and one run caches the other's figures.
     - high
     - A folder per run and worker, and a job nonce echoed by the deck and matched before caching.
     - tests/pool.test ``pool-concurrent``, ``pool-nonce-mismatch``
   * - 11
     - ``-options`` replaced the default set, so two option studies made the same deck.
     - medium
     - Options merge over the defaults; summaries start with their conditions; drift exits 2
       on mismatched conditions.
     - tests/deck.test ``options-merge-reltol``, ``options-merge-method``,
       ``options-studies-differ``. Summaries and drift are not built yet
       (``release:drift:summary``, ``release:drift:command``).
   * - 12
     - A 3 ps floor hides tau moves that cut MTBF by orders of magnitude.
     - medium
     - Tau moves at 5% with no floor; setup and hold at the larger of 3 ps and 5%.
     - Not built yet. Pending row ``release:drift:command``.

Second review
-------------

These cases were found by reading the design. The rule each case sets is written into the
pending row of its part until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 46 50

   * - #
     - Case
     - Status
   * - 1
     - Only master loops are measured, so a slower slave loop shows no drift, and MTBF counts
       the settling of both clock phases against the master's tau.
     - Each slave loop gets its own e-fold time with CLK low, its summary rows and its own phase
       in the MTBF. Built so far: the balance and e-fold job of the dfxtp_2 slave on a 250 ps
       capture pulse (tests/slave.test, with the log slope of the slave's resolution against
       tau_efold) and the MTBF by phase (tests/mtbf.test ``phases-issue-case``,
       ``phases-unequal``, ``slave-phase``). Its offsets, fit and summary rows are pending
       (``release:tau:slave-loops``).
   * - 2
     - T_W adds the T0 of two fits whose t_n differ, while S is counted from one t_n, so the
       MTBF can be several times too long.
     - S is counted from the later t_n after the clock edge, and that time is printed with every
       MTBF and needed S (tests/mtbf.test ``later-t_n-both-orders``, ``settle-from-later-t_n``
       and ``command-table``).
   * - 3
     - A drift study writes the product Liberty path, and two studies at one corner read each
       other's Liberty.
     - Partly handled: ``characterise`` takes ``-out``, and the Liberty is written under a
       temporary name and renamed. Drift is not built yet and must write under its own
       build/run/RUN folder. Pending row ``release:drift:run-folders``.
   * - 4
     - The clock gate's hold accepts a GCLK pulse that dips in mid-pulse, because pushout and
       the end value both pass.
     - Built. On every change arc the output, once within 10% of the rail, must stay there to
       the end of the run, as part of the pushout criterion, so the larger boundary is written.
       tests/constraint_kinds.test ``constraint-clock-gate-pulse`` (a direct run 1 ps looser
       than the written GATE hold shows no dip); tests/constraint.test
       ``criteria-dip-*``. No dip was seen in probe sweeps of the GATE hold fall at slews of 0.01
       and 1.5 ns, which were not committed, so the criterion has not yet moved a written value.

CI sample and release run
-------------------------

These cases came from a reading of the split of the work into a CI sample and a release run,
with the cost figures measured at 9dfd285. The first rested on a misreading and needed no change.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - A sample configuration that includes a locked file of three corners would need a
       Liberty of the sample's cells at every corner.
     - none
     - The lock has two files, whetau.limits.toml (tt) and whetau-corners.limits.toml (ss, ff),
       with no paths, and each configuration gives its corners' ``lib``.
     - The lock item of ``signoff run signoff/whetau.toml`` in ``.ci/run`` and of
       ``signoff run signoff/whetau-release.toml`` in ``make release`` (doc/release/tt_025C_1v80.md).
   * - 18
     - A ``[[rebuilt]]`` check fails the first release and every deliberate change, and a
       later study written to build/lib would be copied as the release.
     - high
     - No ``[[rebuilt]]``. The release writes build/release/CORNER only, and ``make liberty``
       copies a corner only after its own release sign-off ended PASS or OPEN, and only while
       the Liberty is the one that was signed off.
     - tests/release_command.test ``liberty-*`` (missing, failed, partial, garbled and
       unreadable reports, a changed Liberty, a missing record) and
       ``folders-main-after-sample``; the release run in doc/release/tt_025C_1v80.md. Two clean releases on
       empty caches, at 247062c and 0abff4e, wrote byte-identical Liberty files
       (doc/results.md). Judging a re-run by drift against the committed baseline waits for the
       drift watch (``release:drift:baselines``).
   * - 19
     - Faults marked release are planted nowhere until the cut, which itself needs an empty
       pending list.
     - medium
     - Every fault is listed unmarked in both configurations.
     - The ``cache_key_without_models`` fault of signoff/whetau.toml and
       signoff/whetau-release.toml, caught in both sign-off runs. The three drift faults are
       pending (``release:faults:*``).
   * - 20
     - Three cells on refined grids with off-grid searches, delays and a drift fault do not fit
       45 minutes on 2 cores at 13.6 core-seconds a point.
     - high
     - The sample is dfxtp_2 and dlclkp_2 on the committed grids. With dlxtp_1 as well, CI
       took 2960 s on 2 cores at 526257c, so the latch is judged by ``make release`` only, and
       CI searches its first grid point in decks of its own.
     - The CI time on 2 and 8 cores and the sample's ``make bench`` figures in
       doc/results.md, each with its run; tests/release_command.test ``cells-sample``.
   * - 21
     - Six cells on refined grids at three corners take 3.1 hours on 8 cores and 10.2 hours on
       2, and the cache is lost with the work tree.
     - high
     - The release runs per corner group, each signed off on its own, and ``-cache DIR`` keeps
       the cache outside the work tree.
     - tests/cache.test ``store-dir-given``; tests/command.test ``characterise-cache-file``;
       the run time with its cores in doc/release/tt_025C_1v80.md. The 90-minute budget on 2 cores waits for
       the cost goal of the constraint point.

Cost of a constraint point
--------------------------

These cases came up while the timeline of the constraint runs and the bracket predictions were
changed to cut the cost of a point.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - With the arc's first edge 0.43 ns after the last storing edge at every offset, the
       dfxtp_2 hold rise boundary at CLK and D slews of 0.5 ns came out at -63.91 ps against
       -64.42 ps with the arc 0.75 ns later, 0.5 ps off and past the guard points' bound, and
       the hold boundaries of sdfxtp_1 and edfxtp_1 at the first grid point 8 ps off. The old
       timeline had hidden this by starting most runs later.
     - high
     - The arc starts 0.68 ns after the last storing edge, and 2.18 ns for sdfxtp_1 and
       edfxtp_1 (``ready`` in the cell table). Against runs 3 ns later, every arc of the six
       cells at the first grid point then lies within 0.47 ps, except two hold fall arcs of
       sdfxtp_1 at 0.52 and 0.53 ps. Over the sample's whole grid one point of 108 moves by
       more than 0.5 ps: the dfxtp_2 hold fall at a D slew of 1.5 ns, by 1.36 ps, and the same
       point of dfrtp_4 by 2.0 ps. These boundaries still move by about 0.1 to 0.2 ps a ns of
       stored time, through nodes that settle slowly, and no run here followed them to their
       end. The dfxtp_2 point is a listed miss (tests/misses).
     - tests/constraint_runs.test ``constraint-committed-*`` (the guard points); the
       ``timeline-*-later`` cases of tests/timeline.test, which probe the written value 1 ps
       either side with the arc 0.5 ns later, and its ``timeline-settled-*`` cases;
       ``ready-*`` of tests/constraint.test; the start-of-arc table of doc/timeline.md (every
       arc of the six cells).
   * - 23
     - A shorter tail cuts every transient, but a run that ends before the output settles
       judges pass-fail and the dip too early.
     - medium
     - The tail stays 0.6 ns after the related pin's ramp.
     - The tail table of doc/timeline.md (0.3, 0.4, 0.6 and 1.2 ns on the sample's 12 arcs at
       two slews) and the ``timeline-*-longer`` cases of tests/timeline.test, which probe the
       written value 1 ps either side with the tail doubled.
   * - 24
     - A prediction from another table can be far off and cost more runs than it saves. The
       rise and fall tables of one arc moved by 55 to 260 ps apart along their first rows (bench
       at 54f53c8), and the first-row steps of the sdfxtp_1 D hold rise table lay 32 and 45 ps
       from those of dfxtp_2, against 9 and 34 ps from its own setup table (release Liberty of
       0abff4e).
     - medium
     - The other edge is not used. A hold table follows the setup table of its own edge, a
       sibling given for its steps only (sdfxtp_1, edfxtp_1) serves the setup tables, and
       dfrtp_4 follows dfxtp_2 in every table. Each prediction is a bracket whose ends are
       simulated, and a miss falls back to the window and is counted.
     - tests/search.test ``search-partner-*`` (a prediction that holds, and ones that miss on
       the tight and the loose side, on analytic curves) and ``search-gap-*``;
       tests/constraint.test ``jobs-mirror``, ``jobs-sibling*`` and ``partner-*``; the
       fallbacks of the bench and the release in doc/results.md.
   * - 25
     - The planned six values per axis (0.01, 0.255, 0.5, 0.83, 1.17 and 1.5 ns) do not hold
       3 ps in the first interval. On that grid, 34 of the 36 tables of the six cells missed at
       the midpoint 0.1325 ns, by up to 12.56 ps (sdfxtp_1 SCE setup fall), while the last
       intervals held within 1.89 ps. The constraints bend most at the fastest slews, where
       halving the interval cut the error only about threefold.
     - high
     - The candidate grid halves the first interval three times (0.040625, 0.07125 and 0.1325
       ns). Each table keeps the fewest candidate values whose lookup lies within 1.5 ps of every
       value it leaves out, chosen from a run on the whole candidate grid and committed in
       cells/sky130_fd_sc_hd.grids. A table no run has chosen for keeps the whole grid.
     - The off-grid check of every written table (tests/offgrid_run.test in CI, doc/release/tt_025C_1v80.md
       in the release); tests/grids.test; the runs in doc/results.md, section Constraint grids.
   * - 26
     - A stimulus whose corners lie a whole number of 2 ps steps apart makes ngspice stop
       2e-22 s short of the later corner and abort with 'Timestep too small'. All seven setup
       rows at a related-pin slew of 1.335 ns failed so at the window's loose end.
     - high
     - Each corner of the constraint stimulus is moved by its own multiple of 0.1 fs, with both
       ramps' midpoints moved alike, so the offset between the two edges stays exact. The seven
       decks, run again with their corners moved by other multiples of 0.1 fs, all ran, and
       their values moved by less than 0.001 ps.
     - tests/constraint.test ``constraint-offset-1e-16``; the off-grid searches of CI and the
       release at the related-pin slew 1.335 ns.

Third review
------------

A third review of the plan worked cases through with ngspice runs at ff and tt and with the
kit's tables, and a code read and bad-input probe of the build at 2ad498e added more. Findings
27 to 32 belong to parts that are not built yet. Each stands in signoff/pending under the part
named in its last column, which covers it when that part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Every job fails at ss and ff. A DC point of dlclkp_2 at ff_n40C_1v95 prints ten lines
       ``Warning: Eta0 = -0.0261666 is negative.``, as the kit's own ``.lib ... ss`` does, and a
       job fails on any ``Warning:`` line.
     - high
     - That one BSIM4 parameter warning, matched exactly, is accepted and its count kept in the
       run conditions of the summary. Any other warning still fails the job.
     - The release at three corners (``release:corners:ss_100C_1v60``,
       ``release:corners:ff_n40C_1v95``): one job per cell completing at ss and at ff, and a
       deck with another warning that must fail.
   * - 28
     - The release budget cannot hold at tt. 36 tables at 58 points, the off-grid searches, two
       studies on the kit grid, tau of ten loops and delays make about 14,000 core-seconds, 116
       minutes on 2 cores against 90. Scaling the tt tables by the first point's ratio misses
       the kit's ff tables by a median of 159 ps, so it saves nothing.
     - high
     - The release budget is two hours a corner on 2 cores at tt and ff, ss in proportion to its
       transients. The studies are their own run, each corner's candidate run is its own step
       with its cost recorded, and the ratio prediction is dropped.
     - The release at three corners (``release:cost:release-budget``): the release and study
       times per corner in their records.
   * - 29
     - ngspice prints ``echo b = $&b`` with six digits, so a balance time passed from one job to
       the next lies anywhere within 5e-16 s, and the 1e-15 s offset lands 0.5e-15 to 1.5e-15 s
       from balance. Clock-to-Q there came out 500.8 to 545.5 ps against 517.3 ps.
     - high
     - Times that leave a deck (balance, bracket ends) are printed at 17 digits.
     - tests/balance.test ``balance-readback`` (a balance printed by one job and placed by the
       next resolves 1e-17 s) and ``balance-deck-literals``; tests/tau.test ``tau-deck-sides``
       (offsets decks carry the balance at 17 digits).
   * - 30
     - One tt baseline serves the three-cell CI sample and the six-cell release, so a baseline
       renewed in CI drops 24 tables and 8 loops, and one renewed by a release cannot be renewed
       by a landing.
     - medium
     - A sample baseline renewed in the commit that moves a figure, and a release baseline per
       corner renewed by the release with the moved rows named. Drift exits 2 only for a row of
       its own scope without a baseline.
     - The drift watch (``release:drift:baselines``): drift tests on both scopes.
   * - 31
     - The ss candidate grid (tt candidates with 3.33 and 4.17 ns) leaves out the kit's 2.5 and
       5.0 ns and a gap from 1.5 to 2.5 ns. A quadratic through the kit's ss dfrtp_4 hold fall
       row gives 7.9 ps at the middle of that gap.
     - medium
     - The ss candidates are 0.01, 0.040625, 0.07125, 0.1325, 0.255, 0.5, 0.83, 1.17, 1.5,
       2.0, 2.5, 3.33, 4.17 and 5.0 ns, and the release's off-grid check also tests the middle
       of each table's widest interval on both axes.
     - The release at three corners (``release:corners:ss_100C_1v60``): the off-grid record of
       each corner.
   * - 32
     - Grids serve tt alone. ``bin/whetau characterise -corner ss_100C_1v60 -cells dfxtp_2
       -steps constraint`` fails, because the one grids file has no corner and leaves out the ss
       kit's 2.5 and 5.0 ns, and a grids run at another corner would overwrite tt's lines.
     - high
     - The grids file holds a corner on each line, the candidates come from the corner's kit
       values, and ``whetau grids`` refuses a report of another corner.
     - The release at three corners (``release:corners:ss_100C_1v60``,
       ``release:corners:ff_n40C_1v95``): the per-corner grid tests.
   * - 33
     - The release record was one file, doc/release.md, rewritten whole by every run before its
       failure check. A release of ss and ff would delete the tt section that documents the
       committed tt Liberty, and a run that fails at sign-off would overwrite the last good
       record.
     - medium
     - One record per corner, build/release/CORNER/release.md, written after the run's verdict
       and copied to doc/release/CORNER.md by ``make liberty`` with its Liberty, once every
       corner named has passed the copy checks.
     - tests/release_command.test ``liberty-all-checked-first`` and ``liberty-command-writes``
       (every corner checked before any file is written, and each record beside its Liberty),
       ``liberty-no-document`` and ``liberty-document-changed`` (a record not of the run is
       refused), ``document-failed`` (a failed run's record says so) and ``liberty-run-failed``
       (such a run is not copied). The record of the release at 368cf3d moved to
       doc/release/tt_025C_1v80.md.

Off-grid check inside every interval
------------------------------------

This case came from the plan's review (finding 34): a held-back probe of the committed
liberty/tt_025C_1v80 at off-grid slews inside the inner intervals of both axes.

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - The off-grid check searched only the midpoints of the first and last intervals of each
       axis, and the chooser judged a grid only at the candidate values it left out, so neither
       saw inside the interval from 0.255 to 0.5 ns. The probe found 23 of 900 direct searches
       more than 3 ps from bilinear lookup, worst 6.62 ps (sdfxtp_1 SCE setup rise), in 8 of 36
       tables, most of them written as the larger of two side states, whose surface has a
       crease where the side states cross.
     - high
     - The check searches the interval midpoints along both diagonals of each table, which put
       a point inside every interval of both axes and hold the four corner pairs of the earlier
       check; CI takes the main diagonal and those corners. Each direct search starts from a
       bracket 10 ps either side of lookup of its side state's table, both ends run, and falls
       back to the whole window where it does not hold. The chooser models each table from a
       run that holds the kit's values, by shape-preserving cubics through each side state's
       values and the larger over the side states, and judges a grid at every point of a lattice
       a quarter of the run's intervals apart and at the middle of every cell of the grid; it
       adds values from that lattice until lookup lies within 2 ps of the model everywhere. The
       release cells' 24 tables are chosen the same way. A table that still misses is left out
       of the Liberty, and the release's flop design then expects its check without a
       constraint and names it.
     - tests/offgrid.test ``offgrid-pairs-*`` and ``offgrid-points-*`` (worked lists for 3, 6
       and 9 values, and a point in every interval for 2 to 10 values), ``offgrid-crease-found``
       and the bound, worst-point and failed-input cases on the new point list;
       tests/grids.test ``grids-pchip-*``, ``grids-model-larger``, ``grids-choose-*``,
       ``grids-judge-worst-*`` and ``grids-crease-chosen``; tests/offgrid_run.test
       ``offgrid-run-intervals-*`` on the CI sample; tests/sta.test ``sta-left-out-*``; the
       runs in doc/results.md, section "Constraint grids inside every interval".

Scan input with D high
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - sdfxtp_1 SCD tables were searched with D low only, and with D high were up to 18.8 ps
       optimistic.
     - high
     - SCD is searched under SCE=1 with D low and high, and the larger is written.
     - tests/scan_data_level.test, the release at 60a8f25.

Scan-mode storing
-----------------

.. list-table::
   :header-rows: 1
   :widths: 4 28 6 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - sdfxtp_1 SCE hold rise was 4.3 ps optimistic after a scan-mode write, which was never
       simulated.
     - high
     - Each arc is also stored through its pin's other level, and the larger is written.
     - tests/scan_mode_store.test, the release at 1a47b06.
