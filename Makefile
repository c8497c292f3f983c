JOBS ?= $(shell nproc)
CELLS ?= dfxtp_2 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_2
CORNER ?= tt_025C_1v80
CORNERS ?= tt_025C_1v80
CACHE ?= build/cache
OFFGRID ?= both

# An empty CACHE would leave -cache without its value and shift the options after it, so it is
# refused here by name. The quotes keep a folder name with a space in one word.
CACHE_OPTION = -cache "$(if $(strip $(CACHE)),$(CACHE),$(error CACHE is empty, so -cache would have no folder (leave CACHE out for build/cache)))"

# A flop and the clock gate, characterised on every landing. The latch (dlxtp_1) is judged in the
# release only, since the three cells took 49 minutes of CI on 2 cores against 45.
SAMPLE = dfxtp_2 dlclkp_2

.PHONY: characterise sample test release liberty signoff histograms plots convergence timeline bench tau bench-tau synth sta tables grids grids-check

characterise:
	tclsh bin/whetau characterise -corner $(CORNER) -cells "$(CELLS)" -jobs $(JOBS) $(CACHE_OPTION) -offgrid $(OFFGRID)

# The sample's off-grid check takes the main diagonal of each table's intervals and the two
# corners of the cross diagonal (every interval of both axes), to keep CI within its budget; the
# release takes both diagonals.
sample:
	tclsh bin/whetau characterise -corner tt_025C_1v80 -cells "$(SAMPLE)" -jobs $(JOBS) $(CACHE_OPTION) -out build/sample/tt_025C_1v80 -offgrid main

# The regeneration time constant of dfxtp_2's master loop, which CI measures after the sample and
# writes beside the sample's Liberty.
tau:
	tclsh bin/whetau tau -corner tt_025C_1v80 -cells dfxtp_2 -jobs $(JOBS) $(CACHE_OPTION) -out build/sample/tt_025C_1v80

test: sample tau
	tclsh tests/all.tcl

signoff:
	signoff run signoff/whetau.toml

# Kit histograms of the sample's constraints per arc class, read from the reference CSV that the
# CI sample's sign-off writes and added to the sample's report. make plots also draws them in
# build/plots, with the resolution time against offset of each loop and data edge that make tau
# measured.
REFERENCE = build/signoff/whetau/models/reference.tt_025C_1v80.csv
SAMPLE_REPORT = build/sample/tt_025C_1v80/whetau_tt_025C_1v80.report
TAU_POINTS = build/sample/tt_025C_1v80/whetau_tt_025C_1v80.tau.points

histograms:
	tclsh bin/whetau histograms -reference $(REFERENCE) -report $(SAMPLE_REPORT)

plots:
	tclsh bin/whetau histograms -reference $(REFERENCE) -report $(SAMPLE_REPORT) -plots build/plots -points $(TAU_POINTS)

release:
	tclsh bin/whetau release -corners "$(CORNERS)" -jobs $(JOBS) $(CACHE_OPTION)

liberty:
	tclsh bin/whetau liberty -corners "$(CORNERS)"

tables:
	tclsh doc/tables.tcl build/lib/$(CORNER)/whetau_$(CORNER).report "$(RUN)" > doc/tables.md.tmp && mv doc/tables.md.tmp doc/tables.md

convergence:
	tclsh doc/convergence.tcl -jobs $(JOBS) > doc/convergence.md.tmp && mv doc/convergence.md.tmp doc/convergence.md

timeline:
	tclsh doc/timeline.tcl -jobs $(JOBS) > doc/timeline.md.tmp && mv doc/timeline.md.tmp doc/timeline.md

# The grids of cells/sky130_fd_sc_hd.grids, chosen from runs whose tables hold the kit's values:
# a run of GRID_CELLS on the candidate grid, which writes to build/grids only, and the reports in
# GRID_REPORTS, such as a release whose tables were on the candidate grid. Tables in none of them
# keep the whole candidate grid. make grids-check then runs the off-grid check of GRID_CELLS on
# the committed grids, both diagonals, into build/grids-check.
GRID_CELLS ?= dfxtp_2 dlxtp_1 dlclkp_2
GRID_REPORTS ?=
GRID_LIMIT ?= 2.0
grids:
	tclsh bin/whetau characterise -corner tt_025C_1v80 -cells "$(GRID_CELLS)" -grids candidates -steps constraint -jobs $(JOBS) $(CACHE_OPTION) -out build/grids
	tclsh bin/whetau grids -report "build/grids/whetau_tt_025C_1v80.report $(GRID_REPORTS)" -limit $(GRID_LIMIT)

grids-check:
	tclsh bin/whetau characterise -corner tt_025C_1v80 -cells "$(GRID_CELLS)" -steps "constraint offgrid" -jobs $(JOBS) $(CACHE_OPTION) -out build/grids-check

# A benchmark, not a test: the sample's constraint step on an empty cache of its own.
bench:
	rm -rf build/bench
	tclsh bin/whetau characterise -corner tt_025C_1v80 -cells "$(SAMPLE)" -steps constraint -jobs $(JOBS) -out build/bench -cache build/bench/cache
	@grep -E '^(command|wall seconds|pool|constraint points|warm brackets|transients per point|seconds per constraint|core-seconds)' build/bench/whetau_tt_025C_1v80.report

# The same for tau: dfxtp_2's master loop on an empty cache, with transients and core-seconds per
# loop. A row that misses a gate still has its report written, so the figures are printed before
# the command's status is passed on.
bench-tau:
	rm -rf build/bench-tau
	tclsh bin/whetau tau -corner tt_025C_1v80 -cells dfxtp_2 -jobs $(JOBS) -out build/bench-tau -cache build/bench-tau/cache; \
	status=$$?; grep -E '^(command|wall seconds|pool|loop )' build/bench-tau/whetau_tt_025C_1v80.tau.report; exit $$status

synth:
	tclsh synth/synth.tcl -design flops

sta: synth
	tclsh sta/sta.tcl -design flops -netlist build/synth/flops/whetau_flops.v
