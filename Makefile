# raksrc: make sim (the VCO at the typical corner, its tuning table), make test (pytest, then
# signoff run, then the pending list). Both install the Python packages they need.
PYTHON ?= python3
CONFIG := signoff/raksrc.toml
SIM_OUT := build/sim

.PHONY: sim plots test deps pytest signoff

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# The main job: tune bench at tt through signoff (models, corner and cells as signed off), then
# the tuning table read back from that run's raw files.
sim: deps
	signoff sim $(CONFIG) tune --corner tt --out $(SIM_OUT)
	$(PYTHON) -m raksrc.table $(SIM_OUT)/spec/tune/tt

# The datasheet's tuning curve (docs/tuning_tt.png, a generated file) from the make sim run.
plots: sim
	$(PYTHON) -m raksrc.plots $(SIM_OUT)/spec/tune/tt docs/tuning_tt.png

# pytest exits 5 when it collects no test: any non-zero exit fails the target.
pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo; echo "signoff/pending (open items, printed by every run):"; cat signoff/pending; \
	exit $$status

test: pytest
	$(MAKE) --no-print-directory signoff
