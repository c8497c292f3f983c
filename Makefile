JOBS ?= $(shell nproc)
CELLS ?= dfxtp_2
CORNER ?= tt_025C_1v80

.PHONY: characterise test signoff convergence

characterise:
	tclsh bin/whetau characterise -corner $(CORNER) -cells "$(CELLS)" -jobs $(JOBS)

test:
	tclsh tests/all.tcl

signoff:
	signoff run signoff/whetau.toml

convergence:
	tclsh doc/convergence.tcl -jobs $(JOBS) > doc/convergence.md.tmp && mv doc/convergence.md.tmp doc/convergence.md
