# python packages live in a virtual environment under build/, first on PATH for every recipe and for
# the commands that signoff runs, so a system python that refuses pip install is never touched
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(CURDIR)/$(VENV)/bin/python3
PACKAGES := numpy==2.2.6 pytest==8.3.5 gdstk==0.9.62
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all venv trains logic sizing layout model model-trains model-false model-scan test demo pending results crossings loop-startup clean

all: venv trains logic sizing layout model

venv: $(VENV)/ready

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	touch $@

# only the plots outside CI need matplotlib
$(VENV)/plots: | $(VENV)/ready
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check matplotlib==3.10.3
	touch $@

trains: build/trains/trains.json

build/trains/trains.json: ct/trains.py | $(VENV)/ready
	$(PYTHON) -m ct.trains build/trains

logic: build/ct_ctrl.spice

build/ct_ctrl.spice: rtl/ct_ctrl.sv rtl/netlist.py | $(VENV)/ready
	TMPDIR=/tmp $(PYTHON) rtl/netlist.py --output $@

sizing: build/sizing/nfet_tt.json

build/sizing/nfet_tt.json: sizing/gmid.py sizing/kit.py | $(VENV)/ready
	$(PYTHON) sizing/gmid.py build/sizing

layout: build/layout/ct_dled.gds

build/layout/ct_dled.gds: layout/core.py cells/ct_dled.spice | $(VENV)/ready
	$(PYTHON) layout/core.py $@

model: build/model/coast_tick.osdi

build/model/coast_tick.osdi: model/coast_tick.va
	mkdir -p build/model
	openvaf $< -o $@

# outside CI: long records on the model, with the parameters of a model bench run at tt
MODEL_PARAMETERS ?= build/signoff/channel.sim.model/spec/model/tt/model_parameters.json

model-trains model-false: model-%: model trains
	$(PYTHON) -m ct.records $* --parameters $(MODEL_PARAMETERS)

model-scan: model trains | $(VENV)/plots
	$(PYTHON) -m ct.records scan --parameters $(MODEL_PARAMETERS)
	$(PYTHON) doc/threshold_scan.py build/records/scan.json doc/threshold_scan.png

pending:
	@echo "signoff/pending (open items):"
	@cat signoff/pending

test: all pending
	$(PYTHON) -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

demo: all
	signoff sim signoff/channel.toml timing --corner tt --samples 0

# after signoff run signoff/channel.toml
results:
	$(PYTHON) -m ct.results --readme README.md doc/results.rst

# outside CI: the block benches and the timing bench at the crossings, then the document's table
CROSSINGS := slow_cold,fast_hot,slow_low_rc,fast_high_rc
CROSSING_BENCHES := timing disc dac delay input stability power
CROSSING_JOBS ?= 2

crossings: all
	mkdir -p build
	status=0; commit=$$(git describe --always --dirty); \
		signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 \
		-j $(CROSSING_JOBS) --out build/crossings > build/crossings.log 2>&1 || status=$$?; \
		cat build/crossings.log; \
		$(PYTHON) -m ct.results --config crossings/crossings.toml --run build/crossings \
		--crossings build/crossings.log --corners $(CROSSINGS) --command "make crossings" \
		--commit "$$commit" doc/crossings_table.rst && exit $$status

# outside CI: the mean loop's start-up from a ramp of vdd, at the typical and both cold corners
STARTUP_CORNERS := tt,ss_cold,ff_cold

loop-startup: all
	mkdir -p build
	status=0; signoff sim startup/startup.toml mean_startup --corner $(STARTUP_CORNERS) --samples 0 -j 2 \
		--out build/startup > build/startup.log 2>&1 || status=$$?; \
		cat build/startup.log; cp build/startup/spec/table.md build/startup_summary.md && exit $$status

clean:
	rm -rf build
