# budrf

budrf is a Python library of layout primitives for the 28 GHz LO path on IHP SG13G2, and of the blocks built from them. The first blocks serve a push-push doubler (14 GHz in, 28 GHz out): a two-zero bandpass filter after it, then an HBT LO driver beside it. The filter follows *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems*.

This release holds the primitives (the MIM capacitor, the folded strip-line resonator with its ground shield, the substrate guard ring, the matched npn13G2 pair and the rppd bias resistor, with their models and benches), an own script for two of the kit's rules, and the filter: sized, drawn whole, clean in the kit's DRC and LVS, extracted by the project's own extraction, with the coupling between the strip's arms from its cross-section solve rather than Magic's sidewall rule, and meeting every binding row of the specification on its extracted netlist at every corner and mismatch sample. `doc/filter.md` is its user guide. The HBT LO driver is sized and has its schematic, its gain bench and its compression bench. On the schematic it meets every binding row at the five locked corners, but misses three of the mismatch rows at those corners and a row at each of two crossings of slow transistors with fast passives; `doc/driver.md` is its user guide, and these misses, its layout and its views are listed in `signoff/pending`.

## Set-up

On a fresh machine, from the checkout:

```
make          # build every layout and netlist, extract, check the own rules, and sign off
make test     # run the unit tests
```

`make` creates the project's venv in `.venv` from the packages that `pyproject.toml` names (NumPy, SciPy, klayout, scikit-rf, Matplotlib and pytest). NumPy, SciPy and klayout are pinned to one version each, because signoff's rebuilt check compares `models/inductors.spice` as text: the ladder fit of the short pieces has a section whose pole lies far above the band, and its values moved in the fourth significant digit between the committed file, built earlier with releases that were not recorded, and a build with NumPy 2.4.6 and SciPy 1.17.1. After you change a pin, run `make views` and commit the new model file. For the same reason the Makefile pins NumPy's and OpenBLAS's vector paths to AVX2 (`NPY_DISABLE_CPU_FEATURES`, `OPENBLAS_CORETYPE`): on a host without AVX-512 the fit's sixth digit came out differently from the committed file, which an earlier host had built with the same releases. scikit-rf (2.3.0) is in the same venv, for the filter's S-parameter cascade and its Touchstone models, and Matplotlib (3.10.8) for the datasheet's plots.

The filter's and the driver's schematics are written by Hdl21 generators (`budrf.generators.filter`, `budrf.generators.driver`), which runs in a venv of its own, `venv-hdl21`, made by `make hdl21` with ihp-hdl21 7.0.0 and hdl21 7.0.0 from PyPI. ihp-hdl21 7.0.0 installs only on Python 3.11 or 3.12, so the Makefile makes this venv with the first of `python3.12`, `python3.11` and `python3` on the PATH that is one of them, whatever `python3` is. When none is, `make hdl21` stops and says so. `.ci/run` passes with a PATH whose first `python3` is 3.13, and `make hdl21-python` prints the one chosen. The generator takes the kit's `cap_cmim` from ihp-hdl21 with a parameter class of its own, because ihp-hdl21's own class always writes `m=1`, and declares `inductor3` and `inductor2` as external modules. `budrf.netlist` writes the same filter as plain ngspice text with the standard library alone; signoff's fault runs use it, and `tests/test_generators.py` checks that both writers give the same devices, nodes and values. `budrf.driver_netlist` does the same for the driver, checked in `tests/test_driver.py`; the driver's generator takes npn13G2, rppd and cap_cmim from ihp-hdl21 with parameter classes of its own for the same reason. Both generators build their modules through `budrf.generators.modules`.

You need these tools on the PATH: `signoff` (the project's sign-off), KLayout, Magic, ngspice, and Python 3.11 or 3.12 beside any `python3` of 3.11 or later, with the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` is the CI job. It installs what it uses, builds every layout, netlist, model and LEF from source, runs `make rules`, `make test` and `make paper`, runs `signoff run signoff/primitives.toml`, `signoff run signoff/filter.toml`, `signoff run signoff/driver.toml` and `make standin`, writes the Touchstone models (`make touchstone`) and a datasheet into `build/` from that run, and prints `signoff/pending`.

`make gds` gives each KLayout run its own `TMPDIR`, because the kit's PCell library writes its preprocessed modules under one fixed name there, and signoff's fault builds, which run at once, read each other's half-written files.

## Sign-off

`signoff run signoff/primitives.toml` runs the kit's DRC and LVS, extracts the cells, runs the benches on the extracted netlists and holds each figure against its row. It runs at the locked typical, worst_hot and best_cold corners, and at two corners of the project's own (metal_low and metal_high) that set `metal_scale` for the ends of the TopMetal2 sheet resistance, which the kit's cornerRES leaves alone. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

signoff runs no bench on the extracted `folded_line`. Its pex check counts only top-level capacitors of an own extraction against half of Magic's, while the strip's capacitance sits along its pieces inside the `inductor3` instance. The pex item and the cell's rows are therefore open in `signoff/pending` with reasons that start with 'tool:'. Two own checks stand in:

- `make extract` counts the capacitance inside the instance and on the top level against Magic's on the uncut cell, and fails under half.
- `make standin` runs the cell's benches on its schematic with `signoff sim --schematic`. The schematic's `inductor3` takes the defaults of `models/inductors.spice`, which `make extract` checks equal to the extracted instance value by value, so the run simulates the extracted model. `budrf.standin` fails the job when a row that is not pending is missed there.

The filter's sign-off, `signoff run signoff/filter.toml`, runs the kit's DRC and LVS on `build/gds/filter.gds` (both pass), holds `lef/filter.lef` against the layout (lef passes) and against the one just built (rebuilt passes), measures its area (18,048 um2) and runs the three layout faults: Cs shorted by a Metal5 to TopMetal1 bridge fails LVS, one strip gap drawn at 1.9 um fails DRC, and the shield left out of the drawing fails the own shield check (`make shields`), which prints `no shield under the strip`. Its corners are the five locked ones and four of the project's own (cap_wcs and cap_bcs with `metal_scale` at both ends of the TopMetal2 sheet resistance), with 40 fixed-seed samples of cap_cmim mismatch. The filter meets the same wall as `folded_line`: signoff's pex counts only the 23.36 fF of top-level capacitors of `build/extract/filter.spice` against Magic's 77.69 fF, so it runs no bench on the filter and every row stands in `signoff/pending` with a reason that starts with 'tool:'. The run ends in SIGNOFF OPEN.

Two more stand-ins cover the filter in `make standin`:

- `signoff sim signoff/filter.toml sparam --schematic -D netlist=build/extract/filter.spice --samples 40` runs signoff's own simulation of the bench on the extracted netlist in place of the schematic, at all nine corners and the 40 samples, and `budrf.standin` fails the job when a binding row is missed. Stretch rows are read from `signoff/filter.limits.toml` and gate nothing.
- `make standin-faults` writes the extracted netlist again with the MIMs of the design file patched by `tests/faults/input_c2_doubled.patch`, runs the bench on it, and fails the job unless the return loss misses.

### Driver

`signoff run signoff/driver.toml` holds the driver's schematic (`netlists/driver.spice`, from `designs/driver.toml`) to the locked rows with two benches, `benches/driver_gain.sp` (S-parameters) and `benches/driver_compression.sp` (a stepped transient at 28 GHz for the 1 dB point and the largest collector-emitter voltage), at the five locked corners and two of the project's own, and over 40 fixed-seed samples of npn13G2 and rppd mismatch. The driver has no layout yet, so every row stands in `signoff/pending` and the run ends in SIGNOFF OPEN. `make driver-crossings` runs both benches at the 12 crossings of process, temperature and supply that no locked corner holds (not run in CI); the two that miss are the project's own corners. `make driver-levers` compares candidate circuits for the re-sized driver by the least margin that each keeps with a mismatch reserve and a parasitic allowance, and writes `doc/driver_levers.md` (not run in CI; about 45 minutes on seven cores). `make size-driver` writes the design file in under a minute (not run in CI, and rerun by `tests/test_driver.py`). `doc/driver.md` gives the sizing steps, the return-inductance bound of 140.6 pH and every row's figure at every corner.

## Cells

| Cell | Ports | Contents |
| --- | --- | --- |
| `mim_capacitor` | PLUS (TopMetal1), MINUS (Metal5) | the kit's cmim PCell, 8.11 um square, with its straps and pins |
| `folded_line` | P1, P2 (TopMetal1), MID (TopMetal2), GND (Metal1) | the Table I strip-line on TopMetal2 in the half-turn reading, extracted as the kit's `inductor3`, over a patterned Metal1 shield with a substrate tie |
| `npn_pair` | C1, C2, B1, B2, E (Metal2), GND (Metal1) | two npn13G2 PCells mirrored about the axis, a dummy beyond each, one guard ring |
| `bias_resistor` | PLUS, MINUS (Metal2), GND (Metal1) | 2 kohm of rppd, four 500 ohm PCell segments in series, in a guard ring |
| `filter` | IN, OUT, GND (TopMetal2; GND is a pin at each end) | the two-zero filter drawn whole from `designs/filter.toml`: the strip-line (`inductor3`), the midpoint line (`inductor2`), five `cap_cmim`, the shield and the ground; `doc/filter.md`, and its datasheet `doc/datasheet/filter.md` |

`doc/driver_primitives.md` describes the guard ring, the pair and the resistor, their benches and their figures.

`doc/geometry.md` gives the rule by which a reading of the strip's dimensions is chosen, holds three readings (mirrored, nested and half turn) against the paper's text and its measured resonator, and gives the one chosen, with pictures of the drawn strips. `make readings` draws, extracts and sweeps every reading on Tables I to III and on the Lc sweep of Section II.C, and writes `doc/readings.md`; it takes a few minutes and is not part of CI. `doc/ground.md` covers the ground under the strip: the two shield patterns that `GroundShield` draws ("across", which blocks the image current and is drawn, and "along", which carries it), the image plane of `budrf.inductance` with its bar cases against a meshed plate (`budrf.ground`, `tests/test_ground.py`), and the readings over each ground (`python -m budrf.readings --ground`).

## Results

The rows of the folded strip-line's benches (the notch and the resistances) come from `signoff sim signoff/primitives.toml resonator --schematic` and `signoff sim signoff/primitives.toml strip --schematic`, the others from `signoff run signoff/primitives.toml` on this checkout (SIGNOFF OPEN).

| Row | Limit | Figure | Status |
| --- | --- | --- | --- |
| `mim_capacitance` | 85 to 115 fF | 90.84 fF (best_cold) to 110.63 fF (worst_hot) | met |
| `folded_line.area_um2` | | 21,512 um2 | |
| `mim_capacitor.area_um2` | | 142.54 um2 | |
| `npn_pair.area_um2` | | 442.38 um2 | |
| `bias_resistor.area_um2` | | 112.71 um2 | |
| `notch_frequency` | 44.175 to 48.825 GHz | 41.25 GHz at typical; 39.20 GHz at worst_hot, 43.75 GHz at best_cold, 41.75 GHz at metal_low, 40.95 GHz at metal_high | missed, out of reach after attempts 12 to 14 |
| `notch_depth` | at least 20 dB | 4.31 dB at typical; 4.43 dB at worst_hot, 4.19 dB at best_cold, 3.69 dB at metal_low, 4.84 dB at metal_high | missed |
| `strip_resistance` | 4.665 to 4.855 ohm | 4.7603 ohm at typical, worst_hot and best_cold | met on the schematic, without the metal's temperature coefficient |
| `strip_resistance_metal_low` | 3.181 to 3.311 ohm | 3.2455 ohm at metal_low | met on the schematic |
| `strip_resistance_metal_high` | 6.149 to 6.400 ohm | 6.2750 ohm at metal_high | met on the schematic |
| `terminal_resistance` | 4.904 to 5.104 ohm | 5.0036 ohm from pin to pin at typical, worst_hot and best_cold | met on the schematic, without the metal's temperature coefficient |
| `npn_offset` | -30.3 to 30.3 mV in each of 40 samples | -18.42 to 12.23 mV | met |
| `npn_offset_sigma` | 3.79 to 15.2 mV | 7.89 mV over 40 samples | met |
| `npn_ft` | at least 200 GHz | 273.0 GHz at typical; 196.3 GHz at worst_hot, 377.7 GHz at best_cold | missed at worst_hot |
| `bias_resistance` | 1700 to 2300 ohm | 2013.0 ohm at typical; 1841.6 ohm at best_cold, 2201.3 ohm at worst_hot | met |
| `bias_resistance_typical` | 1980 to 2020 ohm | 2013.0 ohm | met |

DRC and LVS pass on every cell, and extraction on every cell but `folded_line`. The pair's and the resistor's rows are signed off on the extracted netlists; `doc/driver_primitives.md` gives the hand values they are checked against. The MIM bench agrees with a hand value from the kit's area and perimeter coefficients (99.96 fF at typical) in `tests/test_mim.py`, and the resonator bench finds the notch of an ideal tank at its hand frequency in `tests/test_resonator.py`. The strip's resistance is its hand value, 432.75 squares of TopMetal2 along the centre line, scaled by `metal_scale` through signoff's corner parameters. The strip bench senses it at the strip's own ends inside the model, and `terminal_resistance` adds the TopMetal1 leads and their TopVia2 arrays (1.1 ohm a cut, from the kit's layer table), which the metal corners leave alone. The strip models carry no temperature coefficient, so worst_hot and best_cold repeat the 27 C resistance. With the kit's coefficient for its metal, the strip misses the `strip_resistance` and `terminal_resistance` rows at both corners.

### Filter

From `make standin` on the extracted netlist of this checkout (`build/extract/filter.spice`), at the nine corners and 40 cap_cmim samples; the area from `signoff run signoff/filter.toml`. `doc/filter.md` gives the layout, the extraction, the ground returns and the sizing passes, and `doc/sizing.md` the sizing. `make size` reruns the sizing on the test cell's strip and then `make resize` on the filter's own extraction, and rewrites `designs/filter.toml` and the C2 fault's patch. `make sensitivity` (`budrf.studies`) writes `doc/sensitivity.md`. These take minutes and are not part of CI.

| Row | Limit | Typical | Worst corner | 40 mismatch samples | Status |
| --- | --- | --- | --- | --- | --- |
| `peak_frequency` | 26 to 31 GHz | 28.01 GHz | 26.73 GHz (cap_wcs_metal_low) | 28.00 to 28.03 GHz | met, stand-in |
| `insertion_loss` | at most 3.5 dB | 2.708 dB | 3.119 dB (cap_bcs_metal_high) | 2.704 to 2.711 dB | met, stand-in |
| `return_loss` | at least 10 dB | 10.260 dB | 10.260 dB (cap_bcs_metal_low) | 10.215 to 10.315 dB | met, stand-in |
| `rejection_14ghz` | at least 20 dB | 20.742 dB | 20.278 dB (cap_wcs_metal_high) | 20.711 to 20.773 dB | met, stand-in |
| `rejection_56ghz` | at least 20 dB | 24.338 dB | 20.279 dB (cap_bcs_metal_low) | 24.314 to 24.352 dB | met, stand-in |
| `rejection_42ghz` (stretch) | at least 20 dB | 8.391 dB | 5.935 dB (cap_bcs_metal_low) | | missed |
| `core_area` | at most 28,400 um2 | 18,048 um2 | | | met |

## Own rule scripts

`make rules` runs `budrf.rules` and then `budrf.shield_check` on every layout in `build/gds`. It measures LU.b (every part of an N+ area outside a well within 20 um of a substrate tie) and the spacing beside wide lines on Metal1 to Metal5 and TopMetal2, with the values of the kit's rule table, and fails on any violation or on a layout it can't read. `doc/rules.md` gives the rules, the planted cases and what the kit's deck says on the same cases, and where the two readings of LU.b differ. The shield check holds the shield under the strip of every cell with the inductor marker: Metal1 under at least half of each strip rectangle, every shield piece joined to GND, and no Metal1 loop under the strip for the drawn "across" pattern. `doc/ground.md` gives its rules and figures.

## Models and extraction

Magic can't extract the strip-line, so `budrf.extract` writes the cell's netlist itself (`make extract`). The strip is cut into pieces, and each piece carries:

| Value | Source |
| --- | --- |
| capacitance to ground | Magic on a copy cut at every piece end, half at each end of the piece |
| capacitance to a facing piece | `budrf.capacitance`, a 2D solve of the cross-section in the kit's stack, times the length over which the pieces face each other; Magic's figure where two pieces meet end on |
| series inductance and skin sections | a two-section ladder from `budrf.inductance`, fitted from 10 to 70 GHz to a filament solve of the piece with its close neighbours and straight continuations |
| coupling factors | the partial mutual inductance of every parallel pair over the ladders' series inductances |
| oxide loss | a resistor beside every capacitor, `1/(2 pi tan_delta C f)` through ngspice's `hertz`, with `tan_delta = 0.01` (Section II) set by `.param` |
| parasitic corner | every capacitor times the kit's `cap_cpara`, which cornerCAP.lib sets to 0.9, 1 or 1.1 with the MIM's corner, as the kit's own `cparasitic` does; a deck without the kit's library sets `.param cap_cpara=1` |

Magic's sidewall rule gives 58 aF/um between TopMetal2 arms at the 2 um gap, and the cross-section solve gives 88 to 90 aF/um, because the rule leaves out the fringe field over and under the gap. `make extract` prints both figures for every pair. The solve matches Hammerstad and Jensen's and Wheeler's microstrip formulas within 0.5% (`tests/test_capacitance.py`).

The wiring outside the strip is in the model too. The P1 and P2 leads (TopMetal1, with 12 TopVia2 cuts under each pad), the 4 um TopMetal2 lead from the centre bar to LC, and the 10 um TopMetal2 lead from LC to the MID pin each carry their resistance, a ladder's inductance and their mutual terms to the strip's pieces, with the lead's ground capacitance along it. Via resistance does not scale with `metal_scale`.

The filter's extraction (`make extract`, into `build/extract/filter.spice`) draws the filter's strip with its own leads to A, B and M over the shield and extracts it the same way, gives the midpoint branch its values, and takes Magic's capacitance of the rest of the filter, without resistance, as top-level capacitors. `doc/filter.md` gives the steps and the figures.

The subcircuits `inductor3` (the folded strip-line) and `inductor2` (the filter's midpoint branch: the midpoint line, the strap into Cs and Cs's return to its GND pin, in series with their mutual terms) are written to `models/inductors.spice`, with the `folded_line` cell's and the drawn branch's values as defaults. Their resistors scale with `metal_scale`, which the file sets by `.param` and never on a subcircuit line, where it would shadow a corner's value. The extracted instance is named `XL1`, so plain ngspice reads it as a subcircuit. The loop from the LA pin to the LB pin, leads included, is 519.5 pH at 1 GHz against a partial-inductance sum of 530.4 pH, and 469.2 pH and 10.702 ohm at 28 GHz against 472.4 pH and 10.573 ohm from a filament solve of the whole strip with its leads, 0.183 ohm of which is vias (`tests/test_strip_model.py`). The same test applies `tests/faults/double_self_inductance.patch`, a deliberate bug that adds each piece's self inductance on top of its ladder, to a copy of the library; the loop then reads 1686.0 pH at 1 GHz and fails both comparisons. `tests/test_model_losses.py` checks the oxide loss of a capacitor against tan delta by hand, and that the extracted netlist runs in plain ngspice. `make views` copies the built schematics and models over the committed ones, and signoff's rebuilt check compares them.

### Passivation over TopMetal2

The kit's interconnect technology file places two oxide layers of 1.5 um (relative permittivity 4.1) from the bottom of TopMetal2 to its top, and 0.4 um of nitride (6.6) above. `budrf.capacitance` reads them as written: the oxide fills the gaps between the strips up to their top face, and the nitride lies flat above, with air over it. The file lists every layer as a planar thickness and uses none of the format's keywords for a conformal coat (MEASURED_FROM, SW_T, TW_T), so the planar reading is the one it states. A conformal coat that follows the strips' sides was not solved. The second review found 88 to 99 aF/um at the 2 um gap depending on this reading; the planar reading gives 88 to 90 aF/um.

### Current crowding

Each ladder is fitted to a filament solve of its piece together with its parallel neighbours, so the crowding of opposing currents at the facing edges of the arms is in the model. On two 10 um strips 2 um apart the resistance at 28 GHz is 1.64 times that of a lone strip, and a ladder fitted with the neighbour lies 0.6% from the solve. `doc/proximity.md` gives the figures and the hand estimates, from `tests/test_proximity.py`.

## Folders

| Folder | Holds |
| --- | --- |
| `budrf/` | the library: `primitives/`, `blocks/` (the filter), the models, the extraction, the ground cases, the sizing (`equations`, `sizing`, `studies`), the driver's sizing, crossings and lever study (`driver_sizing`, `driver_crossings`, `driver_levers`) |
| `benches/` | ngspice decks |
| `signoff/` | configurations, the copied limits (`make lock`), `pending` |
| `models/` | `inductors.spice` |
| `lef/` | the filter's LEF abstract, written by `make lef` |
| `views/` | the filter's Touchstone models, written by `make touchstone` and copied by `make views` |
| `designs/` | `filter.toml`, the filter's sizing, written by `make size` |
| `netlists/` | committed schematics |
| `tests/` | unit tests, their inputs in `tests/cases/` and planted bugs in `tests/faults/` |
| `doc/` | the filter's user guide and its datasheet (`doc/datasheet/`, written by `make datasheet`), the driver's user guide and its lever study (`driver_levers.md`, written by `make driver-levers`), the driver's primitives, the own rule script, geometry, the readings study's reports, the ground under the strip, the filter's sizing and its inductance study, the design review table, the notch attempts |
