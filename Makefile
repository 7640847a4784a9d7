# noscell: primitives, comparators, benches and sign-off

# The project's Python: pytest, CACE and the kit's klayout module, which comes from the system
VENV := .venv
VENV_STAMP := $(VENV)/requirements.done
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
# Many xschem processes started in one second can fail without the memory undo buffer.
XSCHEM := PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'

CASE_DIR := tests/cases/primitives
CELLS := $(sort $(basename $(notdir $(wildcard $(CASE_DIR)/*.tcl))))
RINGS := $(filter guardring_%,$(CELLS))
GENERATORS := $(wildcard primitives/*.tcl)
PRIM := build/primitives

# Each case has its own Magic process and folder. A ring case waits for the cell it encloses.
inner_of = $(shell sed -n 's/^inner  *//p' $(CASE_DIR)/$(1).tcl)

.PHONY: all venv primitives blocks benches cace-forms cace-short cace-check datasheet sizing lvs-klayout ring-check dummy-check rule-check pytest signoff release test clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: primitives blocks benches signoff

# Made again when requirements.txt changes. The system's site packages stay visible for klayout.
venv: $(VENV_STAMP)

$(VENV_STAMP): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q --no-input --disable-pip-version-check -r requirements.txt
	$(VENV)/bin/python -c 'import pytest, cace, klayout.db' \
	    || { echo "the virtual environment lacks pytest, cace or klayout" >&2; exit 1; }
	touch $@

# xschem can exit 1 without a netlist when HOME has no .xschem folder.
XSCHEM_HOME := $(HOME)/.xschem

$(XSCHEM_HOME):
	mkdir -p $@

primitives: $(PRIM)/primitives.spice

$(PRIM)/%.done: $(CASE_DIR)/%.tcl $(GENERATORS) $$(addprefix $(PRIM)/,$$(addsuffix .done,$$(call inner_of,$$*)))
	rm -rf $(PRIM)/$* && mkdir -p $(PRIM)/$*
	cd $(PRIM)/$* && CASE=$(abspath $<) CASES=$(abspath $(CASE_DIR)) \
	    $(MAGIC) $(abspath primitives/build.tcl) > build.log 2>&1 \
	    || { tail -20 $(PRIM)/$*/build.log; exit 1; }
	test -s $(PRIM)/$*/$*.gds && test -s $(PRIM)/$*/$*.spice
	touch $@

$(PRIM)/primitives.spice: $(patsubst %,$(PRIM)/%.done,$(CELLS))
	cat $(foreach cell,$(CELLS),$(PRIM)/$(cell)/$(cell).spice) > $@

# Comparator netlists from their schematics and sizes.tcl
COMPARATORS := te_comparator
BLOCK_NETLISTS := $(foreach block,$(COMPARATORS),build/blocks/$(block)/$(block).spice)

blocks: $(BLOCK_NETLISTS)

$(BLOCK_NETLISTS): build/blocks/%.spice: blocks/%.sch $$(dir blocks/$$*)sizes.tcl xschemrc blocks/netlist.tcl | $(XSCHEM_HOME)
	tclsh blocks/netlist.tcl $< $@

# Comparator benches: one xschem testbench per measurement, netlisted for each comparator
BENCHES := $(sort $(basename $(notdir $(wildcard benches/*.sch))))
BENCH_DECKS := $(foreach block,$(COMPARATORS),$(foreach bench,$(BENCHES),build/benches/$(block)/$(bench).spice))

PRIMITIVE_DECKS := $(foreach bench,diffpair crosspair mirror,build/benches/$(bench).sp)

benches: build/benches/mosarray.sp $(PRIMITIVE_DECKS) $(BENCH_DECKS)

build/benches/te_comparator/%.spice: benches/%.sch blocks/te_comparator/te_comparator.sym $(BLOCK_NETLISTS) xschemrc | $(XSCHEM_HOME)
	mkdir -p $(dir $@)
	$(XSCHEM) -o $(abspath $(dir $@)) -N $(notdir $@) $<
	grep -q '^xdut ' $@

build/benches/mosarray.sp: benches/mosarray.tcl $(GENERATORS) $(wildcard $(CASE_DIR)/mosarray_*.tcl)
	mkdir -p $(dir $@)
	tclsh benches/mosarray.tcl $(wildcard $(CASE_DIR)/mosarray_*.tcl) > $@.tmp && mv $@.tmp $@

$(PRIMITIVE_DECKS): build/benches/%.sp: benches/primitives.tcl $(GENERATORS) $$(wildcard $(CASE_DIR)/$$*_*.tcl)
	mkdir -p $(dir $@)
	tclsh benches/primitives.tcl $* $(wildcard $(CASE_DIR)/$*_*.tcl) > $@.tmp && mv $@.tmp $@

# Sizing study of the TE comparator, run by hand outside CI. It writes the committed sizes.tcl
# and its margin report, and took 51 minutes with SIZING_JOBS=6 on six cores (taskset -c 2-7).
SIZING_JOBS ?= 6
sizing: blocks benches
	tclsh blocks/te_comparator/size.tcl --out blocks/te_comparator/sizes.tcl \
	    --report blocks/te_comparator/sizing.md --work build/sizing --jobs $(SIZING_JOBS)

# CACE datasheet. The templates and the schematic are CACE's forms of benches/*.sch and of the
# block's schematic with sizes.tcl written in, so no bench is kept twice.
CACE_BENCHES := transient kickback leakage offset
CACE_FORMS := $(foreach bench,$(CACE_BENCHES),build/cace/templates/$(bench).sch) \
    build/cace/schematic/te_comparator.sch build/cace/schematic/te_comparator.sym
CACE_JOBS ?= $(shell nproc)
CACE := $(VENV)/bin/cace
CACE_FLAGS := --max-runs 1 --no-progress-bar

cace-forms: $(CACE_FORMS)

build/cace/templates/offset.sch: benches/offset.sch cace/derive.tcl
	tclsh cace/derive.tcl bench $< $@ --mismatch --condition vcm

build/cace/templates/%.sch: benches/%.sch cace/derive.tcl
	tclsh cace/derive.tcl bench $< $@ --condition vcm_low --condition vcm_top --condition vcm_points

build/cace/schematic/te_comparator.sch: blocks/te_comparator/te_comparator.sch blocks/te_comparator/sizes.tcl cace/derive.tcl
	tclsh cace/derive.tcl schematic $< blocks/te_comparator/sizes.tcl $@

build/cace/schematic/te_comparator.sym: blocks/te_comparator/te_comparator.sym
	mkdir -p $(dir $@)
	cp $< $@

# CI's short job: the delay parameter at tt, 1.2 V and 27 C, at the bench's three Vcm
build/cace/te_comparator_short.yaml: cace/te_comparator.yaml cace/narrow.py $(VENV_STAMP)
	mkdir -p $(dir $@)
	$(PYTHON) cace/narrow.py $< $@ --parameter delay \
	    --condition corner=tt --condition vdd=1.2 --condition temperature=27 --condition vcm_points=3

cace-short: build/cace/te_comparator_short.yaml $(CACE_FORMS) | $(XSCHEM_HOME)
	rm -rf build/cace/runs/short
	$(CACE) $< -j $(CACE_JOBS) --run-path build/cace/runs/short $(CACE_FLAGS) --no-plot

# Its delay at Vcm = 1.1 V against the transient bench's in the sign-off run at tt_1v20_27
cace-check: cace-short
	$(PYTHON) checks/cace_delay.py --cace build/cace/runs/short \
	    --signoff build/signoff/te_comparator/spec/transient/tt_1v20_27/run.log --vcm 1.1

# The whole datasheet, by hand outside CI. It took 37 minutes with CACE_JOBS=6 on six cores.
# CACE goes on past a missed row (--nofail), and datasheet.py fails on any run without results.
DATASHEET_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/datasheets' || echo ' with uncommitted changes')

datasheet: blocks $(CACE_FORMS) $(VENV_STAMP) | $(XSCHEM_HOME)
	rm -rf build/cace/runs/full
	echo "$(DATASHEET_COMMIT)" > build/cace/full.commit
	$(CACE) cace/te_comparator.yaml -j $(CACE_JOBS) --run-path build/cace/runs/full $(CACE_FLAGS) --no-plot --nofail
	$(PYTHON) cace/datasheet.py --run build/cace/runs/full --out doc/datasheets/te_comparator.md \
	    --command "make datasheet CACE_JOBS=$(CACE_JOBS)" --commit "$$(cat build/cace/full.commit)"

lvs-klayout: primitives $(VENV_STAMP)
	$(PYTHON) checks/lvs_klayout.py --netlist $(PRIM)/primitives.spice --out build/lvs-klayout \
	    $(foreach cell,$(CELLS),$(PRIM)/$(cell)/$(cell).gds)

# Every cell is checked, also after a failure, and the target fails at the end.
ring-check: primitives $(VENV_STAMP)
	@failed=0; for cell in $(CELLS); do \
	    case $$cell in guardring_*) rings=1 ;; *) rings=0 ;; esac; \
	    $(PYTHON) checks/ring_check.py $(PRIM)/$$cell/$$cell.gds --cell $$cell --rings $$rings || failed=1; \
	done; exit $$failed

# Every dummy at its place, of its size and on its nets, against the cell's netlist and case
dummy-check: primitives $(VENV_STAMP)
	@failed=0; for cell in $(CELLS); do \
	    $(PYTHON) checks/dummy_check.py $(PRIM)/$$cell/$$cell.gds --netlist $(PRIM)/primitives.spice \
	        --case $(CASE_DIR)/$$cell.tcl || failed=1; \
	done; exit $$failed

# LU.b and the wide-line spacing rules, measured by our own script on every cell
rule-check: primitives $(VENV_STAMP)
	$(PYTHON) checks/rule_check.py $(foreach cell,$(CELLS),$(PRIM)/$(cell)/$(cell).gds)

pytest: $(VENV_STAMP) cace-forms
	$(PYTHON) -m pytest -q tests

signoff: primitives blocks benches
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/te_comparator.toml

# Release runs over every crossing of the ranges, by hand outside CI. Only the library's is built.
release: primitives benches
	$(SIGNOFF) run signoff/primitives-full.toml --release

test: primitives blocks benches $(VENV_STAMP)
	$(MAKE) pytest
	$(MAKE) lvs-klayout
	$(MAKE) ring-check
	$(MAKE) dummy-check
	$(MAKE) rule-check
	$(MAKE) signoff
	$(MAKE) cace-check

clean:
	rm -rf build
