# ---------------------------------------------------------------------------------------------------------------
# sim.mk                                block model check in Icarus
# ---------------------------------------------------------------------------------------------------------------

BLOCK_SIM_MODELS ?= verilog/INV_1.v verilog/MAJ3_1.v verilog/DLXDICE_1.v verilog/DFFDICE_1.v
BLOCK_SIM_DIR    := build/block/sim
BLOCK_SIM_FILES  := block/counter4_rtl.v block/counter4_tmr.v block/counter4_tb.v

.PHONY: block-sim

# Icarus drops specify blocks unless -gspecify is given, and the testbench must run with the cells' delays.
# The run passes only on the PASS line, because a crash or a truncated log also ends without one.
block-sim:
	mkdir -p $(BLOCK_SIM_DIR)
	iverilog -g2012 -gspecify -o $(BLOCK_SIM_DIR)/counter4.vvp -s counter4_tb $(BLOCK_SIM_MODELS) $(BLOCK_SIM_FILES)
	vvp -n $(BLOCK_SIM_DIR)/counter4.vvp > $(BLOCK_SIM_DIR)/counter4.log; \
	    status=$$?; cat $(BLOCK_SIM_DIR)/counter4.log; test $$status -eq 0
	grep "^COUNTER4 PASS" $(BLOCK_SIM_DIR)/counter4.log
