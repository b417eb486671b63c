# ----------------------------------------------------------------------------
# Makefile  build, typical-corner benches and tests for grulna
# ----------------------------------------------------------------------------

CELLS      := grulna_stage1 grulna_stage2 grulna_stage2d grulna_bias grulna_trimdac
BUILD      := build
NETLISTS   := $(CELLS:%=$(BUILD)/netlist/%.spice)
VENV       := $(BUILD)/venv
PYTHON     := $(VENV)/bin/python
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)
CONFIG     := signoff/grulna.toml
WITH_VENV  := PATH=$(abspath $(VENV))/bin:$$PATH

.PHONY: all netlists venv test typical diff-typical signoff layout lef views picture schematics plots \
        q1-device iip3 crossings crossing-attempts model-fault trim-mc trim-seeds repeat-mc settling \
        en-cycles record clean

all: netlists layout typical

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
# drawn core
# ----------------------------------------------------------------------------
KIT        := $(PDK_ROOT)/ihp-sg13g2/libs.tech
LAYOUT     := $(BUILD)/layout
CORE_GDS   := $(LAYOUT)/grulna_core.gds

layout: $(CORE_GDS)

$(LAYOUT)/npn.gds: layout/npn.py
	@mkdir -p $(LAYOUT)
	KLAYOUT_PATH=$(KIT)/klayout klayout -zz -rd out=$(abspath $@) -r $<

# Magic runs in a fresh folder, because it reloads any .mag left there, and
# the old GDS goes first, because Magic exits 0 after a script error.
$(CORE_GDS): layout/grulna_core.tcl layout/stage1.tcl layout/stage2.tcl layout/bias.tcl \
             layout/trimdac.tcl layout/decap.tcl layout/extblock.py $(LAYOUT)/npn.gds
	rm -rf $(LAYOUT)/magic $@ && mkdir -p $(LAYOUT)/magic
	cd $(LAYOUT)/magic && NPN_GDS=$(abspath $(LAYOUT)/npn.gds) CORE_GDS=$(abspath $@) \
	    magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc \
	    $(abspath layout/grulna_core.tcl) > ../magic.log 2>&1 || { tail -20 ../magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT)/magic.log; echo "no GDS written"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

# ----------------------------------------------------------------------------
# views for a host: LEF abstract of the core, Touchstone files of the macro
# ----------------------------------------------------------------------------
VIEWS    := $(BUILD)/views
CORE_LEF := $(VIEWS)/grulna_core.lef

lef: $(CORE_LEF)

$(CORE_LEF): $(CORE_GDS) layout/lef.tcl
	rm -rf $(VIEWS)/magic $@ && mkdir -p $(VIEWS)/magic
	cd $(VIEWS)/magic && CORE_GDS=$(abspath $(CORE_GDS)) CORE_LEF=$(abspath $@) \
	    magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc \
	    $(abspath layout/lef.tcl) > ../lef.log 2>&1 || { tail -20 $(VIEWS)/lef.log; exit 1; }
	@grep -q '^MACRO grulna_core' $@ 2>/dev/null || { tail -20 $(VIEWS)/lef.log; echo "no LEF written"; exit 1; }

# The Touchstone files come from the last sign-off run of the macro, one for
# each corner and mode of its sp bench.
views: lef
	$(PYTHON) -m grulna.touchstone $(RUN) $(VIEWS)

# Picture of the drawn core for the documents, committed as doc/grulna_core.png.
picture: $(CORE_GDS)
	KLAYOUT_PATH=$(KIT)/klayout klayout -zz -rd gds=$(abspath $(CORE_GDS)) \
	    -rd png=$(abspath doc/grulna_core.png) -r layout/png.py

# Pictures of the two gain-stage schematics for the documents, committed in
# doc/. PNG export needs an X display, hence xvfb-run. PDK is set because the
# kit's xschemrc sources the Tcl files of the kit that PDK names and stops at
# the first missing one.
SCHEMATIC_PNG := doc/grulna_stage1.png doc/grulna_stage2.png

schematics: $(SCHEMATIC_PNG)

$(SCHEMATIC_PNG): doc/%.png: xschem/%.sch xschem/xschemrc
	@mkdir -p $(XSCHEM_HOME)/.xschem
	rm -f $@
	PDK=ihp-sg13g2 HOME=$(XSCHEM_HOME) xvfb-run -a xschem --rcfile xschem/xschemrc -r \
	    --tcl 'set dark_colorscheme 0' \
	    --command 'lassign [xschem get bbox] x1 y1 x2 y2; \
	        set h [expr {round(1200 * ($$y2 - $$y1 + 40) / ($$x2 - $$x1 + 40))}]; \
	        xschem print png $(abspath $@) 1200 $$h [expr {$$x1 - 20}] [expr {$$y1 - 20}] \
	            [expr {$$x2 + 20}] [expr {$$y2 + 20}]; exit' $< > /dev/null
	@test -s $@ || { echo "no picture written for $<"; exit 1; }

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
test: netlists venv layout
	$(WITH_VENV) $(PYTHON) -m pytest -q tests

typical: netlists venv layout
	for bench in sp noise tran power startup loop trim; do \
	    $(WITH_VENV) signoff sim $(CONFIG) $$bench --corner tt || exit 1; \
	done

# grulna_diff's benches at tt without the mismatch samples. A bench that
# misses a row still gives its figures, so every bench runs before the exit.
DIFF_CONFIG  := signoff/grulna_diff.toml
DIFF_BENCHES := ac sp noise im3 compress power tran startup off

diff-typical: netlists venv
	status=0; for bench in $(DIFF_BENCHES); do \
	    $(WITH_VENV) signoff sim $(DIFF_CONFIG) $$bench --corner tt --samples 0 -j 2 || status=1; \
	done; exit $$status

signoff: netlists venv layout
	$(WITH_VENV) signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# design runs outside CI, recorded in doc/runs/
# ----------------------------------------------------------------------------
DESIGN := benches/design.toml

# The host's ranges that the datasheet states: RFIN pad and ESD capacitance,
# and the largest join between the two RF grounds.
PAD_RANGE := 50f,150f
LJOIN_MAX := 2n

q1-device: netlists venv layout
	@mkdir -p doc/runs
	$(WITH_VENV) signoff sim $(DESIGN) q1_device q1_composite --corner tt \
	    --out $(BUILD)/q1_device > $(BUILD)/q1_device.log
	{ echo "# Generated by make q1-device (signoff sim $(DESIGN) q1_device q1_composite --corner tt)."; \
	  echo "# Kit model of one npn13G2, then Q1 as drawn (five Nx = 10) with Cex and Le, typical corner."; \
	  grep -hE ' = ' $(BUILD)/q1_device/spec/q1_device/tt/run.log \
	      $(BUILD)/q1_device/spec/q1_composite/tt/run.log \
	      | grep -vE '^(Reference|Doing|No\.)'; } > doc/runs/q1_device_tt.txt

iip3: netlists venv layout
	@mkdir -p doc/runs
	$(WITH_VENV) signoff sim $(CONFIG) iip3 --corner tt > $(BUILD)/iip3.log
	{ echo "# Generated by make iip3 (signoff sim $(CONFIG) iip3 --corner tt)."; \
	  echo "# Extracted core, typical corner."; \
	  grep -E '^(iip3 tt|row iip3)' $(BUILD)/iip3.log; } > doc/runs/iip3_tt.txt

# Each block's shortest benches at the crossings of the specification's
# ranges and wiring in series with Rs1, then the RF benches at every corner
# with the host's settings at both ends of their stated ranges: the VDD pin
# at 0 and 2 nH, the RFIN pad and ESD at both ends of the datasheet's range,
# and the join between the two RF grounds at zero and at its largest value.
CROSSINGS    := benches/crossings.toml
CROSS_DIR    := $(BUILD)/crossings
CROSS_RUNS   := ff_hot_low fasthbt_slowrc_cold fasthbt_slowrc_hot slowhbt_fastrc_cold
CROSS_HOST   := lvdd_pin=1f,2n cpad_in=$(PAD_RANGE) ljoin=1f,$(LJOIN_MAX)
CROSS_LOG    := doc/runs/crossings.txt
FIVE_CORNERS := tt,ss_hot,ff_cold,ss_cold,ss_fastrc

crossings: netlists venv layout
	@mkdir -p $(CROSS_DIR) doc/runs
	rm -f $(CROSS_DIR)/*.log
	for corner in $(CROSS_RUNS); do \
	    $(WITH_VENV) signoff sim $(CROSSINGS) sp noise startup loop --corner $$corner \
	        --out $(CROSS_DIR)/$$corner > $(CROSS_DIR)/$$corner.log 2>&1; \
	done
	for setting in $(CROSS_HOST); do \
	    $(WITH_VENV) signoff sim $(CROSSINGS) sp noise --corner $(FIVE_CORNERS) --at $$setting \
	        -j 4 --out $(CROSS_DIR)/host_$${setting%%=*} > $(CROSS_DIR)/host_$${setting%%=*}.log 2>&1; \
	done
	$(WITH_VENV) signoff sim $(CROSSINGS) rs1_wiring --corner tt \
	    --out $(CROSS_DIR)/rs1 > $(CROSS_DIR)/rs1.log 2>&1
	{ echo "# Generated by make crossings (signoff sim $(CROSSINGS), extracted core,"; \
	  echo "# rs1_wiring on the schematic). Every figure and every row verdict printed."; \
	  echo "# Host settings swept at the five corners: $(CROSS_HOST)."; \
	  for log in $(CROSS_DIR)/*.log; do echo; echo "## $$(basename $$log .log)"; \
	      grep -vE '^(Not a sign-off|\s*$$)' $$log; done; } > $(CROSS_LOG)
	@for log in $(CROSS_DIR)/host_*.log; do \
	    grep -qE '^(sp|noise) ' $$log || { echo "no figures in $$log"; exit 1; }; done

# A copy of the project's tracked files with the built netlists and core, in
# which a design run can change a file.
copy_project = git ls-files | tar -cf - -T - | tar -xf - -C $(1) && \
               cp -r $(BUILD)/netlist $(BUILD)/layout $(1)/build/

# Three retunes of the inductors outside the core against the ripple misses
# of the crossings, each on a copy of the project, at the two crossings of
# fast HBTs with slow passives, at ss_hot with 0 nH in the VDD pin, and at
# the corners where ripple, S11 and gain are closest to their rows.
ATTEMPTS     := XL2=6.3n XLB=2.9n XL1=1.3n
ATTEMPT_DIR  := $(BUILD)/attempts
ATTEMPT_RUNS := fasthbt_slowrc_cold fasthbt_slowrc_hot ss_hot ff_cold ss_fastrc
ATTEMPT_LOG  := doc/runs/crossing_attempts.txt

crossing-attempts: netlists venv layout
	rm -rf $(ATTEMPT_DIR) && mkdir -p $(ATTEMPT_DIR) doc/runs
	for attempt in $(ATTEMPTS); do \
	    copy=$(abspath $(ATTEMPT_DIR))/$$attempt; mkdir -p $$copy/build; \
	    $(call copy_project,$$copy); \
	    sed -i "/^$${attempt%=*} /s/l=[^ ]*/l=$${attempt#*=}/" $$copy/netlist/grulna.spice; \
	    for corner in $(ATTEMPT_RUNS); do \
	        ( cd $$copy && $(WITH_VENV) signoff sim $(CROSSINGS) sp --corner $$corner \
	            --out build/$$corner > $$corner.log 2>&1 ) & \
	    done; \
	    ( cd $$copy && $(WITH_VENV) signoff sim $(CROSSINGS) sp --corner ss_hot --at lvdd_pin=1f \
	        --out build/vdd0 > vdd0_ss_hot.log 2>&1 ) & \
	    wait; \
	done
	{ echo "# Generated by make crossing-attempts (signoff sim $(CROSSINGS), extracted core),"; \
	  echo "# one copy of the project for each retune of netlist/grulna.spice."; \
	  for attempt in $(ATTEMPTS); do echo; echo "## $$attempt"; \
	      grep -hE '^sp ' $(ATTEMPT_DIR)/$$attempt/*.log; done; } > $(ATTEMPT_LOG)
	@test $$(grep -cE '^sp ' $(ATTEMPT_LOG)) -eq 18 || { echo "a run gave no figures"; exit 1; }

# The model bench and the sp bench at tt, on the project and on a copy with
# the planted load swap, to show how far the fault moves the model. signoff
# sim exits 1 on the row that the fault misses, so the faulted run is judged
# by the figures that it must print.
MODEL_FAULT := tests/faults/swap_loads.patch
FAULT_DIR   := $(BUILD)/model_fault
FAULT_COPY  := $(FAULT_DIR)/copy

model-fault: netlists venv layout
	rm -rf $(FAULT_DIR) && mkdir -p $(FAULT_COPY)/build doc/runs
	$(call copy_project,$(FAULT_COPY))
	patch -d $(FAULT_COPY) -p1 --quiet < $(MODEL_FAULT)
	$(WITH_VENV) signoff sim $(CONFIG) model sp --corner tt \
	    --out $(FAULT_DIR)/clean > $(FAULT_DIR)/clean.log
	cd $(FAULT_COPY) && { $(WITH_VENV) signoff sim $(CONFIG) model sp --corner tt \
	    --out $(abspath $(FAULT_DIR))/faulted > $(abspath $(FAULT_DIR))/faulted.log || true; }
	grep -q '^model tt: model_gain_4p5_db=' $(FAULT_DIR)/faulted.log
	grep -q '^sp tt: gain_4p5_db=' $(FAULT_DIR)/faulted.log
	{ echo "# Generated by make model-fault (signoff sim $(CONFIG) model sp --corner tt),"; \
	  echo "# extracted core, on the project and on a copy with $(MODEL_FAULT)."; \
	  for run in clean faulted; do echo; echo "## $$run"; \
	      grep -E '^(model|sp|row) ' $(FAULT_DIR)/$$run.log; done; } > doc/runs/model_fault.txt

# The trim procedure on 200 mismatch samples at each of the nine conditions
# of the ic_trimmed row. Samples are seeded by their number, and signoff's
# exit status (1 when a sample is refused) is kept after the record is written.
TRIM_MC_DIR     := $(BUILD)/trim_mc
TRIM_MC_SAMPLES := 200
TRIM_MC_CORNERS := tt,ss_hot,ff_cold
TRIM_MC_VDDS    := 1.14,1.2,1.26
TRIM_MC_JOBS    ?= 4
TRIM_MC_SIM     := signoff sim $(CONFIG) trim --corner $(TRIM_MC_CORNERS) --at vdd=$(TRIM_MC_VDDS) \
                   --samples $(TRIM_MC_SAMPLES) -j $(TRIM_MC_JOBS) --out $(TRIM_MC_DIR)
TRIM_MC_LOG     := doc/runs/trim_mc.txt

# A trim run and its record: target, signoff sim command, summary arguments,
# record. signoff's exit status is kept after the record is written.
trim_record = $(WITH_VENV) nice -n 10 $(2) > $(BUILD)/$(1).log 2>&1; status=$$?; \
	{ echo "Generated by make $(subst _,-,$(1)) ($(2), nice -n 10),"; \
	  echo "summarised by doc/trim_mc.py from the run folders. signoff sim exited with status $$status."; \
	  $(PYTHON) doc/trim_mc.py $(3); \
	  echo; echo "The lines that signoff sim printed:"; echo; \
	  grep -E '^(trim|row) ' $(BUILD)/$(1).log; } > $(4); \
	exit $$status

trim-mc: netlists venv layout
	@mkdir -p doc/runs
	$(call trim_record,trim_mc,$(TRIM_MC_SIM),$(TRIM_MC_DIR) $(TRIM_MC_SAMPLES) $(TRIM_MC_CORNERS) $(TRIM_MC_VDDS),$(TRIM_MC_LOG))

# The trim bench at ff_cold and 1.20 V on the samples up to seed 145, where
# seed 138 failed its first op in make trim-mc. signoff sim runs seeds 1 to N
# and cannot start at another seed, so all 145 run and the record lists 130 on.
TRIM_SEEDS_DIR   := $(BUILD)/trim_seeds
TRIM_SEEDS_FIRST := 130
TRIM_SEEDS_LAST  := 145
TRIM_SEEDS_SIM   := signoff sim $(CONFIG) trim --corner ff_cold --at vdd=1.2 \
                    --samples $(TRIM_SEEDS_LAST) -j 2 --out $(TRIM_SEEDS_DIR)
TRIM_SEEDS_LOG   := doc/runs/trim_seeds.txt

trim-seeds: netlists venv layout
	@mkdir -p doc/runs
	$(call trim_record,trim_seeds,$(TRIM_SEEDS_SIM),$(TRIM_SEEDS_DIR) $(TRIM_SEEDS_LAST) ff_cold 1.2 $(TRIM_SEEDS_FIRST),$(TRIM_SEEDS_LOG))

# Gain, S21 phase and noise figure of 200 mismatch samples at tt, at code 7
# and after trim, each against the nominal macro at its code. The samples are
# seeded by their number, and REPEAT_MC_JOBS of them run at once.
REPEAT_MC_DIR     := $(BUILD)/repeat_mc
REPEAT_MC_SAMPLES := 200
REPEAT_MC_JOBS    ?= 2
REPEAT_MC_SIM     := signoff sim $(CONFIG) repeat --corner tt --at untrimmed=1 \
                     --samples $(REPEAT_MC_SAMPLES) -j $(REPEAT_MC_JOBS) --out $(REPEAT_MC_DIR)
REPEAT_MC_LOG     := doc/runs/repeat_mc.txt

repeat-mc: netlists venv layout
	@mkdir -p doc/runs
	$(WITH_VENV) nice -n 10 $(REPEAT_MC_SIM) > $(BUILD)/repeat_mc.log 2>&1; status=$$?; \
	{ echo "Generated by make repeat-mc ($(REPEAT_MC_SIM), nice -n 10),"; \
	  echo "summarised by doc/repeat_mc.py from the run folders. signoff sim exited with status $$status."; \
	  echo; $(PYTHON) doc/repeat_mc.py $(REPEAT_MC_DIR) $(REPEAT_MC_SAMPLES); \
	  echo; echo "The row lines that signoff sim printed:"; echo; \
	  grep -E '^row ' $(BUILD)/repeat_mc.log; } > $(REPEAT_MC_LOG); \
	exit $$status

# Settling of the two stage currents after power-up, from the tran bench at
# each corner in turn. A corner that misses a row still gives its figures, so
# signoff's exit status is kept until the record is written.
SETTLING_DIR     := $(BUILD)/settling
SETTLING_CORNERS := tt ss_hot ff_cold ss_cold ss_fastrc
SETTLING_FIGURES := ts_ie1_us ts_il2_us ie1_ma il2_ma ie1_drift_pct il2_drift_pct
SETTLING_LOG     := doc/runs/tran_settling.txt

settling: netlists venv layout
	rm -rf $(SETTLING_DIR) && mkdir -p $(SETTLING_DIR) doc/runs
	status=0; for corner in $(SETTLING_CORNERS); do \
	    $(WITH_VENV) signoff sim $(CONFIG) tran --corner $$corner \
	        --out $(SETTLING_DIR)/$$corner > $(SETTLING_DIR)/$$corner.log 2>&1 || status=1; \
	done; \
	{ echo "# Generated by make settling (signoff sim $(CONFIG) tran --corner CORNER, for"; \
	  echo "# $(SETTLING_CORNERS) in turn), extracted core. ts is the last time that"; \
	  echo "# the current is outside 1 % of its value at 19.9 us, just before the tone."; \
	  echo "# drift is the change of the current from 17.9 us to 19.9 us."; \
	  echo "# signoff sim exited with status $$status."; echo; \
	  printf '%-10s' corner; printf ' %14s' $(SETTLING_FIGURES); echo; \
	  for corner in $(SETTLING_CORNERS); do \
	      sed -n "s/^tran $$corner: //p" $(SETTLING_DIR)/$$corner.log | tr -d ' ' | tr ',' '\n' \
	          | awk -F= -v corner=$$corner -v names="$(SETTLING_FIGURES)" \
	              '{ value[$$1] = $$2 } \
	               END { printf "%-10s", corner; count = split(names, name, " "); \
	                     for (k = 1; k <= count; k++) printf " %14s", (name[k] in value) ? value[name[k]] : "missing"; \
	                     print "" }'; \
	  done; } > $(SETTLING_LOG); \
	if grep -q missing $(SETTLING_LOG); then echo "a corner gave no settling figures"; exit 1; fi; \
	exit $$status

# Ten EN cycles in one run of the enable bench at each corner, every cycle's
# wake-up and turn-off figures in a table, read from the run logs because
# signoff's summary line is cut short.
EN_CYCLES_DIR := $(BUILD)/en_cycles
EN_CYCLES_SIM := signoff sim $(CONFIG) enable --corner $(FIVE_CORNERS) --at cycles=10 \
                 -j 3 --out $(EN_CYCLES_DIR)
EN_CYCLES_LOG := doc/runs/en_cycles.txt
EN_FIGURES    := twake_ic_us ic_peak_pct twake_gain_us toff_us ie1_ma

en-cycles: netlists venv layout
	rm -rf $(EN_CYCLES_DIR) && mkdir -p $(EN_CYCLES_DIR) doc/runs
	$(WITH_VENV) $(EN_CYCLES_SIM) > $(BUILD)/en_cycles.log 2>&1; status=$$?; \
	{ echo "# Generated by make en-cycles ($(EN_CYCLES_SIM))."; \
	  echo "# Extracted core. EN rises 3 us after a 1 us supply ramp, then stays high"; \
	  echo "# for 6 us and low for 1.5 us, ten times. signoff sim exited with status $$status."; \
	  echo; printf '%-10s %5s' corner cycle; printf ' %13s' $(EN_FIGURES); echo; \
	  for corner in $(SETTLING_CORNERS); do \
	      cat $(EN_CYCLES_DIR)/spec/enable/$${corner}_cycles_10*/run.log | sed -n 's/^\([a-z0-9_]*_[0-9]*\) = /\1=/p' \
	          | awk -F= -v corner=$$corner -v names="$(EN_FIGURES)" \
	              '{ value[$$1] = $$2 } \
	               END { count = split(names, name, " "); \
	                     for (cycle = 1; cycle <= 10; cycle++) { \
	                         printf "%-10s %5d", corner, cycle; \
	                         for (k = 1; k <= count; k++) { key = name[k] "_" cycle; \
	                             printf " %13s", (key in value) ? value[key] : "missing" } \
	                         print "" } }'; \
	  done; } > $(EN_CYCLES_LOG); \
	if grep -q missing $(EN_CYCLES_LOG); then echo "a cycle gave no figures"; exit 1; fi; \
	exit $$status

# The tables of the last sign-off runs, for the README.
record:
	@test -f $(BUILD)/signoff/grulna/spec/table.md || { echo "no signoff run to record"; exit 1; }
	@test -f $(BUILD)/signoff/grulna_core/spec/table.md || { echo "no core signoff run to record"; exit 1; }
	@test -f $(BUILD)/signoff/grulna_crossing/spec/table.md || { echo "no crossing signoff run to record"; exit 1; }
	@mkdir -p doc/runs
	{ echo "Generated by make record from the tables of the last sign-off runs"; \
	  echo "(signoff run $(CONFIG), signoff run signoff/grulna_core.toml and"; \
	  echo "signoff run signoff/grulna_crossing.toml, every corner of each)."; \
	  echo; cat $(BUILD)/signoff/grulna/spec/table.md; \
	  echo; cat $(BUILD)/signoff/grulna_core/spec/table.md; \
	  echo; cat $(BUILD)/signoff/grulna_crossing/spec/table.md; } > doc/runs/signoff_table.md
	{ echo "Generated by make record (doc/corner_table.py) from the values of the last"; \
	  echo "signoff run $(CONFIG), the worst value of each row at each corner."; echo; \
	  $(PYTHON) doc/corner_table.py $(BUILD)/signoff/grulna/spec/values.csv; } > doc/runs/signoff_corners.md

# Plots of the last sign-off run for the datasheet, committed as
# doc/s_parameters.png and doc/noise_figure.png.
RUN := $(BUILD)/signoff/grulna

plots: venv
	$(PYTHON) doc/plots.py $(RUN)
	$(PYTHON) doc/wakeup.py $(RUN)
	$(PYTHON) doc/diff_balance.py
