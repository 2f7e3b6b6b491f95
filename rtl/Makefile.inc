ROOT ?= $(CURDIR)
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

RTL_BUILD := $(ROOT)/build
RTL_SOURCES := $(ROOT)/rtl/trim_search.sv
COSIM_IMAGE := $(RTL_BUILD)/trim_search_cosim.vvp
RTL_TEST_IMAGE := $(RTL_BUILD)/trim_search_tb.vvp
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: cosim test-rtl cosim-test

# CO-SIMULATION IMAGE
# The wrapper and the testbench are listed first, so their timescale also
# covers trim_search.
$(COSIM_IMAGE): $(ROOT)/rtl/trim_search_cosim.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_search_cosim -o $@ $^

cosim: $(COSIM_IMAGE)

# UNIT TEST
$(RTL_TEST_IMAGE): $(ROOT)/tests/cases/trim_search_tb.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s trim_search_tb -o $@ $^

test-rtl: $(RTL_TEST_IMAGE)
	$(VVP) -n $<

# CO-SIMULATION TEST
# ngspice stalls instead of exiting when d_cosim cannot load the image, so
# the test depends on the image.
cosim-test: $(COSIM_IMAGE)
	cd $(ROOT) && $(NGSPICE) -b tests/cases/cosim_search.sp
