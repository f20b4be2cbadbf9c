SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CROSSINGS := ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := ota vcm_buffer bias clockgen comparator trim_dac ota_offset powerdown

.PHONY: netlists schematics captable test scripts-test signoff typ crossings clean

netlists:
	tclsh scripts/netlist.tcl

schematics:
	tclsh scripts/schematic.tcl $(basename $(notdir $(wildcard xschem/cells/*.tcl)))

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

# outside CI, one bench of each block at the crossings of the specification's ranges
crossings: netlists
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory $(CROSSING_BENCHES:%=build/crossings/%.txt)
	@cat $(CROSSING_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: FORCE
	@for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim crossings/mazelin_crossings.toml $* --corner $$corner || exit 1; \
	done > $@.part && mv $@.part $@

FORCE:

clean:
	rm -rf build
