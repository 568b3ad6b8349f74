ROOT := $(abspath ..)
WORK := $(ROOT)/build/block
NUM_CORES ?= $(shell nproc)

.PHONY: all clean
all:
	mkdir -p $(WORK)
	$(MAKE) -C $(WORK) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(ROOT)/block/config.mk \
		WORK_HOME=$(WORK) NUM_CORES=$(NUM_CORES)

clean:
	rm -rf $(WORK)
