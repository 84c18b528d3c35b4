"""Layouts and schematics of the test cells"""

import pathlib
import sys

import klayout.db as db

from budrf.blocks.filter import filter_cell
from budrf.cells import folded_line_cell, folded_line_schematic
from budrf.primitives import new_layout, npn_pair, resistor
from budrf.primitives.folded_line import FoldedLine
from budrf.primitives import mim

DRAWERS = {
    "folded_line": folded_line_cell,
    "mim_capacitor": mim.mim_capacitor_cell,
    "npn_pair": lambda layout: npn_pair.NpnPair().draw(layout),
    "bias_resistor": lambda layout: resistor.BiasResistor().draw(layout),
    "filter": filter_cell,
}
SCHEMATICS = {
    "folded_line": lambda: folded_line_schematic(FoldedLine().deck_sizes()),
    "mim_capacitor": mim.schematic_netlist,
    "npn_pair": npn_pair.schematic_netlist,
    "bias_resistor": resistor.schematic_netlist,
}
CELLS = tuple(DRAWERS)


def layout_of(name):
    if name not in DRAWERS:
        raise ValueError(f"no cell {name}; the cells are {', '.join(CELLS)}")
    layout = new_layout()
    return layout, DRAWERS[name](layout)


def schematic_of(name):
    if name not in SCHEMATICS:
        raise ValueError(f"no schematic of {name} here; these are written here: {', '.join(SCHEMATICS)}")
    return SCHEMATICS[name]()


def save_cell(cell, path):
    """Write a cell and its children to a GDS file."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    # Leave out KLayout's PCell context cell, which other readers would take for a second top cell
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    cell.write(str(path), options)
    print(f"build: wrote {path}", flush=True)
    return path


def write_gds(name, folder="build/gds"):
    layout, cell = layout_of(name)
    return save_cell(cell, pathlib.Path(folder) / f"{name}.gds")


def write_schematic(name, folder="netlists"):
    path = pathlib.Path(folder) / f"{name}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(schematic_of(name))
    print(f"build: wrote {path}", flush=True)
    return path


def main(argv):
    """Usage: build.py gds|netlists [FOLDER]."""
    if not argv or argv[0] not in ("gds", "netlists"):
        print("usage: build.py gds|netlists [FOLDER]", file=sys.stderr)
        return 2
    write, names = (write_gds, CELLS) if argv[0] == "gds" else (write_schematic, tuple(SCHEMATICS))
    for name in names:
        if len(argv) > 1:
            write(name, argv[1])
        else:
            write(name)
    return 0


# Run inside klayout -zz -r, which loads the kit's PCell libraries, with -rd what=gds and -rd folder=...
if __name__ == "__main__":
    what = globals().get("what")
    args = [what, globals().get("folder")] if what else sys.argv[1:]
    code = main([a for a in args if a])
    if code:
        sys.exit(code)
