# kispdh build and checks
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
MC_SAMPLES ?= 32

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
SEQUENCER := build/kispdh_sequencer.vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlist typ corners mc test check refresh-case clean

all: build

build: netlist $(SEQUENCER)

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# SEQUENCER FOR D_COSIM
$(SEQUENCER): rtl/kispdh_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# BENCHES
typ: build
	$(SIGNOFF) sim signoff/kispdh.toml channel --corner tt

corners: build
	$(SIGNOFF) run signoff/kispdh.toml --only spec

# mismatch of the peak and test benches at tt, outside CI; a failed sample still reaches the summary
mc: build
	-$(SIGNOFF) sim signoff/kispdh.toml peak --corner tt --samples $(MC_SAMPLES)
	-$(SIGNOFF) sim signoff/kispdh.toml test --corner tt --samples $(MC_SAMPLES)
	$(PYTHON) -m kispdh.mismatch build/signoff/kispdh.sim.peak/spec/peak build/signoff/kispdh.sim.test/spec/test \
	  --output doc/mismatch.rst \
	  --command "signoff sim signoff/kispdh.toml peak --corner tt --samples $(MC_SAMPLES)" \
	  --command "signoff sim signoff/kispdh.toml test --corner tt --samples $(MC_SAMPLES)"

# a pulse timed into a hold refresh, run by hand at tt
refresh-case: build
	$(SIGNOFF) sim signoff/kispdh.toml refresh --corner tt

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: build test
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
