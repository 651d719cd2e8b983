# Kosrin receiver slice
SHELL := bash
PYTHON ?= python3
CONFIG := signoff/kosrin.toml
CORNER ?= tt_025C_1v80
export PYTHONPATH := $(CURDIR)/scripts
export SPICE_USERINIT_DIR ?= $(CURDIR)/scripts/spiceinit

.PHONY: lane lane-behavioural check test signoff channel plots clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER) --out build/lane

# the same lane deck with behavioural stand-ins in place of the cells not named in SWAPPED
SWAPPED ?=
BEHAVIOURAL_DIR ?= build/lane-behavioural
lane-behavioural:
	mkdir -p $(BEHAVIOURAL_DIR)
	scripts/corner_header.sh tt > $(BEHAVIOURAL_DIR)/header.spice
	$(PYTHON) -m kosrin.standins $(SWAPPED) > $(BEHAVIOURAL_DIR)/cells.spice
	SIGNOFF_HEADER=$(CURDIR)/$(BEHAVIOURAL_DIR)/header.spice SIGNOFF_NETLIST=$(CURDIR)/$(BEHAVIOURAL_DIR)/cells.spice \
	SIGNOFF_DIR=$(CURDIR)/$(BEHAVIOURAL_DIR) SIGNOFF_VDD=1.8 SIGNOFF_CORNER=tt_025C_1v80 \
	$(PYTHON) -m kosrin.lane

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
