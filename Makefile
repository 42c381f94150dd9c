# ---------------------------------------------------------------------------------------------------------------
# Makefile                              build and test the WOKS library
# ---------------------------------------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

CELLS   := INV_1 TAP FILL1 FILL4
SOURCES := $(wildcard woks/*.py woks/*.toml woks/cells/*.py)
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := $(CELLS:%=build/lef/%.lef) build/lef/woks3v3.lef

.PHONY: all gds lef views unit checks signoff test clean

all: gds lef

# ---- layouts and abstracts -------------------------------------------------------------------------------------

gds: $(GDS)

build/gds/%.gds: $(SOURCES)
	$(PYTHON) -m woks.build gds $*

lef: build/lef/.stamp

build/lef/.stamp: $(SOURCES)
	$(PYTHON) -m woks.build lef $(CELLS)
	touch $@

# ---- committed views -------------------------------------------------------------------------------------------

views: lef
	cp $(LEF) lef/

# ---- tests -----------------------------------------------------------------------------------------------------

unit:
	$(PYTHON) -m pytest -q tests

checks: gds
	$(PYTHON) -m woks.checks.npc $(GDS)
	$(PYTHON) -m woks.junction --gds build/gds --out build/junction

signoff: all
	$(SIGNOFF) run signoff/woks.toml

test: all unit checks signoff
	@echo "---- signoff/pending ----"
	@cat signoff/pending

clean:
	rm -rf build
