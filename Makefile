# sortapsense: `make` builds the netlists and runs the typical-corner demo (ten 1 mV taps
# after the trim search, with a plot in doc/); `make test` runs what CI runs.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CELLS := ota lna_fb bias bpf diff mult sub idac comp
SCH := $(CELLS:%=xschem/%.sch)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
DEMO := build/signoff/sortapsense.sim.detect/spec/detect/tt

.PHONY: all sch netlists osdi layout demo test unit signoff crossings clean
all: netlists demo

# The leaf schematics are drawn from their device lists (see xschem/draw.py).
sch: $(SCH)
xschem/%.sch: xschem/src/%.cell xschem/draw.py
	$(PYTHON) xschem/draw.py $< $@

# xschem writes each leaf as a subcircuit; it needs a ~/.xschem folder to start.
netlists: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist "$${HOME:-/tmp}/.xschem"
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/netlist $*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# The drawn core's schematic: its level and its three leaves, less the leaves' estimated
# wire and plate loads (ideal capacitors, which the layout holds as drawn parasitics).
CORE_LEAVES := diff mult sub
build/netlist/neo_core.spice: spice/neo_core.spice $(CORE_LEAVES:%=build/netlist/%.spice)
	{ cat spice/neo_core.spice; for leaf in $(CORE_LEAVES); do \
	  sed -E -e 's/^\*\*(\.subckt|\.ends)/\1/' -e '/^\.end$$/d' -e '/^C[^ ]* [^ ]+ [^ ]+ [0-9.]+[a-z]*( m=1)?$$/d' build/netlist/$$leaf.spice; \
	done; } > $@

# The drawn core (layout/neo_core.tcl), written into build/layout.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/neo_core.gds
build/layout/neo_core.gds: layout/neo_core.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/neo_core.tcl </dev/null >build/layout.log 2>&1 || { tail build/layout.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; exit 1; }

# The drawn core as the whole-chip benches simulate it: signoff's extraction with parallel
# units merged and dummies dropped (layout/reduce.py), which takes 40% off a detect run.
build/extracted/neo_core.reduced.spice: build/layout/neo_core.gds layout/reduce.py build/netlist/neo_core.spice
	signoff extract signoff/neo_core.toml neo_core
	$(PYTHON) layout/reduce.py build/extracted/neo_core.spice $@

# The whole-chip benches' step guard (benches/va/stepguard.va), compiled for ngspice.
osdi: build/osdi/stepguard.osdi
build/osdi/%.osdi: benches/va/%.va
	@mkdir -p build/osdi
	openvaf $< -o $@ >/dev/null
	@test -s $@ || { echo "openvaf wrote no $@"; exit 1; }

# The typical demo: the detect bench at tt (trim search, then ten 1 mV taps).
demo: netlists build/extracted/neo_core.reduced.spice osdi
	signoff sim signoff/sortapsense.toml detect --corner tt
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) doc/plot_detect.py $(DEMO)/detect_waves.txt doc/detect_tt.png

# What CI runs: the tests of our own scripts, the drawn schematics against their sources,
# then every configuration in signoff/ whole, and the list of open items.
test: unit netlists signoff
unit: osdi
	$(PYTHON) -m pytest -q tests
signoff: netlists build/netlist/neo_core.spice layout build/extracted/neo_core.reduced.spice osdi
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done
	@echo "--- signoff/pending: what is not met or not built yet ---"; cat signoff/pending

# Outside CI: each block's shortest bench once at the crossed corners (benches/sweeps/
# crossings.toml), every result recorded in doc/crossings.md, failures too. ipsi_dc judges
# sub and comp together; CROSS_JOBS runs go side by side.
CROSS_BENCHES := ota_stb lna_ac headroom bpf_ac diff_ac mult_dc ipsi_dc idac_dc
CROSS_CORNERS := ss_hot_low ff_hot_low ss_cold_high tt_wcs tt_bcs
CROSS_JOBS ?= 4
crossings: netlists build/extracted/neo_core.reduced.spice osdi
	@rm -rf build/crossings && mkdir -p build/crossings
	@for bench in $(CROSS_BENCHES); do for corner in $(CROSS_CORNERS); do echo "$$bench $$corner"; done; done | \
	  xargs -P $(CROSS_JOBS) -n 2 sh -c 'echo "crossings: $$0 at $$1"; \
	    signoff sim benches/sweeps/crossings.toml $$0 --corner $$1 --out build/crossings/run.$$0.$$1 >build/crossings/$$0.$$1.log 2>&1; \
	    echo $$? >build/crossings/$$0.$$1.rc'
	$(PYTHON) doc/crossings.py build/crossings doc/crossings.md "run of $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with uncommitted changes') on $$(date -u +%Y-%m-%d)"

clean:
	rm -rf build
