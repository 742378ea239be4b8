# okegyratorsynth

SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
CONFIG := signoff/okegyratorsynth.toml
WIRES_CORES ?= 3
WIRES_BENCHES := gyrator tuning start drift band_step gate buffer pump model loop_gain loop noise
WIRES_BASE ?= build/signoff/okegyratorsynth/spec/values.csv
WIRES_BASE_RUN ?= sign-off run
WIRES_BASE_COMMIT ?= $(shell git rev-parse --short HEAD)

.PHONY: all signoff results plots drift wires wires-clear wires-table fitted-params test logic sim-% clean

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

# every bench at its rows' corners with doubled wire loads, then the margin table of the datasheet; not in CI
# The loop bench prints none of the model rows, so the model bench runs on its own as well. Each bench's exit status
# goes to status.txt and the others still run (make -j 3 wires runs three benches at a time). signoff sim also exits
# 1 on a missed row, so the target fails only where the table generator finds a row without its figure.
wires: $(addprefix wires-,$(WIRES_BENCHES))
	cat build/wires/status.txt
	$(MAKE) wires-table

wires-clear:
	mkdir -p build/wires
	rm -f build/wires/status.txt

wires-%: wires-clear
	signoff sim $(CONFIG) $* --at wire_scale=2 -j $(WIRES_CORES) --out build/wires/$* > build/wires/$*.log 2>&1; \
		echo "$* $$?" >> build/wires/status.txt
	tail -n 3 build/wires/$*.log

# the margin table alone, from the wires runs above and the sign-off run named by WIRES_BASE
wires-table:
	$(PYTHON) tools/margins.py $(WIRES_BASE) $(foreach bench,$(WIRES_BENCHES),build/wires/$(bench)/spec/values.csv) \
		--base-run "$(WIRES_BASE_RUN)" --base-commit $(WIRES_BASE_COMMIT) --wires-run "make wires" \
		--wires-commit $$(git rev-parse --short HEAD) --datasheet doc/datasheet.md

# the model bench at each corner, and its fitted parameters copied into the logic bench's cases; not in CI
# signoff sim exits 1 on a missed row, and the copy fails only where a corner wrote no parameter file.
fitted-params:
	mkdir -p build
	-signoff sim $(CONFIG) model --corner typical,slow,fast -j 3 --out build/fitted > build/fitted.log 2>&1
	$(PYTHON) tools/fitted_params.py build/fitted/spec --commit $$(git describe --always --dirty)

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
