# raksrc: make sim (the VCO at the typical corner, its tuning table), make test (pytest, the ring
# core's layout, signoff run on the ring alone and on the whole block, then the pending list).
# Both install the Python packages they need.
PYTHON ?= python3
# The layout scripts need the klayout module: the tools' Python ($PYTHON_EXE) has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/raksrc.toml
RING_CONFIG := signoff/ring.toml
SIM_OUT := build/sim

.PHONY: sim plots layout layout-png test deps pytest signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The drawn ring core: Magic's generators draw the devices, layout/ring.py places and routes
# them (build/gds/ring.gds, never committed).
layout:
	$(LAYOUT_PYTHON) layout/ring.py

# The datasheet's layout picture (docs/ring_layout.png, a generated file).
layout-png: layout
	$(LAYOUT_PYTHON) layout/png.py

# The main job: tune bench at tt through signoff (models, corner and cells as signed off, the ring
# extracted from its layout), then the tuning table read back from that run's raw files.
sim: deps layout
	signoff sim $(CONFIG) tune --corner tt --out $(SIM_OUT)
	$(PYTHON) -m raksrc.table $(SIM_OUT)/spec/tune/tt

# The datasheet's tuning curve (docs/tuning_tt.png, a generated file) from the make sim run.
plots: sim
	$(PYTHON) -m raksrc.plots $(SIM_OUT)/spec/tune/tt docs/tuning_tt.png

# pytest exits 5 when it collects no test: any non-zero exit fails the target.
pytest: deps
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails; the target fails if either does.
signoff:
	status=0; \
	signoff run $(RING_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo; echo "signoff/pending (open items, printed by every run):"; cat signoff/pending; \
	exit $$status

test: pytest layout
	$(MAKE) --no-print-directory signoff
