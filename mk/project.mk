# set-up, tests and sign-off of the whole macro

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/klovis_sense.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup tools unit signoff pending check macro

# Tools that the kind of machine brings, and the Python packages that we import
tools:
	@for tool in ngspice iverilog vvp yosys $(SIGNOFF) patch; do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not installed" >&2; exit 1; }; done

setup: tools
	$(PYTHON) -m pip install --no-cache-dir --disable-pip-version-check -q -r requirements.txt

unit:
	$(PYTHON) -m pytest -q tests

test: unit

# every configuration runs, and the target fails if any of them did
signoff: all
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

check: setup
	$(MAKE) all
	$(MAKE) test
	$(MAKE) signoff
	$(MAKE) -s pending

# The main job: the macro powers up, calibrates and reads its pattern at tt.
macro: setup
	$(MAKE) all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt

# Characterisation runs outside CI, results recorded in doc/
.PHONY: trim-steps
trim-steps:
	$(PYTHON) benches/trim_steps.py

.PHONY: resolve-curve
resolve-curve: layout
	signoff extract signoff/core.toml sa_latch trim_array
	$(PYTHON) benches/resolve_curve.py

.PHONY: offset-histogram
offset-histogram: layout
	signoff sim signoff/klovis_sense.toml offset --corner tt -j 2 --out build/datasheet/offset
	$(PYTHON) benches/offset_histogram.py build/datasheet/offset/spec/offset

.PHONY: wake-waveform
wake-waveform: layout
	signoff sim signoff/klovis_sense.toml wake --corner ss --at temp=-40 -j 1 --out build/datasheet/wake
	$(PYTHON) benches/wake_waveform.py build/datasheet/wake/spec/wake/ss_temp_-40.0

.PHONY: trim-transfer
trim-transfer: layout
	signoff extract signoff/core.toml sa_latch trim_array
	$(PYTHON) benches/trim_transfer.py

.PHONY: pair-mismatch
pair-mismatch:
	$(PYTHON) benches/pair_mismatch.py

# Precharge energy with the latch firing and with SAE held low, at tt on the schematic
.PHONY: kickback
kickback:
	$(PYTHON) benches/kickback.py
