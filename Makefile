# ----------------------------------------------------------------------------
# Makefile    Build, tests and benches of Altispan
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/altispan.toml
STIMULI := build/stim/.done

.PHONY: all stimuli test prbs7 signoff clean

all: stimuli

# bench stimuli
stimuli: $(STIMULI)

$(STIMULI): stimulus/patterns.py
	$(PYTHON) -m stimulus.patterns build/stim
	touch $@

# unit tests of the measurement and pattern code
test: stimuli
	$(PYTHON) -m pytest -q tests

# main job: PRBS7 at 500 Mb/s, typical corner
prbs7: stimuli
	signoff sim $(CONFIG) prbs7 --corner tt

# whole sign-off
signoff: stimuli
	signoff run $(CONFIG)

clean:
	rm -rf build
