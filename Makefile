PYTHON ?= python3
JOBS ?= 8
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build circuits sine test signoff pytest clean

all: build sine

include mk/rtl.mk
include mk/layout.mk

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

pytest:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
