PYTHON ?= python3
JOBS ?= 8
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build circuits sine test signoff pytest clean crossings settled raised flow routed datasheet

all: build sine

include mk/rtl.mk
include mk/layout.mk
include mk/model.mk

build: circuits rtl synth delays power layout

circuits: circuits/cdac.spice

circuits/cdac.spice: circuits/gen_cdac.py
	$(PYTHON) circuits/gen_cdac.py $@

sine: build
	signoff sim signoff/zanvik.toml sine --corner tt

test: build signoff pytest

signoff:
	@mkdir -p build; status=0; for config in $(CONFIGS); do \
	  signoff run -j $(JOBS) $$config | tee build/signoff-$$(basename $$config .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; exit $$status

# shortest benches at the crossings of the ranges, outside CI
crossings: build
	@mkdir -p build; for bench in timing stress; do \
	  signoff sim benches/crossings/crossings.toml $$bench | tee build/crossings-$$bench.log; done

# codes against a copy with three times longer settling delays, outside CI
settled: build
	@mkdir -p build; for corner in tt slow_cold; do \
	  signoff sim benches/blocks.toml settled --corner $$corner | tee build/settled-$$corner.log; done

# the register's delays raised by half against the settled codes, outside CI
raised: build
	@mkdir -p build; for corner in tt fast_hot; do \
	  signoff sim benches/blocks.toml raised --corner $$corner | tee build/raised-$$corner.log; done

# the register through the kit's OpenROAD flow, in build/flow
flow: synth
	bash flow/run_flow.sh

# delays include and power figure of the routed register with its SPEF, in
# build/routed
ROUTED := build/flow/results/ihp-sg13g2/sar_logic/base
routed: flow $(RTL_BUILD)/sg13g2_stdcell_icarus.v
	mkdir -p build/routed
	CELL_LIB_DIR=$(CELL_DIR)/lib RTL_BUILD=build/routed SAR_NETLIST=$(ROUTED)/6_final.v \
	  SAR_SPEF=$(ROUTED)/6_final.spef SAR_DELAYS=build/routed/sar_delays_routed.inc \
	  sta -no_init -exit flow/sar_logic_delays.tcl > build/routed/delays.log 2>&1 || \
	  { cat build/routed/delays.log; exit 1; }
	iverilog -g2012 -o build/routed/sar_logic_power_tb.vvp $(CELL_DIR)/verilog/sg13g2_udp.v \
	  $(RTL_BUILD)/sg13g2_stdcell_icarus.v $(ROUTED)/6_final.v rtl/sar_logic_power_tb.sv
	cd build/routed && vvp -n sar_logic_power_tb.vvp > power_tb.log
	CELL_LIB_DIR=$(CELL_DIR)/lib RTL_BUILD=build/routed SAR_NETLIST=$(ROUTED)/6_final.v \
	  SAR_SPEF=$(ROUTED)/6_final.spef sta -no_init -exit flow/sar_logic_power.tcl > build/routed/power.log 2>&1 || \
	  { cat build/routed/power.log; exit 1; }
	grep -E 'to output|to DONE|after the controls' build/routed/delays.log
	cat build/routed/sar_power_routed.txt

# datasheet, its plots and the README's results table from the outputs of make signoff
# (make datasheet RUN="CI run of COMMIT" SIGNOFF_OUT=FOLDER)
SIGNOFF_OUT ?= build/signoff
datasheet:
	@test -n "$(RUN)" || { echo 'name the run: make datasheet RUN="CI run of COMMIT"'; exit 1; }
	$(PYTHON) -m zanvik.datasheet "$(RUN)" $(SIGNOFF_OUT)/zanvik/spec $(SIGNOFF_OUT)/comparator/spec

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
