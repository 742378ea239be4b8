# okegyratorsynth

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/okegyratorsynth.toml

.PHONY: all signoff results plots drift test logic sim-% clean

all: signoff results

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log

results:
	$(PYTHON) tools/results.py build/signoff/okegyratorsynth/spec/values.csv signoff/okegyratorsynth.limits.toml signoff/pending README.md

plots:
	$(PYTHON) tools/plots.py build/signoff/okegyratorsynth/spec doc

# frequency drift at a fixed band over temperature and supply, at each corner
drift:
	mkdir -p build
	signoff sim $(CONFIG) drift --corner typical,slow,fast | tee build/drift.log

test:
	$(PYTHON) -m pytest -q tests
	tb/synth_check.sh

# the control logic's bench around the typical models, without the sign-off
logic:
	$(PYTHON) tb/run_logic.py --folder build/logic

# one bench at the typical corner, while working
sim-%:
	signoff sim $(CONFIG) $* --corner typical

clean:
	rm -rf build
