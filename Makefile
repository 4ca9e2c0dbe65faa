# ----------------------------------------------------------------------
# Makefile    Build, benches and tests of the pheref reference
# ----------------------------------------------------------------------
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
VENV     := build/venv
PYTHON   := $(VENV)/bin/python
RUN      := PATH="$(CURDIR)/$(VENV)/bin:$$PATH"
CELLS    := pheref_core pheref_ptat_amp pheref_ctat_amp pheref_mirror pheref_start pheref_trim pheref_uvlo
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG   := signoff/pheref.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := function tc tc_kit trim psrr startup loops supply_step ripple trimmed

.PHONY: all netlist schematics check-schematics schematic-plots typical test signoff check clean layout layout-plot model

all: netlist build/trim_table.csv layout model

# ---------------------------------------------------------------- python
# Benches, post-processing and tests run on the project's own environment.
$(VENV)/ready: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check numpy scipy pytest
	touch $@

# ---------------------------------------------------------------- netlists
netlist: $(NETLISTS)

# xschem's exit code is not reliable, so each netlist is checked for its
# .subckt line. Many runs started at once need the in-memory undo store.
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	@rm -f $@
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist $< > build/netlist/$*.log 2>&1 || true
	@grep -q '^\.subckt $* ' $@ || { echo "xschem did not netlist $*"; cat build/netlist/$*.log; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut short"; exit 1; }

# Only pheref_core is written from a table, the other leaves are drawn.
schematics: $(VENV)/ready
	$(PYTHON) design/schgen.py

check-schematics: $(VENV)/ready
	$(PYTHON) design/schgen.py --check

# PNGs of the drawn leaves in doc/schematics, printed by xschem as SVG first.
schematic-plots: $(VENV)/ready
	@mkdir -p $(HOME)/.xschem
	$(PYTHON) xschem/plot_schematics.py

# ---------------------------------------------------------------- layout
# Magic draws the core with the kit's device generators. The script quits
# Magic itself, so a missing GDS is the only sign of a failed run.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/pheref_core.gds

build/layout/pheref_core.gds: layout/pheref_core.tcl
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pheref_core.tcl < /dev/null > build/layout/pheref_core.log 2>&1 || true
	@grep -q '^pheref_core: ' build/layout/pheref_core.log || { cat build/layout/pheref_core.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; cat build/layout/pheref_core.log; exit 1; }

layout-plot: build/layout/pheref_core.gds
	$${PYTHON_EXE:-python3} layout/plot_core.py

# ---------------------------------------------------------------- model
# OpenVAF compiles the behavioural model for ngspice's OSDI interface.
OSDI := build/model/pheref.osdi

model: $(OSDI)

$(OSDI): model/pheref.va
	@mkdir -p build/model
	@rm -f $@
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }
	@test -s $@ || { echo "openvaf wrote no $@"; cat build/model/openvaf.log; exit 1; }

# ---------------------------------------------------------------- trim table
build/trim_table.csv: build/netlist/pheref_core.spice build/netlist/pheref_trim.spice pheref/trimtable.py $(VENV)/ready
	$(PYTHON) -m pheref.trimtable --netlist build/netlist --out $@

# ---------------------------------------------------------------- benches
# Every bench once at the typical corner, figures printed.
typical: all
	@for bench in $(BENCHES); do $(RUN) signoff sim $(CONFIG) $$bench --corner tt || exit 1; done

# ---------------------------------------------------------------- curves
# Typical curves of the datasheet, drawn in doc/curves from bench runs
# under build/curves. The runs go one after another, each on two cores.
.PHONY: curves

curves: all
	$(RUN) PYTHONPATH=$(CURDIR) python doc/curves.py

# ---------------------------------------------------------------- checks
test: all
	$(RUN) python -m pytest -q

signoff: all
	$(RUN) signoff run $(CONFIG)

# The tests, then every configuration whole. Only SIGNOFF PASS is signed
# off; OPEN passes here because each open item stands in signoff/pending.
check: all
	$(RUN) python -m pytest -q
	@for config in $(CONFIGS); do \
	    log=build/$$(basename $$config .toml).signoff.log; \
	    $(RUN) signoff run $$config > $$log 2>&1; code=$$?; cat $$log; \
	    verdict=$$(tail -n 1 $$log); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || exit 1 ;; \
	        *) echo "check: $$config ended with '$$verdict' (exit $$code)"; exit 1 ;; \
	    esac; \
	done

clean:
	rm -rf build spec

# ---------------------------------------------------------------- review
# Runs done once outside CI, recorded in build/review/summary.txt. The
# start-up fault is planted in a copy of the working tree, since a clone
# would miss what is not committed.
REVIEW_OUT  := build/review
REVIEW_COPY := $(REVIEW_OUT)/fault
REVIEW_SKIP := --exclude=/build/ --exclude=/spec/ --exclude=/.git/ \
               --exclude=__pycache__/ --exclude=.pytest_cache/

.PHONY: review review-fault

review: all review-fault
	$(PYTHON) review/review.py --fault $(REVIEW_COPY) --out $(REVIEW_OUT)

review-fault:
	rm -rf $(REVIEW_COPY)
	mkdir -p $(REVIEW_COPY)
	rsync -a $(REVIEW_SKIP) ./ $(REVIEW_COPY)/
	cd $(REVIEW_COPY) && patch -p1 --batch --forward < tests/faults/startup_injector_open.patch
	$(MAKE) -C $(REVIEW_COPY) all
	@grep -q '^XMINJ vss ' $(REVIEW_COPY)/build/netlist/pheref_start.spice || \
	    { echo "the start-up fault is not in $(REVIEW_COPY)"; exit 1; }

# ---------------------------------------------------------------- review of the resistor TC
# The psrr, loops, startup and function decks at tt, 27, -40 and 125 C,
# each as ngspice reads the kit and again with the body TC of res_xhigh_po
# restored. Recorded in build/review/res_tc/summary.txt.
.PHONY: review-res-tc

review-res-tc: $(NETLISTS) $(VENV)/ready
	$(RUN) $(PYTHON) review/res_tc.py

# ---------------------------------------------------------------- crossings
# Each block's shortest bench at the crossing corners of
# review/crossings.toml, once. Every run is kept in the summary, failures
# too, and the target fails if any bench printed no figure.
CROSSINGS        := ss_cold_1v98 ff_hot_1v62 ff_cold_1v98 ss_passives_low ff_passives_high
CROSSING_BENCHES := function trim psrr loops startup supply_step ripple

.PHONY: crossings

crossings: all
	@mkdir -p $(REVIEW_OUT)/crossings
	@summary=$(REVIEW_OUT)/crossings/summary.txt; : > $$summary; failed=0; \
	for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    log=$(REVIEW_OUT)/crossings/$$bench.$$corner.log; \
	    $(RUN) signoff sim review/crossings.toml $$bench --corner $$corner > $$log 2>&1 \
	        || { echo "$$bench $$corner: no figure, see $$log" >> $$summary; failed=1; }; \
	    grep -E "^$$bench |^row " $$log >> $$summary; \
	done; done; \
	cat $$summary; exit $$failed

# ---------------------------------------------------------------- slow power-ups
# Power-up over ramps of 100 us and 10 ms, and a 50 us supply cut to 0 V,
# at tt, ss_cold and ff_hot (its mid-code corner in the review
# configuration), at -40 and 125 C, once outside CI. The 300 us and 1 ms
# ramps are rows of the specification. Every run is kept in the summary,
# failures too.
RAMPS        := 100e-6 10e-3
RAMP_CORNERS := ss_cold,tt,ff_hot_code16

.PHONY: ramps

ramps: all
	@mkdir -p $(REVIEW_OUT)/ramps
	@summary=$(REVIEW_OUT)/ramps/summary.txt; : > $$summary; failed=0; \
	for ramp in $(RAMPS); do \
	    log=$(REVIEW_OUT)/ramps/ramp_$$ramp.log; \
	    $(RUN) signoff sim review/pheref_review.toml startup_ramp --corner $(RAMP_CORNERS) \
	        --at temp=-40,125 --at tr=$$ramp -j 2 --out $(REVIEW_OUT)/ramps/run_$$ramp > $$log 2>&1 \
	        || { echo "ramp $$ramp: no figure, see $$log" >> $$summary; failed=1; }; \
	    grep -E "^startup_ramp " $$log >> $$summary; \
	done; \
	log=$(REVIEW_OUT)/ramps/cut.log; \
	$(RUN) signoff sim review/pheref_review.toml supply_cut --corner $(RAMP_CORNERS) \
	    --at temp=-40,125 -j 2 --out $(REVIEW_OUT)/ramps/run_cut > $$log 2>&1 \
	    || { echo "cut: no figure, see $$log" >> $$summary; failed=1; }; \
	grep -E "^supply_cut " $$log >> $$summary; \
	cat $$summary; exit $$failed

# ---------------------------------------------------------------- supply floor
# The loops' floor and railed currents at the corners and the slow- and
# fast-PMOS crossings, and the lockout thresholds over corners and 20
# mismatch samples, once outside CI. Every run is kept in the summary.
FLOOR_CORNERS := tt,ss_cold,ff_hot_code16,sf_cold,fs_cold

.PHONY: floor

floor: all
	@mkdir -p $(REVIEW_OUT)/floor
	@summary=$(REVIEW_OUT)/floor/summary.txt; : > $$summary; failed=0; \
	for bench in floor loop_limits; do \
	    log=$(REVIEW_OUT)/floor/$$bench.log; \
	    $(RUN) signoff sim review/pheref_review.toml $$bench --corner $(FLOOR_CORNERS) \
	        --at temp=-40,125 --at vdd=1.8 -j 4 --out $(REVIEW_OUT)/floor/run_$$bench > $$log 2>&1 \
	        || { echo "$$bench: no figure, see $$log" >> $$summary; failed=1; }; \
	    grep -E "^$$bench " $$log >> $$summary; \
	done; \
	for bench in uvlo uvlo_tc; do for samples in 0 20; do \
	    corners=tt,ss,ff,sf,fs,ss_low; [ $$samples -eq 0 ] || corners=tt; \
	    log=$(REVIEW_OUT)/floor/$${bench}_$$samples.log; \
	    $(RUN) signoff sim review/uvlo.toml $$bench --corner $$corners --at temp=-40,27,125 \
	        --samples $$samples -j 4 --out $(REVIEW_OUT)/floor/run_$${bench}_$$samples > $$log 2>&1 \
	        || { echo "$$bench $$samples samples: no figure, see $$log" >> $$summary; failed=1; }; \
	    grep -E "^$$bench " $$log >> $$summary; \
	done; done; \
	cat $$summary; exit $$failed

# ---------------------------------------------------------------- yield
# Trim yield of 200 model samples, drawn with the offset and tilt spread
# of the 20 tc samples at tt, run outside CI. The model is fitted afresh by
# its bench at tt, and the sweep reads the card that the bench wrote.
YIELD_OUT       := build/yield
YIELD_SEED      := 1
YIELD_MODEL_RUN := signoff sim $(CONFIG) model --corner tt --out $(YIELD_OUT)/model
YIELD_TC_RUN    := signoff sim $(CONFIG) tc --corner tt --samples 20 -j 8 --out $(YIELD_OUT)/tc
MODEL_CARD      := $(YIELD_OUT)/model/spec/model/tt/model_card.spice

.PHONY: yield

yield: all
	@mkdir -p $(YIELD_OUT)
	rm -rf $(YIELD_OUT)/model $(YIELD_OUT)/tc $(YIELD_OUT)/sweep $(YIELD_OUT)/summary.txt
	$(RUN) $(YIELD_MODEL_RUN) > $(YIELD_OUT)/model.log 2>&1 || { cat $(YIELD_OUT)/model.log; exit 1; }
	@test -f $(MODEL_CARD) || { echo "yield: the model bench wrote no $(MODEL_CARD)"; exit 1; }
	$(RUN) $(YIELD_TC_RUN) > $(YIELD_OUT)/tc.log 2>&1 || { cat $(YIELD_OUT)/tc.log; exit 1; }
	$(RUN) OPENBLAS_NUM_THREADS=1 python -m pheref.yieldsweep --tc $(YIELD_OUT)/tc \
	    --card $(MODEL_CARD) --seed $(YIELD_SEED) --out $(YIELD_OUT) --tc-command "$(YIELD_TC_RUN)"
