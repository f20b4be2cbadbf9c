SIGNOFF ?= signoff
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
INTEGRATORS := $(sort $(patsubst layout/%.tcl,%,$(wildcard layout/integ*.tcl)))

CROSSINGS := ff_hot_low_supply ss_cold_low_passives ff_hot_high_passives
CROSSING_BENCHES := ota vcm_buffer bias clockgen comparator trim_dac ota_offset powerdown

PACKAGES := tcl tcllib gnuplot-nox

.PHONY: packages netlists captable layout layout-plot pex test scripts-test signoff typ model cal datasheet crossings filter-10k filter-duty wakeup-long clean

# the Debian packages that .ci/run installs beside make, each only where it is missing
packages:
	@missing=""; \
	for package in $(PACKAGES); do \
		dpkg-query -W -f='$${Status}' $$package 2>/dev/null | grep -q "install ok installed" || missing="$$missing $$package"; \
	done; \
	if [ -z "$$missing" ]; then echo "packages: $(PACKAGES) installed"; exit 0; fi; \
	if [ "$$(id -u)" -ne 0 ]; then echo "packages: missing$$missing, run make packages as root"; exit 1; fi; \
	echo "packages: installing$$missing"; \
	DEBIAN_FRONTEND=noninteractive apt-get update -qq && \
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends $$missing

netlists:
	tclsh scripts/netlist.tcl

captable:
	tclsh scripts/captable.tcl

layout:
	@mkdir -p build/layout
	@for cell in $(INTEGRATORS); do \
		rm -f build/layout/$$cell.gds; \
		echo "$(MAGIC) layout/$$cell.tcl"; \
		$(MAGIC) layout/$$cell.tcl < /dev/null > build/layout/$$cell.log 2>&1; \
		test -s build/layout/$$cell.gds || { tail -20 build/layout/$$cell.log; echo "layout: no GDS of $$cell written"; exit 1; }; \
	done

# the integrator, its OTA and switch, and its capacitors
build/lvs/%.spice: netlists netlist/%.spice netlist/capacitors.spice
	mkdir -p build/lvs
	cat netlist/$*.spice build/xschem/ota.spice build/xschem/tgate.spice > $@
	sed -n '/^.subckt $*_caps /,/^.ends $*_caps/p' netlist/capacitors.spice >> $@

# Magic's extraction with the fingers of each transistor merged, which the main configuration simulates
build/pex/%.spice: layout build/lvs/%.spice scripts/merge_fingers.tcl
	$(SIGNOFF) extract signoff/$*.toml $*
	@mkdir -p build/pex
	tclsh scripts/merge_fingers.tcl build/extracted/$*.spice $@

layout-plot: layout
	GDS=build/layout/integ5.gds PNG=doc/plots/integ5_layout.png klayout -zz -r scripts/layout_png.py
	GDS="$(INTEGRATORS:%=build/layout/%.gds)" PNG=doc/plots/integrators_layout.png WIDTH=1200 HEIGHT=420 \
		klayout -zz -r scripts/layout_png.py

pex: layout $(INTEGRATORS:%=build/lvs/%.spice)
	@for cell in $(INTEGRATORS); do \
		$(SIGNOFF) run signoff/$$cell.toml --only drc,lvs || exit 1; \
		$(SIGNOFF) extract signoff/$$cell.toml $$cell || exit 1; \
	done

.PHONY: flow

flow:
	tclsh scripts/flow.tcl build/flow

build/flow/mazelin_cal.spice: scripts/flow.tcl rtl/mazelin_cal.sv $(wildcard flow/*)
	tclsh scripts/flow.tcl build/flow

scripts-test:
	tclsh tests/run.tcl

signoff: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice) build/flow/mazelin_cal.spice
	@cat signoff/pending
	@for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: packages scripts-test signoff

typ: packages netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice)
	$(SIGNOFF) sim signoff/mazelin.toml filter --corner tt
	tclsh scripts/plot_filter.tcl build/signoff/mazelin.sim.filter/spec/filter/tt build/typ/filter_tt.png

model: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice)
	$(SIGNOFF) sim signoff/mazelin.toml model --corner tt

cal: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice)
	$(SIGNOFF) sim signoff/mazelin.toml calibration --corner tt
	@for run in build/signoff/mazelin.sim.calibration/spec/calibration/tt_sample_*; do \
		echo "$$(basename $$run): $$(grep -E '^(code|offset_(un)?trimmed_signed_mv) =' $$run/command.log | tr '\n' ' ')"; \
	done

# from the last signoff run of signoff/mazelin.toml
datasheet: packages
	tclsh scripts/datasheet.tcl build/signoff/mazelin

# outside CI, one bench of each block at the crossings of the specification's ranges
crossings: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice) build/flow/mazelin_cal.spice
	@mkdir -p build/crossings
	@$(MAKE) --no-print-directory $(CROSSING_BENCHES:%=build/crossings/%.txt)
	@cat $(CROSSING_BENCHES:%=build/crossings/%.txt)

build/crossings/%.txt: FORCE
	@for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim crossings/mazelin_crossings.toml $* --corner $$corner || exit 1; \
	done > $@.part && mv $@.part $@

FORCE:

# outside CI, the filter with IN through 10 kOhm at every corner
filter-10k: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice)
	@for corner in tt ss_hot ss_cold ff_cold ff_hot; do \
		$(SIGNOFF) sim signoff/mazelin.toml filter --corner $$corner --at source_resistance=10k || exit 1; \
	done

filter-duty: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice)
	@for corner in ss_cold ff_hot; do \
		$(SIGNOFF) sim signoff/mazelin.toml filter --corner $$corner --at duty=0.45,0.55 || exit 1; \
	done

# outside CI, the wake-up deck watching 64 clocks after each release at every corner, then the
# model's impulse response from a kick of each state
wakeup-long: netlists layout $(INTEGRATORS:%=build/lvs/%.spice) $(INTEGRATORS:%=build/pex/%.spice)
	$(SIGNOFF) sim signoff/mazelin.toml wakeup --at window_clocks=64
	tclsh scripts/impulse.tcl build/impulse

clean:
	rm -rf build
