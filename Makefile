# kispdh build and checks
PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
SIGNOFF ?= signoff
MC_SAMPLES ?= 32
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(CELLS)))
SEQUENCER := build/kispdh_sequencer.vvp
MODEL_OSDI := build/model/kispdh_channel.osdi
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# the datasheet and the sweeps plot with matplotlib, which CI does not need
PLOTTING = @$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib

.PHONY: all build netlist layout pdh-layout pdh-pex pictures typ corners mc test check refresh-case datasheet enc-cdet flow logic model sweep clean

all: build

build: netlist layout $(SEQUENCER) $(MODEL_OSDI)

# SCHEMATICS
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) $<
	@test -s $@

# LAYOUT
layout: build/gds/pdh_core.gds

# Magic writes rppd without its EXTBlock marker, which the KLayout step adds.
build/gds/pdh_core.gds: layout/pdh_core.tcl layout/extblock.py
	@mkdir -p $(@D)
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/pdh_core.tcl > build/gds/pdh_core.magic.log 2>&1 </dev/null
	$(KLAYOUT_PYTHON) layout/extblock.py $@

pdh-layout: build/xschem/pdh_core.spice build/gds/pdh_core.gds
	$(SIGNOFF) run signoff/pdh_core.toml --only drc,lvs

# extract the core, then rerun the channel's spec rows
pdh-pex: build/xschem/pdh_core.spice build/gds/pdh_core.gds
	$(SIGNOFF) extract signoff/pdh_core.toml pdh_core
	$(SIGNOFF) run signoff/kispdh.toml --only spec

# PICTURES
# The committed PNGs of the core are made here. The sed step inlines xschem's layer styles, because ImageMagick's
# SVG reader stops on the class references.
pictures: build/gds/pdh_core.gds
	$(KLAYOUT_PYTHON) layout/pdh_core_png.py build/gds/pdh_core.gds doc/pdh_core_layout.png
	@mkdir -p build $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0' --svg --plotfile $(abspath build/pdh_core.svg) -q -x xschem/pdh_core.sch
	sed -e '/<style/,/<\/style>/d' -e '/<rect/d' -e 's/ style="fill:none;"//' \
	  -e 's/ class="l[0-9]*"/ style="fill: #000000; stroke: #000000; stroke-width: 0.25;"/' build/pdh_core.svg \
	  | magick -density 432 -font DejaVu-Sans -background white svg:- -flatten -trim +repage -strip -depth 8 \
	  -colors 32 doc/pdh_core_schematic.png

# SEQUENCER FOR D_COSIM
$(SEQUENCER): rtl/kispdh_sequencer.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# SEQUENCER TESTBENCHES
# self-checking testbench and reset test in Icarus, the logic bench of signoff/kispdh.toml
logic:
	sh tb/run_logic.sh

# VERILOG-A MODEL
$(MODEL_OSDI): model/kispdh_channel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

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

# DATASHEET
# doc/datasheet.md is built from the record in doc/records. RESULTS and RUN record a sign-off run's folder first,
# for example RESULTS=build/signoff/kispdh RUN="signoff run signoff/kispdh.toml on commit 1234abc, 2026-12-21".
datasheet: build/tb/timing.txt
	$(PLOTTING)
	$(PYTHON) -m kispdh.datasheet $(if $(RESULTS),--results $(RESULTS) --run "$(RUN)") $(if $(ENC),--enc $(ENC))

build/tb/timing.txt: rtl/kispdh_sequencer.sv tb/kispdh_sequencer_timing.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o build/tb/timing.vvp $^
	vvp -n build/tb/timing.vvp > $@

# ENC over detector capacitance at tt, for the datasheet's plot. The rows hold at 10 pF, so sign-off's miss at 40 pF
# is printed and does not stop the target.
enc-cdet: build
	-$(SIGNOFF) sim signoff/kispdh.toml enc -j 2 --corner tt --samples 0 --at cdet=2p,5p,10p,20p,40p
	$(MAKE) datasheet ENC=build/signoff/kispdh.sim.enc/spec/values.csv

# SEQUENCER THROUGH ORFS
# The same script as the flow bench, with the work folder in build/flow. The committed picture of the routed block
# is cut down from the flow's own image.
FLOW_IMAGE := build/flow/reports/ihp-sg13g2/kispdh_sequencer/base/final_routing.webp.png

flow:
	flow/run.sh
	magick $(FLOW_IMAGE) -resize 480x480 -colors 32 -strip -depth 8 doc/sequencer_routed.png

# MODEL AND SWEEPS
# The fit of each corner is kept under build/model, because the next signoff sim replaces its run folder.
MODEL_CORNERS := tt ss_cold ff_hot
# events per train at 1, 10, 30 and 100 kHz, each train 20 ms long
SWEEP_EVENTS ?= 20 200 600 2000

model: build
	@status=0; for corner in $(MODEL_CORNERS); do \
	  $(SIGNOFF) sim signoff/kispdh.toml model --corner $$corner || status=1; \
	  $(PYTHON) -m kispdh.model collect $$corner || status=1; \
	done; exit $$status

# a fresh tree fits tt first; make model renews every fit
build/model/%/model_params.json: | build
	$(SIGNOFF) sim signoff/kispdh.toml model --corner $*
	$(PYTHON) -m kispdh.model collect $*

sweep: build/model/tt/model_params.json
	$(PLOTTING)
	$(PYTHON) -m kispdh.sweep --corner tt --rates 1 10 30 100 --events $(SWEEP_EVENTS)

# CHECKS
test:
	$(PYTHON) -m pytest -q tests

check: build test
	@echo "== signoff/pending: rows not met or not built"; cat signoff/pending
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
