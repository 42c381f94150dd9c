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

.PHONY: all gds lef placements views unit checks signoff test clean

all: gds lef

# ---- layouts and abstracts -------------------------------------------------------------------------------------

gds: $(GDS)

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

views: lef placements
	cp $(LEF) lef/
	cp $(PLACED:%=build/placements/%.json) cells/placements/

# ---- tests -----------------------------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

checks: gds
	$(PYTHON) -m woks.checks.npc $(GDS)
	$(PYTHON) -m woks.junction --gds build/gds --out build/junction

signoff: all placements
	$(SIGNOFF) run signoff/woks.toml

test: all unit checks signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
