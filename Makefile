# bsm868 build and checks

CELLS := bsm_reference bsm_regulator bsm_core
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists venv test check clean probe-sweep carrier

PATTERN_RUN := build/signoff/bsm868.sim.pattern/spec/pattern/typical
comma := ,

all: netlists venv
	signoff sim signoff/bsm868.toml pattern --corner typical --samples 0
	@grep -E '^(bits_sent|bits_read|bit_errors) =' $(PATTERN_RUN)/post.log

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/$(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(PYTHON) -m pytest -q tests

check: netlists test
	signoff run signoff/bsm868.toml; status=$$?; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# LONG RUNS OUTSIDE CI
PROBE_CORNERS := typical,slow_cold

probe-sweep: netlists venv
	signoff sim signoff/bsm868.toml pattern --corner $(PROBE_CORNERS) --samples 0 -j 2
	$(PYTHON) -m bsm.sweep --corners $(subst $(comma), ,$(PROBE_CORNERS)) --out build/probe

carrier: netlists venv
	/usr/bin/time -o build/carrier.time -f "carrier_cpu_s = %U" \
		signoff sim signoff/bsm868.toml carrier --corner typical --samples 0
	@cat build/carrier.time
	@grep -E '^(ant_peak_v|g_max_v|g_min_v|vq_start_v|vq_min_v|vq_max_v|vq_end_v|vdd_min_v) =' \
		build/signoff/bsm868.sim.carrier/spec/carrier/typical/run.log

clean:
	rm -rf build
