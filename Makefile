# Kosrin receiver slice
SHELL := bash
PYTHON ?= python3
CONFIG := signoff/kosrin.toml
CORNER ?= tt_025C_1v80
export PYTHONPATH := $(CURDIR)/scripts
export SPICE_USERINIT_DIR ?= $(CURDIR)/scripts/spiceinit

.PHONY: lane model logic flow flow-png layout layout-png check test signoff channel plots clean

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER) --samples 0 -j 2 --out build/lane

model:
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 -j 2 --out build/model

logic:
	signoff sim $(CONFIG) logic reset -j 2 --out build/logic

flow:
	signoff sim $(CONFIG) flow -j 1 --out build/flow

FLOW_GDS = build/flow/spec/flow/tt_025C_1v80/results/sky130hd/kosrin/base/6_final.gds

flow-png:
	test -s $(FLOW_GDS) || $(MAKE) flow
	$(PYTHON_EXE) scripts/flow_png.py $(FLOW_GDS) doc/rx_logic_routed.png

# delay_ring from the kit's device generators; Magic runs in an empty folder, so no saved cell is read
layout:
	rm -rf build/layout
	mkdir -p build/layout/work
	cd build/layout/work && LAYOUT_OUT=.. magic -dnull -noconsole \
	  -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/delay_ring.tcl \
	  </dev/null >../magic.log 2>&1 || (tail -20 ../magic.log; exit 1)
	grep -q '^delay_ring ' build/layout/magic.log
	test -s build/layout/delay_ring.gds

layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/delay_ring.gds doc/delay_ring_layout.png

check:
	bash scripts/install.sh
	$(MAKE) test
	$(MAKE) layout
	$(MAKE) signoff

test:
	$(PYTHON) -m pytest -q tests

# both configurations run, and either one failing fails the target
signoff:
	cat signoff/pending
	status=0; \
	signoff run $(CONFIG) -j $$(nproc) || status=1; \
	signoff run signoff/delay_ring.toml -j $$(nproc) || status=1; \
	exit $$status

channel:
	$(MAKE) -C channel netlists

plots:
	$(MAKE) -C channel plot

clean:
	rm -rf build
