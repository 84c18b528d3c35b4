# budrf build and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

# Pin numpy's and OpenBLAS's vector paths to AVX2, because the skin ladders' fits came out differently in their
# sixth digit on another host, and the committed models must rebuild to the byte
export NPY_DISABLE_CPU_FEATURES := X86_V4 AVX512_ICL AVX512_SPR
export OPENBLAS_CORETYPE := Haswell

KIT_KLAYOUT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all venv hdl21 hdl21-python gds netlists filter-netlist driver-netlist size-driver driver-crossings driver-levers extract lef touchstone views figures datasheet readings size resize sensitivity paper rules shields signoff standin standin-faults test lock clean

all: signoff

venv: $(VENV)/.done

# Install the packages that pyproject.toml names, and put the checkout on the venv's path
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet $$($(PY) -c "import tomllib; p = tomllib.load(open('pyproject.toml', 'rb'))['project']; print(' '.join(p['dependencies'] + p['optional-dependencies']['test']))")
	echo $(CURDIR) > $$($(PY) -c "import sysconfig; print(sysconfig.get_paths()['purelib'])")/budrf.pth
	touch $@

# Draw the layouts with the kit's PCells.
# Each run gets its own TMPDIR, because the kit's PCell library writes its preprocessed modules under one fixed name
# there, and two runs at once (signoff's fault builds) read each other's half-written files.
gds: venv
	scratch=$$(mktemp -d) && TMPDIR=$$scratch KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) \
		$(KLAYOUT) -zz -t -rd what=gds -r budrf/build.py; status=$$?; rm -rf $$scratch; exit $$status

# Make the Hdl21 venv, kept apart from the project's own.
# ihp-hdl21 7.0.0 installs only on Python 3.11 and 3.12, so take the first of those on the PATH, whatever python3 is.
HDL21_PYTHON ?= $(shell for candidate in python3.12 python3.11 python3; do \
	$$candidate -c 'import sys; sys.exit(sys.version_info[:2] not in ((3, 11), (3, 12)))' > /dev/null 2>&1 \
	&& { echo $$candidate; break; }; done)

hdl21: venv-hdl21/.done

# Print the Python that the Hdl21 venv is made with
hdl21-python:
	@test -n "$(HDL21_PYTHON)" || { echo "make: the Hdl21 venv needs Python 3.11 or 3.12, because ihp-hdl21 7.0.0 does not install on 3.13; none of python3.12, python3.11 or python3 on the PATH is one" >&2; exit 1; }
	@echo $(HDL21_PYTHON)

venv-hdl21/.done:
	$(MAKE) -s hdl21-python
	$(HDL21_PYTHON) -m venv venv-hdl21
	venv-hdl21/bin/pip install --quiet ihp-hdl21==7.0.0 hdl21==7.0.0 vlsir==7.0.0 vlsirtools==7.0.0 pydantic==2.6.4
	touch $@

# Write the schematics
netlists: venv hdl21
	$(PY) -m budrf.build netlists build/netlists
	PYTHONPATH=$(CURDIR) venv-hdl21/bin/python -m budrf.generators.filter build/netlists/filter.spice
	PYTHONPATH=$(CURDIR) venv-hdl21/bin/python -m budrf.generators.driver build/netlists/driver.spice

# Write the filter's schematic with the plain writer, which needs only the standard library (signoff's fault builds)
filter-netlist:
	$(PYTHON) -m budrf.netlist netlists/filter.spice

# Write the driver's schematic with the plain writer into build/, beside the Hdl21 one
driver-netlist:
	$(PYTHON) -m budrf.driver_netlist build/netlists/driver_plain.spice

# Size the driver on the locked corners, with its return-inductance study, and write designs/driver.toml (not run
# in CI)
size-driver: venv
	$(PY) -m budrf.driver_sizing --workers 2

# Run both of the driver's benches on its schematic at the locked corners and at every crossing of process,
# temperature and supply at the ends of their ranges (not run in CI)
driver-crossings: venv
	$(PY) -m budrf.driver_crossings --workers 4

# Compare the driver's candidate circuits by their least margin with the mismatch reserve and the parasitic
# allowance, and write doc/driver_levers.md (not run in CI)
driver-levers: venv
	$(PY) -m budrf.driver_levers --workers 7

# Size the filter on the test cell's strip, then solve again on the filter's own extraction, and write
# designs/filter.toml with its C2 fault patch (not run in CI)
size: venv
	$(PY) -m budrf.sizing size --workers 3
	$(MAKE) resize

# Solve C2, C3 and Cs again on the extraction of the filter as drawn from the design file (not run in CI)
resize: venv
	$(MAKE) gds extract
	$(PY) -m budrf.sizing resize --folder build/resize

# Run the committed design with every inductance scaled, and write doc/sensitivity.md (not run in CI)
sensitivity: venv
	$(PY) -m budrf.studies

# Recompute the paper's worked example
paper: venv
	$(PY) -m budrf.sizing paper

# Extract the strip-line and write its models, then extract the filter against them
extract: gds
	$(PY) -m budrf.extract build/gds/folded_line.gds build/extract/folded_line.spice --library build/extract/inductors.spice
	$(PY) -m budrf.extract build/gds/filter.gds build/extract/filter.spice --cell filter --folder build/extract/filter --library build/extract/inductors.spice

# Write the filter's LEF abstract from its layout
lef: gds
	$(PY) -m budrf.lef build/gds/filter.gds build/lef/filter.lef

# Write the filter's Touchstone models from its extracted netlist, at typical and at each row's worst corner of the
# stand-in, and hold each file's peak and return loss against the stand-in's
touchstone: venv
	$(PY) -m budrf.touchstone build/extract/filter.spice build/views --standin build/standin/filter.txt

# Copy the built schematics, models, LEF and Touchstone files over the committed ones; the Touchstone files come from
# make standin and make touchstone, which this does not run
views: netlists extract lef
	cp build/netlists/*.spice netlists/
	cp build/extract/inductors.spice models/inductors.spice
	cp build/lef/filter.lef lef/filter.lef
	mkdir -p views
	rm -f views/filter_*.s2p
	cp build/views/filter_*.s2p views/

# Write the filter's datasheet from the stand-in's values, signoff's report and the Touchstone files of the last
# make signoff, and the layout's picture of make figures
DATASHEET_VIEWS ?= views
DATASHEET_OUT ?= doc/datasheet

datasheet: venv
	$(PY) -m budrf.datasheet --views $(DATASHEET_VIEWS) --out $(DATASHEET_OUT)

# Draw the user guide's pictures of the strip-line, the driver's cells and the filter
figures: gds
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r doc/figures/folded_line.py -rd gds=build/gds/folded_line.gds -rd folder=doc/figures
	KLAYOUT_PATH=$(KIT_KLAYOUT) $(KLAYOUT) -zz -r doc/figures/driver_cells.py -rd folder=build/gds -rd out=doc/figures
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r doc/figures/filter.py -rd gds=build/gds/filter.gds -rd out=doc/figures/filter.png
	KLAYOUT_PATH=$(KIT_KLAYOUT) KLAYOUT_PYTHONPATH=$(CURDIR) $(KLAYOUT) -zz -r doc/figures/shields.py -rd folder=doc/figures

# Draw, extract and sweep every reading of Fig. 2 on every case, and write doc/readings.md (not run in CI)
readings: venv
	$(PY) -m budrf.readings --workers 3 --folder build/readings --report doc/readings.md

# Check LU.b and the wide-line spacing rules, and the shield under every strip, on every layout with the own scripts
rules: gds
	$(PY) -m budrf.rules build/gds/*.gds
	$(MAKE) shields

# Check the shield under the strip of every cell with the inductor marker, on the layouts as built
shields:
	$(PY) -m budrf.shield_check build/gds/*.gds

signoff: gds netlists extract lef rules
	signoff run signoff/primitives.toml
	signoff run signoff/filter.toml
	signoff run signoff/driver.toml
	$(MAKE) standin
	$(MAKE) touchstone

# Run the folded_line benches on the schematic, and the filter's on its extracted netlist in place of its schematic,
# for the rows that signoff can't simulate.
# signoff sim exits 1 on any missed row, pending or not, so budrf.standin judges its row lines instead.
standin:
	mkdir -p build/standin
	for bench in resonator strip; do \
		signoff sim signoff/primitives.toml $$bench --schematic > build/standin/$$bench.txt; \
		cat build/standin/$$bench.txt; \
	done
	signoff sim signoff/filter.toml sparam --schematic -D netlist=build/extract/filter.spice --samples 40 \
		--out build/standin/filter > build/standin/filter.txt; cat build/standin/filter.txt
	$(PY) -m budrf.standin primitives signoff/pending build/standin/resonator.txt build/standin/strip.txt
	$(PY) -m budrf.standin filter signoff/pending --limits signoff/filter.limits.toml build/standin/filter.txt
	$(MAKE) standin-faults

# Run the input C2 doubled on the extracted netlist, since signoff's fault run can't: the extraction's MIMs are
# written again from the patched design file, and the return loss must miss
standin-faults:
	mkdir -p build/standin/input_c2_doubled
	patch -s -o build/standin/input_c2_doubled/filter.toml designs/filter.toml tests/faults/input_c2_doubled.patch
	$(PY) -m budrf.extract build/extract/filter.spice build/standin/input_c2_doubled/filter.spice --cell filter \
		--mims-from build/standin/input_c2_doubled/filter.toml
	signoff sim signoff/filter.toml sparam --schematic -D netlist=build/standin/input_c2_doubled/filter.spice \
		--samples 0 --out build/standin/input_c2_doubled/sim > build/standin/input_c2_doubled.txt; \
		cat build/standin/input_c2_doubled.txt
	$(PY) -m budrf.standin filter signoff/pending --caught return_loss build/standin/input_c2_doubled.txt

test: venv hdl21
	$(PY) -m pytest -q

# Copy the locked limits (never run in CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
