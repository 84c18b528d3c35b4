# budrf build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CELLS := folded_line mim_capacitor
GDS := $(CELLS:%=build/gds/%.gds)

.PHONY: all venv gds netlists extract signoff test lock clean

all: signoff

# Set up the project's Python
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e ".[test]"
	touch $@

# Draw the layouts with the kit's PCells
gds: venv
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -t -rd what=gds -r budrf/build.py

# Write the schematics
netlists: venv
	$(PY) -m budrf.build netlists

# Extract the strip-line and write its models
extract: gds
	$(PY) -m budrf.extract build/gds/folded_line.gds build/extract/folded_line.spice --library models/inductors.lib

signoff: gds netlists extract
	signoff run signoff/primitives.toml

test: venv
	$(PY) -m pytest -q

# Copy the locked limits (never run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
