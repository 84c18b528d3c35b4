# budrf

budrf is a Python library of layout primitives for the 28 GHz LO path on IHP SG13G2, and of the blocks built from them. The first blocks serve a push-push doubler (14 GHz in, 28 GHz out): a two-zero bandpass filter after it, then an HBT LO driver beside it. The filter follows *Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements in 0.13-um (Bi)-CMOS Technology for 5G Wireless Systems*.

This release holds the central primitives: the MIM capacitor and the folded strip-line resonator with its ground shield, their models and benches. The filter, the driver and the other primitives are listed in `signoff/pending`.

## Set-up

On a fresh machine, from the checkout:

```
make          # build every layout and netlist, extract, and sign off
make test     # run the unit tests
```

`make` creates the project's venv in `.venv` from the packages that `pyproject.toml` names (NumPy, SciPy, klayout and pytest). scikit-rf and Hdl21 come with the filter's S-parameter proof and generators, and are not installed yet.

You need these tools on the PATH: `signoff` (the project's sign-off), KLayout, Magic, ngspice and Python 3.11, with the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` is the CI job. It installs what it uses, builds everything from source, runs `make test`, runs `signoff run signoff/primitives.toml` and `make standin`, and prints `signoff/pending`.

## Sign-off

`signoff run signoff/primitives.toml` runs the kit's DRC and LVS, extracts the cells, runs the benches on the extracted netlists and holds each figure against its row. It runs at the locked typical, worst_hot and best_cold corners, and at two corners of the project's own (metal_low and metal_high) that set `metal_scale` for the ends of the TopMetal2 sheet resistance, which the kit's cornerRES leaves alone. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

signoff runs no bench on the extracted `folded_line`. Its pex check counts only top-level capacitors of an own extraction against half of Magic's, while the strip's capacitance sits along its pieces inside the `inductor3` instance. The pex item and the cell's rows are therefore open in `signoff/pending` with reasons that start with 'tool:'. Two own checks stand in:

- `make extract` counts the capacitance inside the instance and on the top level against Magic's on the uncut cell, and fails under half.
- `make standin` runs the cell's benches on its schematic with `signoff sim --schematic`. The schematic's `inductor3` takes the defaults of `models/inductors.spice`, which `make extract` checks equal to the extracted instance value by value, so the run simulates the extracted model. `budrf.standin` fails the job when a row that is not pending is missed there.

## Cells

| Cell | Ports | Contents |
| --- | --- | --- |
| `mim_capacitor` | PLUS (TopMetal1), MINUS (Metal5) | the kit's cmim PCell, 8.11 um square, with its straps and pins |
| `folded_line` | P1, P2 (TopMetal1), MID (TopMetal2), GND (Metal1) | the Table I strip-line on TopMetal2, extracted as the kit's `inductor3`, over a patterned Metal1 shield with a substrate tie |

`doc/geometry.md` gives the reading of the paper's dimensions, with pictures of the drawn strip.

## Results

The first three rows come from `signoff run signoff/primitives.toml` on this checkout (SIGNOFF OPEN), the rest from `signoff sim signoff/primitives.toml resonator --schematic` and `signoff sim signoff/primitives.toml strip --schematic`.

| Row | Limit | Figure | Status |
| --- | --- | --- | --- |
| `mim_capacitance` | 85 to 115 fF | 90.84 fF (best_cold) to 110.63 fF (worst_hot) | met |
| `folded_line.area_um2` | | 21,377 um2 | |
| `mim_capacitor.area_um2` | | 142.54 um2 | |
| `notch_frequency` | 44.175 to 48.825 GHz | 53.20 GHz at typical, 52.85 to 53.70 GHz over the metal corners | open, out of reach after four attempts |
| `notch_depth` | at least 20 dB | 10.78 dB at typical, 10.71 to 10.87 dB | open |
| `strip_resistance` | 5.363 to 5.582 ohm | 5.4725 ohm at typical, worst_hot and best_cold | met on the schematic |
| `strip_resistance_metal_low` | 3.657 to 3.805 ohm | 3.7312 ohm at metal_low | met on the schematic |
| `strip_resistance_metal_high` | 7.070 to 7.356 ohm | 7.2139 ohm at metal_high | met on the schematic |

DRC and LVS pass on both cells, and extraction on `mim_capacitor`. The MIM bench agrees with a hand value from the kit's area and perimeter coefficients (99.96 fF at typical) in `tests/test_mim.py`, and the resonator bench finds the notch of an ideal tank at its hand frequency in `tests/test_resonator.py`. The strip's resistance is its hand value, 497.5 squares of TopMetal2, scaled by `metal_scale` through signoff's corner parameters.

## Models and extraction

Magic can't extract the strip-line, so `budrf.extract` writes the cell's netlist itself (`make extract`). The strip is cut into pieces, and each piece carries:

| Value | Source |
| --- | --- |
| capacitance to ground | Magic on a copy cut at every piece end, half at each end of the piece |
| capacitance to a facing piece | `budrf.crosssection`, a 2D solve of the cross-section in the kit's stack, times the length over which the pieces face each other; Magic's figure where two pieces meet end on |
| series inductance and skin sections | a two-section ladder from `budrf.inductance`, fitted from 10 to 70 GHz to a filament solve of the piece with its close neighbours and straight continuations |
| coupling factors | the partial mutual inductance of every parallel pair over the ladders' series inductances |

Magic's sidewall rule gives 58 aF/um between TopMetal2 arms at the 2 um gap, and the cross-section solve gives 88 to 90 aF/um, because the rule leaves out the fringe field over and under the gap. `make extract` prints both figures for every pair. The solve matches Hammerstad and Jensen's and Wheeler's microstrip formulas within 0.5% (`tests/test_crosssection.py`).

The subcircuits `inductor3` (the folded strip-line) and `inductor2` (a straight line, for the midpoint line) are written to `models/inductors.spice`, with the extracted values as defaults. Their resistors scale with `metal_scale`, which the file sets by `.param` and never on a subcircuit line, where it would shadow a corner's value. The loop from P1 to P2 is 508.4 pH at 1 GHz against a partial-inductance sum of 516.0 pH, and 462.0 pH at 28 GHz against 461.3 pH from a filament solve of the whole strip (`tests/test_strip_model.py`). `make views` copies the built schematics and models over the committed ones, and signoff's rebuilt check compares them.

## Folders

| Folder | Holds |
| --- | --- |
| `budrf/` | the library |
| `benches/` | ngspice decks |
| `signoff/` | configurations, the copied limits (`make lock`), `pending` |
| `models/` | `inductors.spice` |
| `netlists/` | committed schematics |
| `tests/` | unit tests and `tests/cases/` |
| `doc/` | geometry, the design review table, the notch attempts |
