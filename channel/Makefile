PYTHON ?= python3
ROOT := $(abspath $(CURDIR)/..)
RUN := cd $(ROOT) && PYTHONPATH=scripts $(PYTHON) -m kosrin.channel

.PHONY: all netlists plot test report

all: netlists plot

netlists:
	$(RUN) generate

plot:
	$(RUN) plot

test:
	cd $(ROOT) && $(PYTHON) -m pytest -q tests/test_channel.py

report:
	$(RUN) report
