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

.PHONY: all venv primitives groups cell-pictures blocks benches cace-forms cace-short cace-check datasheet datasheet-dt sizing sizing-dt gm-eff study lvs-klayout ring-check dummy-check rule-check pytest signoff release test clean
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

# The TE comparator's device groups as primitive cases, written from sizes.tcl and committed
groups: blocks/te_comparator/groups.tcl blocks/te_comparator/sizes.tcl $(GENERATORS)
	tclsh blocks/te_comparator/groups.tcl --write $(CASE_DIR)

# Pictures of the group cells for doc/device_groups.md, by hand after make primitives
GROUP_CELLS := $(foreach cell,$(CELLS),$(if $(findstring _te_,$(cell)),$(cell)))

cell-pictures: $(patsubst %,doc/cells/%.png,$(GROUP_CELLS))

doc/cells/%.png: $(PRIM)/%.done doc/cells/render.py $(VENV_STAMP)
	$(PYTHON) doc/cells/render.py $(PRIM)/$*/$*.gds $@ --width 600

# Comparator netlists from their schematics and sizes.tcl
COMPARATORS := te_comparator dt_comparator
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

# The benches hold the TE symbol; the double-tail comparator's copy of each takes its own, and the
# noise bench's replica of the input pair takes the double-tail pair M6-7 in place of M8-9.
DT_BENCH_EDITS := -e 's|^C {blocks/te_comparator/te_comparator.sym}|C {blocks/dt_comparator/dt_comparator.sym}|' \
    -e 's|te_comparator::M8_|dt_comparator::M6_|g' -e 's|te_comparator::M9_|dt_comparator::M7_|g'

build/benches/dt_comparator/%.spice: benches/%.sch blocks/dt_comparator/dt_comparator.sym $(BLOCK_NETLISTS) xschemrc | $(XSCHEM_HOME)
	mkdir -p $(dir $@)src
	grep -q '^C {blocks/te_comparator/te_comparator.sym} .*{name=xdut}' $<
	sed $(DT_BENCH_EDITS) $< > $(dir $@)src/$*.sch
	! grep -n 'te_comparator' $(dir $@)src/$*.sch
	$(XSCHEM) -o $(abspath $(dir $@)) -N $(notdir $@) $(dir $@)src/$*.sch
	grep -q '^xdut .* dt_comparator$$' $@

build/benches/mosarray.sp: benches/mosarray.tcl $(GENERATORS) $(wildcard $(CASE_DIR)/mosarray_*.tcl)
	mkdir -p $(dir $@)
	tclsh benches/mosarray.tcl $(wildcard $(CASE_DIR)/mosarray_*.tcl) > $@.tmp && mv $@.tmp $@

$(PRIMITIVE_DECKS): build/benches/%.sp: benches/primitives.tcl $(GENERATORS) $$(wildcard $(CASE_DIR)/$$*_*.tcl)
	mkdir -p $(dir $@)
	tclsh benches/primitives.tcl $* $(wildcard $(CASE_DIR)/$*_*.tcl) > $@.tmp && mv $@.tmp $@

# Sizing studies, run by hand outside CI. Each writes the committed sizes.tcl of its comparator and
# its margin report. The last TE run, of one candidate with its 200 final samples, offset split and
# faults, took 68 minutes with SIZING_JOBS=6 on eight cores shared with other work.
# The double-tail study measures the TE comparator's offset sigma and energy first, as its targets.
SIZING_JOBS ?= 6
sizing: blocks benches
	tclsh blocks/te_comparator/size.tcl --out blocks/te_comparator/sizes.tcl \
	    --report blocks/te_comparator/sizing.md --work build/sizing --jobs $(SIZING_JOBS)

sizing-dt: blocks benches
	tclsh blocks/te_comparator/size.tcl --cell dt_comparator --out blocks/dt_comparator/sizes.tcl \
	    --report blocks/dt_comparator/sizing.md --work build/sizing-dt --jobs $(SIZING_JOBS)

# CACE datasheet. The templates and the schematic are CACE's forms of benches/*.sch and of the
# block's schematic with sizes.tcl written in, so no bench is kept twice.
CACE_BENCHES := transient kickback leakage offset
CACE_FORMS := $(foreach bench,$(CACE_BENCHES),build/cace/templates/$(bench).sch) \
    build/cace/schematic/te_comparator.sch build/cace/schematic/te_comparator.sym
# The double-tail comparator's forms, netlist and runs stay in a folder of their own.
CACE_DT := build/cace/dt_comparator
CACE_DT_FORMS := $(foreach bench,$(CACE_BENCHES),$(CACE_DT)/templates/$(bench).sch) \
    $(CACE_DT)/schematic/dt_comparator.sch $(CACE_DT)/schematic/dt_comparator.sym $(CACE_DT)/dt_comparator.yaml
CACE_JOBS ?= $(shell nproc)
CACE := $(VENV)/bin/cace
CACE_FLAGS := --max-runs 1 --no-progress-bar

cace-forms: $(CACE_FORMS) $(CACE_DT_FORMS)

build/cace/templates/offset.sch: benches/offset.sch cace/derive.tcl
	tclsh cace/derive.tcl bench $< $@ --mismatch --condition vcm

build/cace/templates/%.sch: benches/%.sch cace/derive.tcl
	tclsh cace/derive.tcl bench $< $@ --condition vcm_low --condition vcm_top --condition vcm_points

build/cace/schematic/te_comparator.sch: blocks/te_comparator/te_comparator.sch blocks/te_comparator/sizes.tcl cace/derive.tcl
	tclsh cace/derive.tcl schematic $< blocks/te_comparator/sizes.tcl $@

build/cace/schematic/te_comparator.sym: blocks/te_comparator/te_comparator.sym
	mkdir -p $(dir $@)
	cp $< $@

$(CACE_DT)/templates/offset.sch: benches/offset.sch cace/derive.tcl
	tclsh cace/derive.tcl bench $< $@ --cell dt_comparator --mismatch --condition vcm

$(CACE_DT)/templates/%.sch: benches/%.sch cace/derive.tcl
	tclsh cace/derive.tcl bench $< $@ --cell dt_comparator --condition vcm_low --condition vcm_top --condition vcm_points

$(CACE_DT)/schematic/dt_comparator.sch: blocks/dt_comparator/dt_comparator.sch blocks/dt_comparator/sizes.tcl cace/derive.tcl
	tclsh cace/derive.tcl schematic $< blocks/dt_comparator/sizes.tcl $@

$(CACE_DT)/schematic/dt_comparator.sym: blocks/dt_comparator/dt_comparator.sym
	mkdir -p $(dir $@)
	cp $< $@

# The TE comparator's datasheet with the double-tail comparator's name, pins and folders
$(CACE_DT)/dt_comparator.yaml: cace/te_comparator.yaml cace/dt_comparator.changes.yaml cace/variant.py $(VENV_STAMP)
	mkdir -p $(dir $@)
	$(PYTHON) cace/variant.py cace/te_comparator.yaml cace/dt_comparator.changes.yaml $@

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

# The double-tail comparator's whole datasheet, by hand outside CI, with the parameters and
# conditions of the TE's
datasheet-dt: blocks $(CACE_DT_FORMS) $(VENV_STAMP) | $(XSCHEM_HOME)
	rm -rf $(CACE_DT)/runs/full
	echo "$(DATASHEET_COMMIT)" > $(CACE_DT)/full.commit
	$(CACE) $(CACE_DT)/dt_comparator.yaml -j $(CACE_JOBS) --run-path $(CACE_DT)/runs/full $(CACE_FLAGS) --no-plot --nofail
	$(PYTHON) cace/datasheet.py --run $(CACE_DT)/runs/full --datasheet $(CACE_DT)/dt_comparator.yaml \
	    --out doc/datasheets/dt_comparator.md \
	    --command "make datasheet-dt CACE_JOBS=$(CACE_JOBS)" --commit "$$(cat $(CACE_DT)/full.commit)"

# g_m,eff study: the gm_eff bench on both comparators, each in its own folder, then the check
# against the growth of the output difference and the plot
GM_EFF := build/gm_eff
GM_EFF_RUNS := $(foreach block,$(COMPARATORS),$(GM_EFF)/$(block)/gm_eff.txt)

$(GM_EFF_RUNS): $(GM_EFF)/%/gm_eff.txt: build/benches/%/gm_eff.spice
	rm -rf $(GM_EFF)/$* && mkdir -p $(GM_EFF)/$*
	cp $< $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(GM_EFF)/$*/
	cd $(GM_EFF)/$* && { PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b gm_eff.spice > run.log 2>&1 \
	    || { tail -20 run.log; exit 1; }; }
	test -s $@

gm-eff: $(GM_EFF_RUNS) $(VENV_STAMP)
	$(PYTHON) checks/gm_eff.py --te $(GM_EFF)/te_comparator --dt $(GM_EFF)/dt_comparator \
	    --summary $(GM_EFF)/summary.json
	$(PYTHON) doc/plots/gm_eff.py --te $(GM_EFF)/te_comparator --dt $(GM_EFF)/dt_comparator \
	    --out doc/plots/gm_eff.png

# Comparator study beside the paper's Table 2, by hand outside CI. It reads both comparators'
# sign-off reports and the g_m,eff summary, so run `make gm-eff` and their sign-off first. The ten
# transient runs took 55 s with STUDY_JOBS=2.
STUDY_JOBS ?= 2
STUDY_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- . ':!doc/comparator_study.md' ':!doc/plots' || echo ' with uncommitted changes')

study: blocks benches $(VENV_STAMP)
	$(PYTHON) doc/comparator_study.py --jobs $(STUDY_JOBS) --commit "$(STUDY_COMMIT)"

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
	$(SIGNOFF) run signoff/dt_comparator.toml

# Release runs over every crossing of the ranges, by hand outside CI. Only the library's is built.
release: primitives benches
	$(SIGNOFF) run signoff/primitives-full.toml --release

test: primitives blocks benches $(VENV_STAMP)
	$(MAKE) pytest
	$(MAKE) lvs-klayout
	$(MAKE) ring-check
	$(MAKE) dummy-check
	$(MAKE) rule-check
	$(MAKE) gm-eff
	$(MAKE) signoff
	$(MAKE) cace-check

clean:
	rm -rf build
