SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: netlists captable test scripts-test signoff typ clean

netlists:
	tclsh scripts/netlist.tcl

captable:
	tclsh scripts/captable.tcl

scripts-test:
	tclsh tests/run.tcl

signoff: netlists
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: scripts-test signoff

typ: netlists
	$(SIGNOFF) sim signoff/mazelin.toml filter --corner tt
	tclsh scripts/plot_filter.tcl build/signoff/mazelin.sim.filter/spec/filter/tt build/typ/filter_tt.png

clean:
	rm -rf build
