# epiguard library: every view of the built cells into build/, then pytest and signoff

SHELL := /bin/bash
.DELETE_ON_ERROR:
.SECONDEXPANSION:
export PDK := ihp-sg13g2
# kit and OpenROAD-flow-scripts locations
export PDK_ROOT ?= /opt/pdk
export FLOW_HOME ?= /opt/orfs/flow

VENV    := .venv
PY      := $(VENV)/bin/python
JOBS    ?= $(shell nproc)
# built cells, from cells/library.toml
CELLS   := $(shell python3 -m epiguard.library --built)
ifeq ($(strip $(CELLS)),)
$(error cannot read the built cells from cells/library.toml)
endif
CORNERS := tt ss

GDS       := $(CELLS:%=build/gds/%.gds)
LEFS      := $(CELLS:%=build/lef/%.lef)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
LIBS      := $(foreach c,$(CORNERS),build/lib/$(c)/epiguard_$(c).lib)
VERILOG   := $(CELLS:%=build/verilog/%.v)
PCELLS    := $(wildcard cells/pcells/*.py) cells/epiguard_lib.py cells/make_gds.py cells/library.toml epiguard/kit.py epiguard/library.py
DECKS     := $(CELLS:%=build/decks/%.json)
DECK_SRC  := $(wildcard epiguard/*.py)
# the spacing minima, once the study has written them
RULES     := $(wildcard rules/sg13g2_hardening.toml)
TEMPLATE  := rules/sg13g2_template.toml

.PHONY: all venv gds lef cdl extract lib verilog datasheet rules decks kit-decks table collection seu spacing spacing-full spacing-table block block-kit check test signoff release clean
all: venv gds lef cdl extract lib verilog datasheet rules decks table collection spacing block

venv: $(VENV)/.stamp
$(VENV)/.stamp: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

gds: $(GDS)
build/gds/%.gds: cells/$$*/$$*.py $(PCELLS)
	@mkdir -p $(@D)
	klayout -zz -r cells/make_gds.py -rd cell=$* -rd out=$@

lef: $(LEFS)
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.spice epiguard/lef.py epiguard/spice.py epiguard/kit.py epiguard/library.py cells/library.toml | venv
	@mkdir -p $(@D)
	$(PY) -m epiguard.lef --gds $< --cell $* --schematic cells/$*/$*.spice --out $@

# CDL for the kit's LVS
cdl: build/cdl/epiguard.cdl
build/cdl/epiguard.cdl: $(foreach c,$(CELLS),cells/$(c)/$(c).spice) epiguard/cdl.py epiguard/spice.py epiguard/lef.py cells/library.toml | venv
	$(PY) -m epiguard.cdl --out $@ --cells $(CELLS)

extract: $(EXTRACTED) build/extracted/sg13g2_dlhq_1.spice
# the kit's latch, the critical-charge study's unhardened reference; signoff extract serves kit cells too
build/extracted/sg13g2_dlhq_1.spice: signoff/epiguard.toml
	signoff extract signoff/epiguard.toml sg13g2_dlhq_1
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice signoff/epiguard.toml
	signoff extract signoff/epiguard.toml $*

lib: $(LIBS)
# one library a corner
define LIB_RULE
build/lib/$(1)/epiguard_$(1).lib: $$(EXTRACTED) $$(GDS) $$(wildcard characterize/*.py) epiguard/spice.py epiguard/gdsio.py epiguard/kit.py characterize/cells.toml signoff/epiguard.limits.toml | venv
	$$(PY) -m characterize lib --corner $(1) --cells $$(CELLS) --netlists build/extracted --gds build/gds \
	    --out $$@ --work build/char/$(1) --jobs $$(JOBS)
endef
$(foreach c,$(CORNERS),$(eval $(call LIB_RULE,$(c))))

verilog: $(VERILOG)
build/verilog/%.v: build/lib/tt/epiguard_tt.lib cells/$$*/$$*.v $(wildcard characterize/*.py) | venv
	$(PY) -m characterize verilog --lib $< --cells $* --src cells --out build/verilog

# the datasheet, from the libraries and LEF files
datasheet: build/doc/datasheet.rst
build/doc/datasheet.rst: $(LIBS) $(LEFS) characterize/datasheet.py characterize/verilog.py cells/library.toml epiguard/library.py | venv
	$(PY) -m characterize datasheet --lib $(LIBS) --lef-dir build/lef --out $@

# The row template, measured again from the kit's cells. signoff holds the committed table
# equal to this one, and the decks read the committed table.
rules: build/$(TEMPLATE)
build/$(TEMPLATE): epiguard/measure_template.py epiguard/template.py epiguard/gdsio.py epiguard/kit.py epiguard/lef.py \
                  epiguard/netlist.py epiguard/groups.py | venv
	$(PY) -m epiguard.measure_template --out $@

# the decks on our cells, then the kit run; each spacing report is cross-checked with gdstk
decks: $(DECKS) build/decks/kit/results.rst
	@cat $(DECKS:.json=.txt)
	@cat build/decks/kit/results.rst

# The decks judge by rules/sg13g2_hardening.toml, which holds the pair minimum; a cell with
# copies would stay unjudged (exit 3) until the copy minimum joins it (signoff/pending:
# epiguard_decks:spacing:minimum), and exit 3 passes here. A finding (1) prints the cell's
# table and stops make, as does a deck that cannot run (2).
JUDGE := $(if $(RULES),--rules $(RULES),--unjudged "rules/sg13g2_hardening.toml is missing")

build/decks/%.json: build/gds/%.gds cells/$$*/$$*.spice cells/$$*/$$*.groups.toml $(DECK_SRC) $(RULES) $(TEMPLATE) | venv
	@mkdir -p $(@D)
	$(PY) -m epiguard --path $< --topcell $* --schematic cells/$*/$*.spice --groups cells/$*/$*.groups.toml \
	    $(JUDGE) --template $(TEMPLATE) --run_dir build/decks > /dev/null || { status=$$?; [ $$status -eq 3 ] || { [ $$status -ne 1 ] || cat build/decks/$*.txt; exit $$status; }; }
	$(PY) -m epiguard.crosscheck $@ > build/decks/$*.crosscheck.txt

build/decks/kit/results.rst: $(wildcard kit/*.groups.toml) $(DECK_SRC) $(TEMPLATE) | venv
	@mkdir -p $(@D)
	$(PY) -m epiguard.kitrun --run_dir $(@D) > /dev/null

# the kit run's table into doc/results.rst
kit-decks: build/decks/kit/results.rst
	$(PY) -m epiguard.kitrun --run_dir build/decks/kit --doc doc/results.rst

table: $(GDS) $(DECKS) | venv
	@$(PY) -m epiguard.area --gds-dir build/gds

# The critical-charge study of ep_dice_lat_1 and sg13g2_dlhq_1 at tt and ss, outside `make
# check`: build/seu/qcrit_CORNER.csv, the step check and the plots. Its csv files are committed
# in seu/results/ (cp build/seu/qcrit_*.csv build/seu/qcrit_step.txt seu/results/); pytest reruns a
# subset against them.
seu: $(EXTRACTED) build/extracted/sg13g2_dlhq_1.spice | venv
	$(PY) -m seu.qcrit --out build/seu --work build/seu/runs --run "make seu, $$(date -u +%F), on $$(nproc) cores"

# The pair spacing minimum of the decks (seu/minimum.py, doc/seu_study.rst). `make spacing`
# regenerates rules/sg13g2_hardening.toml into build/rules/ from the committed file's grid
# brackets, which lead to the same grid points as a search from nothing, and signoff's rebuilt
# check holds the two equal; it never rewrites the committed file. `make spacing-full` searches
# from nothing, outside `make check`.
SEU_SRC := $(wildcard seu/*.py) seu/collection.toml cells/ep_dice_lat_1/ep_dice_lat_1.groups.toml kit/sg13g2_dlhq_1.groups.toml
spacing: build/rules/sg13g2_hardening.toml
build/rules/sg13g2_hardening.toml: rules/sg13g2_hardening.toml $(SEU_SRC) $(GDS) $(EXTRACTED) build/extracted/sg13g2_dlhq_1.spice | venv
	@mkdir -p build/seu
	$(PY) -m seu.minimum --out $@ --brackets rules/sg13g2_hardening.toml --keep-run --work build/seu/spacing > build/seu/spacing.txt \
	    || { cat build/seu/spacing.txt; exit 1; }
spacing-table: $(SEU_SRC) $(GDS) $(EXTRACTED) | venv
	$(PY) -m seu.minimum --table 10 20 40 60 100 --out build/seu --work build/seu/spacing-table
spacing-full: $(SEU_SRC) $(GDS) $(EXTRACTED) build/extracted/sg13g2_dlhq_1.spice | venv
	$(PY) -m seu.minimum --out build/rules/sg13g2_hardening.toml --work build/seu/spacing-full \
	    --run "make spacing-full, $$(date -u +%F), on $$(nproc) cores"

# the charge-collection model on the drains of ep_dice_lat_1's node Q1: its check, the
# sensitivity table and the plots (doc/seu_study.rst)
collection: build/seu/collection.txt
build/seu/collection.txt: seu/collection.py seu/study.py seu/collection.toml build/gds/ep_dice_lat_1.gds \
                          cells/ep_dice_lat_1/ep_dice_lat_1.spice cells/ep_dice_lat_1/ep_dice_lat_1.groups.toml \
                          epiguard/netlist.py epiguard/groups.py | venv
	$(PY) -m seu.collection --out build/seu > /dev/null

# the block ep_cfgreg8, placed and routed by OpenROAD-flow-scripts from a clean run folder
BLOCK     := build/block
BLOCK_SRC := $(wildcard block/ep_cfgreg8/*.v block/ep_cfgreg8/*.sdc block/ep_cfgreg8/*.mk block/ep_cfgreg8/hooks/*.tcl)
FLOW_OUT  := $(BLOCK)/flow/results/ihp-sg13g2/ep_cfgreg8/base

block: $(BLOCK)/6_final.odb $(BLOCK)/placement.txt $(BLOCK)/slack.txt
	@cat $(BLOCK)/placement.txt
	@cat $(BLOCK)/slack.txt

# The flow's log is long, so it goes to flow.log and only its end is printed on a failure.
$(BLOCK)/6_final.odb: $(BLOCK_SRC) $(GDS) $(LEFS) $(LIBS)
	@test -d "$(FLOW_HOME)" || { echo "make block: FLOW_HOME does not name OpenROAD-flow-scripts' flow folder" >&2; exit 1; }
	rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	$(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/ep_cfgreg8/config.mk \
	    PROJECT_DIR=$(CURDIR) EPIGUARD_CELLS="$(CELLS)" WORK_HOME=$(CURDIR)/$(BLOCK)/flow NUM_CORES=$(JOBS) \
	    finish > $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; exit 1; }
	cp $(addprefix $(FLOW_OUT)/6_final.,gds def v sdc spef) $(BLOCK)/
	cp $(FLOW_OUT)/6_final.odb $@

# each copy and its clock tree in its own band, and the least gaps between copies
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
$(BLOCK)/placement.txt: $(BLOCK)/6_final.odb block/ep_cfgreg8/config.mk epiguard/placement.py epiguard/netlist.py | venv
	$(PY) -m epiguard.placement --def $(BLOCK)/6_final.def --gds $(BLOCK)/6_final.gds --config block/ep_cfgreg8/config.mk \
	    --lef $(KIT_LEF) $(LEFS) > $@.new || { cat $@.new; exit 1; }
	mv $@.new $@

$(BLOCK)/slack.txt: $(BLOCK)/6_final.odb block/ep_cfgreg8/timing.tcl epiguard/slack.py | venv
	BLOCK_RESULTS=$(BLOCK) BLOCK_ENDS=$(BLOCK)/ends.txt EPIGUARD_LIBS="$(LIBS)" \
	    openroad -exit -no_init block/ep_cfgreg8/timing.tcl > $(BLOCK)/timing.log 2>&1 || { tail -20 $(BLOCK)/timing.log; exit 1; }
	$(PY) -m epiguard.slack $(BLOCK)/ends.txt > $@.new || { cat $@.new; exit 1; }
	mv $@.new $@

# the kit's DRC and LVS on the routed block, outside `make check` (signoff runs its own)
block-kit: $(BLOCK)/6_final.odb build/cdl/epiguard.cdl
	EPIGUARD_CDL=build/cdl/epiguard.cdl block/kit_decks.sh $(BLOCK) ep_cfgreg8 $(BLOCK)/kit

# release views
release: lef cdl lib verilog datasheet
	cp $(LEFS) lef/
	mkdir -p cdl && cp build/cdl/epiguard.cdl cdl/
	cp $(foreach c,$(CORNERS),build/lib/$(c)/epiguard_$(c).lib) lib/
	cp $(VERILOG) verilog/
	cp build/doc/datasheet.rst doc/

# tests read GDS and netlists
test: venv gds extract lib
	$(PY) -m pytest -q tests

signoff: gds lef cdl extract lib verilog datasheet rules spacing block
	signoff run signoff/epiguard.toml

# Every stage runs even when one before it fails, so that one CI run shows both verdicts.
STAGES := venv gds lef cdl extract lib verilog datasheet rules decks table collection spacing block test signoff
check:
	@rc=0; for stage in $(STAGES); do \
	  t0=$$(date +%s.%N); $(MAKE) --no-print-directory $$stage || rc=1; \
	  awk -v s=$$stage -v t0=$$t0 -v t1=$$(date +%s.%N) 'BEGIN { printf "make check: stage %-10s %6.1f s\n", s, t1 - t0 }'; \
	done; exit $$rc

clean:
	rm -rf build
