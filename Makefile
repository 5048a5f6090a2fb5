# bsm868 build and checks

CELLS := bsm_reference bsm_regulator bsm_core
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/gds/bsm_core.gds
OSDI := build/model/bsm868.osdi
VENV := build/venv
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module))
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists netlist-compare schematic-pngs gds model rules layout-png venv test check crossings probe-sweep cw-sweep \
	step-reference carrier clean

PATTERN_RUN := build/signoff/bsm868.sim.pattern/spec/pattern/typical
comma := ,

all: netlists gds model venv
	signoff sim signoff/bsm868.toml pattern --corner typical --samples 0
	@grep -E '^(bits_sent|bits_read|bit_errors) =' $(PATTERN_RUN)/post.log

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
# xschem fails on shorted labels and undriven inputs but passes an unconnected drain,
# so every net of a leaf cell is named and an automatic name (net1) fails the build.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/$(@D) --netlist_filename $(@F) -l $(CURDIR)/$(@D)/$*.log $< </dev/null \
		|| { grep -E '^(Error|Warning)' $(@D)/$*.log; rm -f $@; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }
	@if grep -nE '(^| )net[0-9]+( |$$)' $@; then echo "unnamed net in $@: an open pin or an unlabelled wire"; rm -f $@; exit 1; fi

# NETLIST COMPARISON
# Devices, sizes and nets against earlier netlists (BEFORE=folder), with line order ignored.
netlist-compare: netlists
	@test -n "$(BEFORE)" || { echo "netlist-compare needs BEFORE=folder of earlier netlists"; exit 1; }
	@mkdir -p build/compare
	@for cell in $(CELLS); do \
		for side in before after; do \
			if [ $$side = before ]; then file=$(BEFORE)/$$cell.spice; else file=build/netlist/$$cell.spice; fi; \
			test -f $$file || { echo "missing $$file"; exit 1; }; \
			{ grep '^\.subckt' $$file; grep -v -e '^\*' -e '^\.subckt' -e '^ *$$' $$file | sort; } > build/compare/$$cell.$$side; \
		done; \
		diff build/compare/$$cell.before build/compare/$$cell.after || { echo "$$cell: netlists differ"; exit 1; }; \
		echo "$$cell: same devices, sizes and nets"; \
	done

# SCHEMATIC PICTURES
schematic-pngs: $(CELLS:%=doc/%_sch.png)

doc/%_sch.png: xschem/%.sch doc/svg_styles.awk
	@mkdir -p build/svg $(HOME)/.xschem
	xschem -x -q --rcfile $(XSCHEMRC) --tcl 'set dark_colorscheme 0; set undo_type memory' \
		--svg --plotfile $(CURDIR)/build/svg/$*.svg $< </dev/null >/dev/null
	awk -f doc/svg_styles.awk build/svg/$*.svg > build/svg/$*.inline.svg
	convert -density 200 build/svg/$*.inline.svg -trim -bordercolor white -border 10 -resize 1200x \
		-depth 8 -colors 32 -set comment "Made by make schematic-pngs from xschem/$*.sch" $@

gds: $(GDS)

# Magic leaves no GDS behind when the script stops on an error
$(GDS): layout/bsm_core.tcl layout/pcell.py
	@mkdir -p $(@D)
	@rm -f $@
	PYTHON_EXE=$(KLAYOUT_PYTHON) magic -dnull -noconsole -rcfile $(MAGICRC) layout/bsm_core.tcl > $(@D)/magic.log 2>&1
	@test -s $@ || { echo "no $@: the end of $(@D)/magic.log:"; tail -n 15 $(@D)/magic.log; exit 1; }

# VERILOG-A MODEL
model: $(OSDI)

$(OSDI): model/bsm868.va
	@mkdir -p $(@D)
	openvaf $< -o $@

rules: $(GDS)
	$(KLAYOUT_PYTHON) layout/rules.py $(GDS)

layout-png: $(GDS)
	$(KLAYOUT_PYTHON) layout/render.py $(GDS) doc/bsm_core_layout.png

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

check: netlists gds model test rules
	status=0; \
	signoff run signoff/bsm868.toml || status=1; \
	signoff run signoff/bsm_core.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# LONG RUNS OUTSIDE CI
# PROBE_CORE=--schematic sweeps the schematic core; PROBE_LAST bounds the levels (dBm)
PROBE_CORNERS := typical,slow_cold,fast_hot
PROBE_JOBS ?= 3
PROBE_LAST ?= 20
PROBE_CORE ?=

probe-sweep: netlists gds venv
	signoff sim signoff/bsm868.toml pattern --corner $(PROBE_CORNERS) --samples 0 -j $(PROBE_JOBS) $(PROBE_CORE)
	$(PYTHON) -m bsm.sweep --corners $(subst $(comma), ,$(PROBE_CORNERS)) --start -30 --step 2.5 \
		--last $(PROBE_LAST) --jobs $(PROBE_JOBS) --out build/probe

# CW_LAST bounds the levels (dBm) when none fails
CW_CORNERS := typical,slow_cold,fast_hot
CW_JOBS ?= 2
CW_LAST ?= 20

cw-sweep: netlists gds venv
	signoff sim signoff/bsm868.toml cw --corner $(CW_CORNERS) --samples 0 -j $(CW_JOBS)
	$(PYTHON) -m bsm.cw_sweep --corners $(subst $(comma), ,$(CW_CORNERS)) --start -30 --step 2.5 --fine 0.5 \
		--last $(CW_LAST) --jobs $(CW_JOBS) --out build/cw

# the pattern bench's depth against its bursts paced to steps of about 1 ps, at STEP_LEVELS (dBm)
STEP_LEVELS ?= -20 -5

step-reference: netlists gds venv
	signoff sim signoff/bsm868.toml pattern --corner $(PROBE_CORNERS) --samples 0 -j 2
	$(PYTHON) -m bsm.steps --corners $(subst $(comma), ,$(PROBE_CORNERS)) --levels $(STEP_LEVELS) --jobs 2 \
		--commit $(PLOT_COMMIT)

# fast_hot has the most rectified current, slow_cold the weakest starve sink to carry it
CARRIER_CORNERS := fast_hot,slow_cold

carrier: netlists gds venv
	/usr/bin/time -o build/carrier.time -f "carrier_cpu_s = %U\ncarrier_system_s = %S" \
		signoff sim signoff/bsm868.toml carrier --corner $(CARRIER_CORNERS) --samples 0 -j 2
	@cat build/carrier.time
	@for corner in $(subst $(comma), ,$(CARRIER_CORNERS)); do echo "$$corner:"; \
		grep -E '^(ant_peak_v|ant_peak_high_v|g_max_v|g_min_v|g_low_mean_v|g_high_mean_v|feed_[a-z_]+_v|drv_vq_[a-z_]+_v|vq_start_v|vq_min_v|vq_max_v|vq_end_v|vdd_min_v|stress_[a-z0-9_]+_v) =' \
		build/signoff/bsm868.sim.carrier/spec/carrier/$$corner/run.log || exit 1; done

# every block's benches at the crossings, recorded in doc/crossings.rst
crossings: netlists gds venv probe-sweep
	$(PYTHON) -m bsm.crossings

clean:
	rm -rf build

# DATASHEET CURVES AND NOISE
# The decks that no row reads run as benches of a copy of the configuration in build/plots.
# The stamp is taken once, as make starts, so that the first PNG written does not mark the
# tree as changed for the next.
PLOT_CORNERS := typical,slow_cold,fast_hot
PLOT_CONFIG := build/plots/bsm868.toml
PLOT_BENCHES := power_split supply_compare noise_resistor noise reference load
PLOT_COMMIT := $(shell git rev-parse --short HEAD 2>/dev/null)$(if $(shell git status --porcelain --untracked-files=no 2>/dev/null),+changes)
PLOT := $(PYTHON) -m bsm.plots --commit $(PLOT_COMMIT)

.PHONY: plots plot-deltac plot-edge plot-loop plot-startup plot-constellation plot-power plot-load plot-cv supply-compare noise \
	plot-depth-backscatter
.NOTPARALLEL: plots noise

$(PLOT_CONFIG): signoff/bsm868.toml Makefile
	@mkdir -p $(@D)
	{ cat signoff/bsm868.toml; for bench in $(PLOT_BENCHES); do \
		printf '\n[[bench]]\nname = "%s"\ndeck = "benches/%s.sp"\n' $$bench $$bench; done; } > $@

plots: plot-deltac plot-edge plot-loop plot-startup plot-constellation plot-power plot-load supply-compare plot-cv

plot-deltac: netlists gds venv
	signoff sim signoff/bsm868.toml deltac --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) deltac_vdd

plot-edge: netlists gds venv
	signoff sim signoff/bsm868.toml transition --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) gate_edge

plot-loop: netlists gds venv
	signoff sim signoff/bsm868.toml loop --corner typical --samples 0
	$(PLOT) loop

plot-startup: netlists gds venv
	signoff sim signoff/bsm868.toml startup --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) startup

plot-constellation: netlists gds venv
	signoff sim signoff/bsm868.toml pattern --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) constellation

plot-power: netlists gds venv $(PLOT_CONFIG)
	signoff sim $(PLOT_CONFIG) power_split --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) power_split

plot-load: netlists gds venv $(PLOT_CONFIG)
	signoff sim $(PLOT_CONFIG) load --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) load

# the model bench writes cv.csv into each corner's run folder
plot-cv: netlists gds model venv
	signoff sim signoff/bsm868.toml model --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) cv

# reads build/probe/sweep.csv and build/cw/sweep.csv as make probe-sweep and make cw-sweep left them
plot-depth-backscatter: venv
	$(PLOT) depth_backscatter

# bsm868 beside the same M1 and C_IN with the gate driven from VDD
supply-compare: netlists gds venv $(PLOT_CONFIG)
	signoff sim $(PLOT_CONFIG) supply_compare --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PLOT) supply

# .noise estimate of VQ, written to build/noise/noise.txt
noise: netlists gds venv $(PLOT_CONFIG)
	signoff sim $(PLOT_CONFIG) noise_resistor --corner typical --samples 0
	signoff sim $(PLOT_CONFIG) noise --corner $(PLOT_CORNERS) --samples 0 -j 2
	$(PYTHON) -m bsm.noise --commit $(PLOT_COMMIT)

# C_IN SIZING AND MODEL RECORDS
# Both read model.json of each corner from MODEL_RUNS. Left at its default, the model bench is run
# first at the corners needed, with MODEL_FLAGS (--schematic, say) added to signoff sim. Given on
# the command line, the fits found there are used as they are.
.PHONY: sizing record-pattern record-amplitude

MODEL_RUNS ?= build/signoff/bsm868.sim.model/spec/model
MODEL_FLAGS ?=
SIZING_CORNERS := typical,slow_cold,fast_hot
RECORD_CORNERS := typical
AMPLITUDE_CORNERS := typical,slow_cold,fast_hot
# top of the amplitude sweep and of its comparison with the transistors (V peak at ANT)
AMPLITUDE_TOP_V ?= 1.43
PATTERN_DBM := -13.6
PROBE_SWEEP_CSV ?= build/probe/sweep.csv

ifeq ($(origin MODEL_RUNS),file)
fit_model = @grep -q '^name = "model"' signoff/bsm868.toml \
		|| { echo "signoff/bsm868.toml has no model bench: give MODEL_RUNS=folder holding CORNER/model.json"; exit 1; }; \
	signoff sim signoff/bsm868.toml model --corner $(1) --samples 0 -j 2 $(MODEL_FLAGS)
else
fit_model = @echo "model fits from $(MODEL_RUNS)"
endif

sizing: netlists gds model venv
	$(call fit_model,$(SIZING_CORNERS))
	$(PYTHON) -m bsm.sizing --runs $(MODEL_RUNS) --corners $(SIZING_CORNERS) --plot doc/sizing.png

record-pattern: netlists gds model venv
	$(call fit_model,$(RECORD_CORNERS))
	$(PYTHON) -m bsm.records pattern --runs $(MODEL_RUNS) --corners $(RECORD_CORNERS) --pav-dbm $(PATTERN_DBM)

record-amplitude: netlists gds model venv
	$(call fit_model,$(AMPLITUDE_CORNERS))
	$(PYTHON) -m bsm.records amplitude --runs $(MODEL_RUNS) --corners $(AMPLITUDE_CORNERS) \
		--top-peak $(AMPLITUDE_TOP_V) --sweep $(PROBE_SWEEP_CSV) --plot doc/depth_vs_amplitude.png
