ROOT ?= $(CURDIR)
IVERILOG ?= iverilog
VVP ?= vvp
NGSPICE ?= ngspice

RTL_BUILD := $(ROOT)/build
RTL_SOURCES := $(ROOT)/rtl/trim_search.sv
COSIM_IMAGE := $(RTL_BUILD)/trim_search_cosim.vvp
RTL_TEST_IMAGE := $(RTL_BUILD)/trim_search_tb.vvp
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: cosim test-rtl cosim-test logic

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

# LOGIC BENCHES
# Both print their figure and exit 0 whatever it is, so that the sign-off
# judges the figure. A compile or run that fails stops the target.
LOGIC_BENCH_IMAGE := $(RTL_BUILD)/logic_bench.vvp
LOGIC_RESET_IMAGE := $(RTL_BUILD)/logic_reset.vvp

$(LOGIC_BENCH_IMAGE): $(ROOT)/benches/logic_bench.sv $(ROOT)/model/atrgc13_model.sv $(RTL_SOURCES) $(ROOT)/benches/tester.svh
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -I$(ROOT)/benches -s logic_bench -o $@ $(filter %.sv,$^)

$(LOGIC_RESET_IMAGE): $(ROOT)/benches/logic_reset.sv $(RTL_SOURCES)
	mkdir -p $(@D)
	$(IVERILOG) $(IVERILOG_FLAGS) -s logic_reset -o $@ $^

logic: $(LOGIC_BENCH_IMAGE) $(LOGIC_RESET_IMAGE)
	$(VVP) -n $(LOGIC_BENCH_IMAGE)
	$(VVP) -n $(LOGIC_RESET_IMAGE)
