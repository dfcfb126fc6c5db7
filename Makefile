PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all trains logic sizing layout test demo pending clean

all: trains logic sizing layout

trains: build/trains/trains.json

build/trains/trains.json: ct/trains.py
	$(PYTHON) -m ct.trains build/trains

logic: build/ct_ctrl.spice

build/ct_ctrl.spice: rtl/ct_ctrl.sv rtl/netlist.py
	TMPDIR=/tmp $(PYTHON) rtl/netlist.py --output $@

sizing: build/sizing/nfet_tt.json

build/sizing/nfet_tt.json: sizing/gmid.py sizing/kit.py
	$(PYTHON) sizing/gmid.py build/sizing

layout: build/layout/ct_dled.gds

build/layout/ct_dled.gds: layout/core.py cells/ct_dled.spice
	$(PYTHON) layout/core.py $@

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: all pending
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

demo: all
	signoff sim signoff/channel.toml timing --corner tt

clean:
	rm -rf build
