# ----------------------------------------------------------------------------
# Makefile    Build, tests and benches of Altispan
# ----------------------------------------------------------------------------

PYTHON  ?= python3
PYTHON_EXE ?= python3
CONFIG  := signoff/altispan.toml
STIMULI := build/stim/.done

.PHONY: all stimuli test prbs7 signoff counter-codes crossed layout clean

all: stimuli layout

# bench stimuli
stimuli: $(STIMULI)

$(STIMULI): stimulus/patterns.py
	$(PYTHON) -m stimulus.patterns build/stim
	touch $@

# unit tests of the measurement and pattern code
test: stimuli
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	$(PYTHON) -m pytest -q tests

# main job: PRBS7 at 500 Mb/s, typical corner
prbs7: stimuli layout
	signoff sim $(CONFIG) prbs7 --corner tt

# whole sign-off
signoff: stimuli layout
	signoff run $(CONFIG)

# counter bench at every delay code, at the locked corners and with the
# passives crossed against the transistors (outside CI)
CODES        := 00 01 10 11
CODE_CORNERS := tt,slow,slow_cold,fast
CODE_CROSSED := fast_wcs,slow_bcs

COUNTER_RUNS  := build/signoff/altispan.sim.counter/spec/counter
CROSSED_RUNS  := build/signoff/altispan_crossed.sim.counter/spec/counter
CODE_FIGURES  := '^(residual_pct|opposite_pct|bridge_low|bridge_above|false_edges|slope_ratio) '

counter-codes: stimuli layout
	mkdir -p build/records
	for code in $(CODES); do \
		at="--at code1=$${code%?} --at code0=$${code#?}"; \
		record=build/records/counter_code$$code.txt; \
		signoff sim $(CONFIG) counter --corner $(CODE_CORNERS) --samples 0 -j 4 $$at > $$record; \
		signoff sim $(CROSSED) counter --corner $(CODE_CROSSED) --samples 0 -j 2 $$at >> $$record; \
		for run in $(COUNTER_RUNS)/* $(CROSSED_RUNS)/*; do \
			echo "== $$(basename $$run)"; grep -hE $(CODE_FIGURES) $$run/run.log $$run/post.log; \
		done >> $$record; \
		cat $$record; \
	done

# each block's shortest bench at the crossed corners (outside CI)
CROSSED         := signoff/crossed/altispan_crossed.toml
CROSSED_CORNERS := fast_hot_low,fast_wcs,slow_bcs,slow_cold_bcs
CROSSED_BENCHES := counter delay schmitt core por

crossed: stimuli layout
	mkdir -p build/records
	for bench in $(CROSSED_BENCHES); do \
		signoff sim $(CROSSED) $$bench --corner $(CROSSED_CORNERS) --samples 0 \
			| tee build/records/crossed_$$bench.txt; \
	done

# receiver core GDS, drawn from the kit's PCells
# The kit's PCell library writes each preprocessed module to one fixed name
# in the temporary folder, so builds that run side by side (the planted
# layout faults) get a folder each.
layout:
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/rx_core.py build/layout/rx_core.gds; \
		status=$$?; rm -rf $$scratch; exit $$status

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Calibration logic
# ----------------------------------------------------------------------------

.PHONY: calib-bench calib-reset calib-flow

# self-checking bench around the channel model's transmitter
calib-bench:
	signoff sim $(CONFIG) calib_bench --corner tt --samples 0

# unknown outputs around reset, in Icarus
calib-reset:
	signoff sim $(CONFIG) calib_reset --corner tt --samples 0

# stock OpenROAD flow, then OpenSTA at the slow and fast corners
calib-flow:
	signoff sim $(CONFIG) calib_flow --corner tt --samples 0

# ----------------------------------------------------------------------------
# Channel model (outside CI)
# ----------------------------------------------------------------------------

MODEL_CORNERS := tt slow slow_cold fast
MODEL_RUNS    := build/signoff/altispan.sim.model/spec/model

.PHONY: model-params model-prbs15 model-cm-sweep

# parameter files fitted from block runs at each corner
# The run's verdict is not the target's: model_params_current misses
# whenever the committed files are stale, which is when this target is
# needed. A corner whose fit failed leaves no file, and the copy fails.
model-params: stimuli layout
	mkdir -p build/records
	-signoff sim $(CONFIG) model --corner tt,slow,slow_cold,fast --samples 0 -j 1 \
		> build/records/model_params.txt
	cat build/records/model_params.txt
	for corner in $(MODEL_CORNERS); do cp $(MODEL_RUNS)/$$corner/$$corner.svh model/params/ || exit 1; done

# PRBS15 at 500 Mb/s on the model, each corner's parameters
model-prbs15:
	mkdir -p build/records
	$(PYTHON) model/channel_runs.py prbs15 $(MODEL_CORNERS) > build/records/model_prbs15.txt; \
		status=$$?; cat build/records/model_prbs15.txt; exit $$status

# common-mode slew of either polarity up to the failing rate
model-cm-sweep:
	mkdir -p build/records
	$(PYTHON) model/channel_runs.py cm-sweep $(MODEL_CORNERS) > build/records/model_cm_sweep.txt; \
		status=$$?; cat build/records/model_cm_sweep.txt; exit $$status
