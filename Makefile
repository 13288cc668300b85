# vio-tuned-rfid-lna
CONFIG := signoff/rfid_lna.toml
CORE := signoff/core.toml
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
PYTHON ?= python3
STAMP := build/.python-deps

.PHONY: all layout devices plots cal rf samplers crossings logic logic-check test meas clean

all: cal

$(STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

logic:
	$(MAKE) -C logic

# lna_core and tank_bank into build/gds, from the script
layout:
	$(KLAYOUT_PYTHON) layout/draw_core.py

# one device of each kind, drawn by the same primitives, through DRC and LVS
devices:
	$(KLAYOUT_PYTHON) layout/draw_core.py --devices --out build/gds/devices
	signoff run layout/devices/devices.toml --only drc,lvs --out build/devices

plots: layout
	$(KLAYOUT_PYTHON) layout/plot_layout.py lna_core tank_bank

logic-check:
	$(MAKE) -C logic check

# whole circuit at typical
cal: $(STAMP) logic layout
	signoff sim $(CONFIG) cal --corner tt --samples 0

rf: $(STAMP) layout
	signoff sim $(CONFIG) rf --corner tt

# CORNER is any corner or crossing of benches/corners.py, SEED one mismatch seed, SEEDS a sweep
samplers: $(STAMP)
	$(PYTHON) -m benches.samplers_run --corner $(or $(CORNER),tt) $(if $(SEED),--seed $(SEED)) $(if $(SEEDS),--seeds $(SEEDS))

# each block's shortest bench at the crossings, outside CI, into build/crossings/summary.md
crossings: $(STAMP) logic layout
	$(PYTHON) -m benches.crossings

meas: $(STAMP)
	$(PYTHON) -m pytest -q tests

test: $(STAMP) logic layout
	$(PYTHON) -m pytest -q tests
	$(MAKE) -C logic check
	signoff run $(CORE)
	signoff run $(CONFIG)

clean:
	rm -rf build
