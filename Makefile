# raksrc: make sim (the VCO at the typical corner, its tuning table), make test (pytest, the ring
# core's layout, signoff run on the ring alone and on the whole block, then the pending list).
# Both install the Python packages they need into the project's virtual environment (.venv, made
# on first use, outside git), so the user's own Python is left alone. signoff's post steps and the
# model bench run .venv/bin/python3 (signoff/raksrc.toml).
VENV := .venv
PYTHON := $(VENV)/bin/python3
# The layout scripts need the klayout module: the tools' Python ($PYTHON_EXE) has it.
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/raksrc.toml
RING_CONFIG := signoff/ring.toml
SIM_OUT := build/sim

.PHONY: sim plots layout layout-png test deps pytest signoff sweep

$(PYTHON):
	python3 -m venv $(VENV)

# The stamp is remade when requirements.txt changes.
$(VENV)/.requirements: requirements.txt | $(PYTHON)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

deps: $(VENV)/.requirements

# The drawn ring core: Magic's generators draw the devices, layout/ring.py places and routes
# them (build/gds/ring.gds, never committed); signoff extract writes Magic's netlist of it
# (build/extracted/ring.spice, one transistor a finger) and layout/join.py joins each device's
# fingers again (build/joined/ring.spice: total w, nf, summed junction areas, no m), the netlist
# that the ring cell's extracted key names and every bench simulates.
layout:
	$(LAYOUT_PYTHON) layout/ring.py
	signoff extract $(RING_CONFIG) ring
	mkdir -p build/joined
	python3 layout/join.py build/extracted/ring.spice build/joined/ring.spice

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
	$(PYTHON) -m raksrc.plots tune $(SIM_OUT)/spec/tune/tt docs/tuning_tt.png

# The fine tuning sweep: 121 control points (0.20 to 1.40 V by 10 mV) at the five corners, the
# ring extracted, one signoff sim a corner running side by side (one ngspice thread each), then
# docs/sweep.csv (a generated file, naming its runs and the time taken, with each point's line
# offset: a point that fails the settling rule is marked there, and the target fails). About 1.7
# hours alone on 8 cores (6188 s in the run of 9c2a089).
SWEEP_CORNERS := tt ss_hot ss_cold ff_cold ss_cold_rclow
SWEEP_OUT := build/sweep
sweep: deps layout
	rm -rf $(SWEEP_OUT); mkdir -p $(SWEEP_OUT)
	start=$$(date +%s); pids=""; \
	for c in $(SWEEP_CORNERS); do \
	  signoff sim signoff/sweep.toml sweep --corner $$c --out $(SWEEP_OUT)/$$c > $(SWEEP_OUT)/$$c.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for p in $$pids; do wait $$p || status=1; done; \
	end=$$(date +%s); \
	for c in $(SWEEP_CORNERS); do tail -n 3 $(SWEEP_OUT)/$$c.log; done; \
	$(PYTHON) -m raksrc.sweep csv docs/sweep.csv $(SWEEP_OUT) $$((end - start)) $(SWEEP_CORNERS) && test $$status = 0

# pytest exits 5 when it collects no test: any non-zero exit fails the target.
pytest: deps
	$(PYTHON) -m pytest -q tests

# Both configurations run even when the first fails; the target fails if either does.
signoff: deps
	status=0; \
	signoff run $(RING_CONFIG) || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo; echo "signoff/pending (open items, printed by every run):"; cat signoff/pending; \
	exit $$status

test: pytest layout
	$(MAKE) --no-print-directory signoff
