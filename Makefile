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

.PHONY: all venv hdl21 gds netlists filter-netlist extract views figures readings size sensitivity paper rules signoff standin test lock clean

all: signoff

venv: $(VENV)/.done

# Install the packages that pyproject.toml names, and put the checkout on the venv's path
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet $$($(PY) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	echo $(CURDIR) > $$($(PY) -c "import sysconfig; print(sysconfig.get_paths()['purelib'])")/budrf.pth
	touch $@

# Draw the layouts with the kit's PCells
gds: venv
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -t -rd what=gds -r budrf/build.py

# Make the Hdl21 venv, kept apart from the project's own
hdl21: venv-hdl21/.done

venv-hdl21/.done:
	$(PYTHON) -m venv venv-hdl21
	venv-hdl21/bin/pip install --quiet ihp-hdl21==7.0.0 hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0 pydantic==2.6.4
	touch $@

# Write the schematics
netlists: venv hdl21
	$(PY) -m budrf.build netlists build/netlists
	PYTHONPATH=$(CURDIR) venv-hdl21/bin/python -m budrf.generators.filter build/netlists/filter.spice

# Write the filter's schematic with the plain writer, which needs only the standard library (signoff's fault builds)
filter-netlist:
	$(PYTHON) -m budrf.netlist netlists/filter.spice

# Size the filter and write designs/filter.toml with its C2 fault patch (not run in CI)
size: venv
	$(PY) -m budrf.sizing size --workers 3

# Run the committed design with every inductance scaled, and write doc/sensitivity.md (not run in CI)
sensitivity: venv
	$(PY) -m budrf.sizing sensitivity

# Recompute the paper's worked example
paper: venv
	$(PY) -m budrf.sizing paper

# Extract the strip-line and write its models
extract: gds
	$(PY) -m budrf.extract build/gds/folded_line.gds build/extract/folded_line.spice --library build/extract/inductors.spice

# Copy the built schematics and models over the committed ones
views: netlists extract
	cp build/netlists/*.spice netlists/
	cp build/extract/inductors.spice models/inductors.spice

# Draw the user guide's pictures of the strip-line and the driver's cells
figures: gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r doc/figures/folded_line.py -rd gds=build/gds/folded_line.gds -rd folder=doc/figures
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r doc/figures/driver_cells.py -rd folder=build/gds -rd out=doc/figures

# Draw, extract and sweep every reading of Fig. 2 on every case, and write doc/readings.md (not run in CI)
readings: venv
	$(PY) -m budrf.readings --workers 3 --folder build/readings --report doc/readings.md

# Check LU.b and the wide-line spacing rules on every layout with the own script
rules: gds
	$(PY) -m budrf.rules build/gds/*.gds

signoff: gds netlists extract rules
	signoff run signoff/primitives.toml
	signoff run signoff/filter.toml
	$(MAKE) standin

# Run the folded_line benches on the schematic in place of the rows that signoff can't simulate.
# signoff sim exits 1 on any missed row, pending or not, so budrf.standin judges its row lines instead.
standin:
	mkdir -p build/standin
	for bench in resonator strip; do \
		signoff sim signoff/primitives.toml $$bench --schematic > build/standin/$$bench.txt; \
		cat build/standin/$$bench.txt; \
	done
	$(PY) -m budrf.standin primitives signoff/pending build/standin/resonator.txt build/standin/strip.txt

test: venv hdl21
	$(PY) -m pytest -q

# Copy the locked limits (never run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
