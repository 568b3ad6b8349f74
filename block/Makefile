ROOT := $(abspath ..)
WORK := $(ROOT)/build/block
RESULTS := $(WORK)/results/sky130hd/aon_bridge/base
NUM_CORES ?= $(shell nproc)
FLOW = $(MAKE) -C $(WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/block/config.mk \
	WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES)

.PHONY: all synth clean_synth clean
all:
	mkdir -p $(WORK)
	$(FLOW)
	RESULTS=$(RESULTS) OUT=$(WORK)/aon_bridge_placed.def openroad -exit -no_init placed_def.tcl

# The level fault needs the synthesised netlist alone.
synth clean_synth:
	mkdir -p $(WORK)
	$(FLOW) $@

clean:
	rm -rf $(WORK)
