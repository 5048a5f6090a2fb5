# bsm868 build and checks

CELLS := bsm_reference bsm_regulator bsm_core
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
GDS := build/gds/bsm_core.gds
VENV := build/venv
KLAYOUT_PYTHON = $(or $(PYTHON_EXE),$(error PYTHON_EXE must name a Python with the klayout module))
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists gds rules layout-png venv test check clean

PATTERN_RUN := build/signoff/bsm868.sim.pattern/spec/pattern/typical

all: netlists gds venv
	signoff sim signoff/bsm868.toml pattern --corner typical --samples 0
	@grep -E '^(bits_sent|bits_read|bit_errors) =' $(PATTERN_RUN)/post.log

netlists: $(NETLISTS)

# xschem exits 1 with no netlist when HOME has no .xschem
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/$(@D) --netlist_filename $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

gds: $(GDS)

# Magic leaves no GDS behind when the script stops on an error
$(GDS): layout/bsm_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/bsm_core.tcl > $(@D)/magic.log 2>&1
	@test -s $@ || { echo "no $@: see $(@D)/magic.log"; exit 1; }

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

check: netlists gds test rules
	status=0; \
	signoff run signoff/bsm868.toml || status=1; \
	signoff run signoff/bsm_core.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build
