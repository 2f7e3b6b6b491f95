ROOT := $(CURDIR)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main test test-own signoff op-record model-record check-model plots crossings layout layout-png flow

all: main

# Included after all, so that its targets do not become the default goal.
include rtl/Makefile.inc

main: cosim
	signoff sim signoff/atrgc13.toml main --corner typ

test: test-own signoff

test-own: test-rtl cosim-test
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# The configurations run side by side: atrgc13 on every core, the smaller
# ones on two each, so that they fill the cores that atrgc13's long tail
# leaves idle. Each log is printed whole once all have ended.
SIDE_JOBS ?= 2

signoff: cosim layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    jobs=$$([ $$name = atrgc13 ] && nproc || echo $(SIDE_JOBS)); \
	    (signoff run -j $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    echo "== $$config"; cat build/logs/$$name.log; \
	    [ "$$(cat build/logs/$$name.rc)" = 0 ] || status=1; \
	done; exit $$status

# Level table and saturation margins, recorded in doc/operating_point.txt.
op-record:
	python3 benches/record_op.py > doc/operating_point.txt

# The model's typ parameters (model/atrgc13_typ.svh), which the logic bench
# uses, from the model bench's block runs at typ; check-model fails when a
# block has moved one of them by more than 1%.
MODEL_RUN := build/model_typ
MODEL_TYP = rm -rf $(MODEL_RUN) \
	&& { signoff sim signoff/atrgc13.toml model --corner typ --samples 0 --out $(MODEL_RUN) > $(MODEL_RUN).log \
	     || { cat $(MODEL_RUN).log; exit 1; }; } \
	&& python3 benches/record_model.py $(1) $(MODEL_RUN)/spec/model/typ/model_parameters.svh

model-record: cosim layout
	$(call MODEL_TYP,record)

check-model: cosim layout
	$(call MODEL_TYP,check)

# Datasheet curves (doc/*.png) from the extracted core at the five corners;
# needs matplotlib and takes about 5 minutes on 3 cores.
plots: cosim layout
	python3 benches/plot_datasheet.py

# Every bench at the crossings, outside CI; rewrites runs/crossings.txt.
crossings: cosim
	benches/crossings.sh

# LAYOUT
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
LAYOUT_GDS := build/rgc_input.gds build/interstage.gds build/trim_array.gds

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: $(wildcard layout/*.py) $(wildcard cells/*.spice)
	klayout -zz -r layout/core.py

layout-png: doc/core_layout.png

doc/core_layout.png: layout/plot.py $(LAYOUT_GDS)
	klayout -zz -r layout/plot.py

# DIGITAL FLOW
# Every run starts from an empty build/flow, because the stock flow does not
# rebuild when only its configuration changes.
FLOW_CORES ?= 2

flow:
	rm -rf build/flow
	mkdir -p build/flow
	cd build/flow && $(MAKE) -f $(FLOW_HOME)/Makefile FLOW_HOME=$(FLOW_HOME) DESIGN_CONFIG=$(ROOT)/flow/config.mk NUM_CORES=$(FLOW_CORES)
