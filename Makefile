# ----------------------------------------------------------------------------
# Makefile  build, typical-corner benches and tests for grulna
# ----------------------------------------------------------------------------

CELLS      := grulna_stage1 grulna_stage2 grulna_bias grulna_trimdac
BUILD      := build
NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
VENV       := $(BUILD)/venv
PYTHON     := $(VENV)/bin/python
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
CONFIG     := signoff/grulna.toml

.PHONY: all netlists venv test typical signoff iip3 clean

all: netlists typical

# ----------------------------------------------------------------------------
# netlists from the xschem sources
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem folder.
$(BUILD)/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(BUILD)/netlist $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x \
	    --tcl 'set undo_type memory; set top_is_subckt 1' \
	    -o $(abspath $(BUILD)/netlist) $<
	@grep -q '^\.subckt $*' $@ || { echo "no subcircuit in $@"; rm -f $@; exit 1; }

# ----------------------------------------------------------------------------
# python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

# ----------------------------------------------------------------------------
# tests and benches
# ----------------------------------------------------------------------------
test: netlists venv
	PATH=$(abspath $(VENV))/bin:$$PATH $(PYTHON) -m pytest -q tests

typical: netlists venv
	for bench in sp noise tran power startup loop trim; do \
	    PATH=$(abspath $(VENV))/bin:$$PATH signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

signoff: netlists venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
