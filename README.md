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

You need these tools on the PATH: `signoff` (the project's sign-off), KLayout, Magic, ngspice and Python 3.11, with the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` is the CI job. It installs what it uses, builds everything from source, runs `make test`, runs `signoff run signoff/primitives.toml` and prints `signoff/pending`.

## Sign-off

`signoff run signoff/primitives.toml` runs the kit's DRC and LVS, extracts the cells, runs the benches on the extracted netlists at the typical, worst_hot and best_cold corners, and holds each figure against its row. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending` with its reason.

## Cells

| Cell | Ports | Contents |
| --- | --- | --- |
| `mim_capacitor` | PLUS (TopMetal1), MINUS (Metal5) | the kit's cmim PCell, 8.11 um square, with its straps and pins |
| `folded_line` | P1, P2 (TopMetal1), MID (TopMetal2), GND (Metal1) | the Table I strip-line on TopMetal2, extracted as the kit's `inductor3`, over a patterned Metal1 shield with a substrate tie |

`doc/geometry.md` gives the reading of the paper's dimensions, with pictures of the drawn strip.

## Results

From `signoff run signoff/primitives.toml` on this checkout (SIGNOFF OPEN):

| Row | Limit | Figure | Status |
| --- | --- | --- | --- |
| `mim_capacitance` | 85 to 115 fF | 90.84 fF (best_cold) to 110.63 fF (worst_hot) | met |
| `notch_frequency` | 44.175 to 48.825 GHz | 51.65 GHz at every corner | open, out of reach after three attempts |
| `folded_line.area_um2` | | 21,377 um2 | |
| `mim_capacitor.area_um2` | | 142.54 um2 | |

DRC, LVS and extraction pass on both cells. The MIM bench agrees with a hand value from the kit's area and perimeter coefficients (99.96 fF at typical) in `tests/test_mim.py`, and the resonator bench finds the notch of an ideal tank at its hand frequency in `tests/test_resonator.py`.

## Models and extraction

Magic can't extract the strip-line, so `budrf.extract` writes the cell's netlist itself (`make extract`). It takes Magic's capacitance of a copy cut at every piece end, and the partial inductance and skin-effect ladder of every piece from `budrf.inductance`. The subcircuits `inductor3` (the folded strip-line) and `inductor2` (a straight line, for the midpoint line) are written to `models/inductors.lib`, and their resistors scale with `metal_scale`. `make views` copies the built schematics and models over the committed ones.

## Folders

| Folder | Holds |
| --- | --- |
| `budrf/` | the library |
| `benches/` | ngspice decks |
| `signoff/` | configurations, the copied limits (`make lock`), `pending` |
| `models/` | `inductors.lib` |
| `netlists/` | committed schematics |
| `tests/` | unit tests and `tests/cases/` |
| `doc/` | geometry, the design review table, the notch attempts |
