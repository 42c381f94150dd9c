# ---------------------------------------------------------------------------------------------------------------
# flow.mk                               place, route and stream the block
# ---------------------------------------------------------------------------------------------------------------

BLOCK_OUT      := build/block
BLOCK_NETLIST  := block/counter4_tmr.v
BLOCK_TOP      := counter4_tmr
BLOCK_CELLS    := $(filter-out woks3v3,$(basename $(notdir $(wildcard lef/*.lef))))
BLOCK_TECH_LEF  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef

.PHONY: block

# The flow reads the committed LEFs in lef/, and the stream-out takes every cell from its built GDS. Old results
# are removed first, so that a failed run leaves nothing for sign-off to judge.
block: $(BLOCK_CELLS:%=build/gds/%.gds) build/lef/.stamp $(BLOCK_NETLIST) block/flow.tcl block/stream.py | $(INSTALL)
	mkdir -p $(BLOCK_OUT)
	rm -f $(BLOCK_OUT)/6_final.* $(BLOCK_OUT)/report.txt
	BLOCK_OUT=$(BLOCK_OUT) BLOCK_NETLIST=$(BLOCK_NETLIST) BLOCK_TOP=$(BLOCK_TOP) \
	    openroad -exit -no_init block/flow.tcl > $(BLOCK_OUT)/flow.log 2>&1 || { tail -n 20 $(BLOCK_OUT)/flow.log; exit 1; }
	$(PYTHON) block/stream.py --def $(BLOCK_OUT)/6_final.def --tech-lef $(BLOCK_TECH_LEF) --lef-dir lef \
	    --gds-dir build/gds --top $(BLOCK_TOP) --out $(BLOCK_OUT)/6_final.gds
	cat $(BLOCK_OUT)/report.txt
