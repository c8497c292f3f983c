JOBS ?= $(shell nproc)
CELLS ?= dfxtp_2 dfrtp_4 sdfxtp_1 edfxtp_1 dlxtp_1 dlclkp_2
CORNER ?= tt_025C_1v80

.PHONY: characterise test signoff convergence bench synth sta tables

characterise:
	tclsh bin/whetau characterise -corner $(CORNER) -cells "$(CELLS)" -jobs $(JOBS)

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/whetau.toml

tables:
	tclsh doc/tables.tcl build/lib/$(CORNER)/whetau_$(CORNER).report "$(RUN)" > doc/tables.md.tmp && mv doc/tables.md.tmp doc/tables.md

convergence:
	tclsh doc/convergence.tcl -jobs $(JOBS) > doc/convergence.md.tmp && mv doc/convergence.md.tmp doc/convergence.md

# A benchmark, not a test: the dfxtp_2 constraint step on an empty cache of its own.
bench:
	rm -rf build/bench
	WHETAU_CACHE=$(CURDIR)/build/bench/cache tclsh bin/whetau characterise -corner $(CORNER) -cells dfxtp_2 -steps constraint -jobs $(JOBS) -out build/bench
	@grep -E '^(command|wall seconds|pool|constraint points|warm brackets|seconds per constraint|core-seconds)' build/bench/whetau_$(CORNER).report

synth:
	tclsh synth/synth.tcl

sta: synth
	tclsh sta/sta.tcl -netlist build/synth/whetau_flops.v
