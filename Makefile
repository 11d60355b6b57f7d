SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python3
CORNER ?= tt_0v70_25c
JOBS ?= $(shell nproc)
export PATH := $(abspath $(VENV))/bin:$(PATH)
export MPLBACKEND := Agg

.PHONY: setup test lane lane-mismatch bench signoff channel channel-robustness crossed-corners transmitter plots budget model model-speed flow flow-png clean

setup: $(VENV)/stamp

$(VENV)/stamp: requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH" >&2; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH" >&2; exit 1; }
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PYTHON) -m pytest -q -n $(JOBS) tests

lane: setup
	signoff sim signoff/reumon.toml lane --corner $(CORNER)

bench: setup
	@test -n "$(BENCH)" || { echo "error: name a bench, as in make bench BENCH=eye" >&2; exit 1; }
	signoff sim signoff/reumon.toml $(BENCH) --corner $(CORNER)

model: setup
	$(MAKE) -C model model_tb

# simulated bits a second of the model alone at fixed codes
model-speed: setup
	$(MAKE) -C model speed PARAMS=$(abspath model/params/tt.txt)

signoff: setup
	signoff run signoff/reumon.toml -j $(JOBS)

# generated sources, committed
channel: setup
	$(PYTHON) channel/build_channel.py

# the fit's runs and the lane on channel_connector at every corner, outside CI for their cost
channel-robustness: setup
	status=0; for corner in ss_0v665_125c tt_0v70_25c ff_0v735_m40c; do \
		REUMON_CHANNEL=connector signoff sim signoff/reumon.toml lane --corner $$corner --at wire=1 \
			--out build/sim/connector_$$corner -j 1 || status=1; \
	done; exit $$status

# the lane at one corner with the data clock path under the mismatch of any clock_spacing seed; CI runs seed 22 at ss as the bench lane_mismatch
lane-mismatch: setup
	@test -n "$(SEED)" || { echo "error: name a seed of the clock_spacing bench, as in make lane-mismatch SEED=7" >&2; exit 1; }
	REUMON_CLOCK_SEED=$(SEED) signoff sim signoff/reumon.toml lane --corner $(CORNER) --at wire=1 \
		--out build/sim/lane_mismatch_$(CORNER)_seed$(SEED) -j 1

# each block's shortest bench at the crossings of the corner ranges, outside CI, JOBS runs at a time
CROSSED_BENCHES := rl ctle_ac slicer slicer_ref pi demux eye
# Each crossing repeats its corner's temperature for --at, which overrides the temperature of a
# row's own at, so that every row of a bench is judged at the crossing itself.
CROSSINGS := ss_0v665_m40c=-40 ff_0v665_125c=125 ff_0v735_m40c_passives_high=-40 ss_0v665_125c_passives_low=125
CROSSING_NAMES := $(foreach crossing,$(CROSSINGS),$(firstword $(subst =, ,$(crossing))))
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach crossing,$(CROSSING_NAMES),build/crossed/$(bench)/$(crossing)))

crossed-corners: setup
	@test -x /usr/bin/time || { echo "error: /usr/bin/time, which counts each run's CPU seconds, is missing" >&2; exit 1; }
	rm -rf build/crossed
	$(MAKE) -k -j $(JOBS) $(CROSSED_RUNS); \
	$(PYTHON) -m measure.crossed $(CROSSED_RUNS) --out build/crossed/table.rst

# signoff sim exits 1 on a missed row as well as on a failed run, so its code is kept for the table
.PHONY: $(CROSSED_RUNS)
$(CROSSED_RUNS):
	mkdir -p $@
	/usr/bin/time -q -o $@/cpu.txt -f "%U %S" signoff sim benches/crossed_corners.toml $(word 3,$(subst /, ,$@)) \
		--corner $(word 4,$(subst /, ,$@)) --at wire=1 \
		--at temp=$(lastword $(subst =, ,$(filter $(word 4,$(subst /, ,$@))=%,$(CROSSINGS)))) \
		--out $@/sim -j 1 > $@/sim.log 2>&1; \
		echo $$? > $@/exit.txt

transmitter: setup
	$(PYTHON) benches/make_tx.py

# generated, committed: doc/eye_*.png and doc/model_*.png from the eye bench at every corner and the
# model bench at tt, all at wire=1, which run here in build/plots; the eye runs take a core each
PLOT_RUNS := build/plots
EYE_CORNERS := tt_0v70_25c ss_0v665_125c ff_0v735_m40c
plots: setup
	rm -rf $(PLOT_RUNS) && mkdir -p $(PLOT_RUNS)
	pids=""; for corner in $(EYE_CORNERS); do \
		signoff sim signoff/reumon.toml eye --corner $$corner --at wire=1 --out $(PLOT_RUNS)/eye_$$corner -j 1 \
			> $(PLOT_RUNS)/eye_$$corner.txt 2>&1 & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status != 0 ]; then tail -n 5 $(PLOT_RUNS)/eye_*.txt >&2; echo "error: an eye bench run failed" >&2; exit 1; fi
	REUMON_TRACE=1 signoff sim signoff/reumon.toml model --corner tt_0v70_25c --at wire=1 --out $(PLOT_RUNS)/model -j 1
	$(PYTHON) benches/plot_eye.py $(foreach corner,$(EYE_CORNERS),$(PLOT_RUNS)/eye_$(corner)/spec/eye/$(corner)_wire_1.0)
	$(PYTHON) benches/plot_model.py $(PLOT_RUNS)/model/spec/model/tt_0v70_25c_wire_1.0

# the link budget, and beside it the figures of a run given as VALUES=.../spec/values.csv (WIRE=2 for doubled loads)
budget: setup
	$(PYTHON) budget/link_budget.py $(if $(VALUES),--values $(VALUES)) $(if $(WIRE),--wire $(WIRE))

# the logic through the stock flow, work in build/flow
flow:
	python3 flow/flow.py

# generated, committed: the routed layout of build/flow, drawn by KLayout
flow-png:
	@test -n "$$PYTHON_EXE" || { echo "error: PYTHON_EXE, a Python with the klayout module, is not set" >&2; exit 1; }
	$$PYTHON_EXE flow/layout_png.py --work build/flow --out doc/flow_layout.png

clean:
	rm -rf build
