# ---------------------------------------------------------------------------------------------------------------
# Makefile                              build and test the WOKS library
# ---------------------------------------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

CELLS   := INV_1 TAP FILL1 FILL4
SOURCES := $(wildcard woks/*.py woks/*.toml woks/cells/*.py cells/placements/*.json)
PLACED  := INV_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/woks3v3.lef

.PHONY: all gds lef placements views rules unit checks signoff test clean

all: gds lef

# ---- layouts and abstracts -------------------------------------------------------------------------------------

gds: $(GDS) build/gds/INV_TUTORIAL.gds

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m woks.build gds $*

lef: build/lef/.stamp

build/lef/.stamp: $(SOURCES)
	$(PYTHON) -m woks.build lef $(CELLS)
	touch $@

# ---- lclayout placements ---------------------------------------------------------------------------------------

# Cells are built from the committed placements, so that a build needs no lclayout. This target runs lclayout
# again into build/placements, which sign-off compares with the committed files.
placements:
	$(PYTHON) -m woks.cells.lclayout $(PLACED) --out build/placements

# ---- committed views -------------------------------------------------------------------------------------------

views: lef placements rules
	cp $(LEF) lef/
	cp $(PLACED:%=build/placements/%.json) cells/placements/
	cp build/doc/rule_study.rst doc/

# ---- rule table study ------------------------------------------------------------------------------------------

# Every rule row drawn at its value and one grid step under it, through Magic's full rules and the kit's deck.
# The report is committed as doc/rule_study.rst, which sign-off compares with this build.
rules:
	$(PYTHON) -m woks.rule_study --out build/rules --report build/doc/rule_study.rst

# ---- tests -----------------------------------------------------------------------------------------------------

unit: gds
	$(PYTHON) -m pytest -q tests

checks: gds
	$(PYTHON) -m woks.checks.npc $(GDS)
	$(PYTHON) -m woks.junction --gds build/gds --out build/junction

signoff: all placements rules
	$(SIGNOFF) run signoff/woks.toml
	$(SIGNOFF) run signoff/tutorial_inverter.toml

test: all unit checks signoff
	$(PYTHON) -m woks.threshold --report build/signoff/tutorial_inverter/report.json
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
