# Kosrin receiver slice
SHELL := bash
PYTHON ?= python3
CONFIG := signoff/kosrin.toml
CORNER ?= tt_025C_1v80
export PYTHONPATH := $(CURDIR)/scripts
export SPICE_USERINIT_DIR ?= $(CURDIR)/scripts/spiceinit

.PHONY: lane model logic check test signoff channel plots clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0 -j 2 --out build/lane

model:
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 2 --out build/model

logic:
	signoff sim $(CONFIG) logic reset -j 2 --out build/logic

check:
	bash scripts/install.sh
	$(MAKE) test
	$(MAKE) signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	cat signoff/pending
	signoff run $(CONFIG) -j $$(nproc)

channel:
	$(MAKE) -C channel netlists

plots:
	$(MAKE) -C channel plot

clean:
	rm -rf build
