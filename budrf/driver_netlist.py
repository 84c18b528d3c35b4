"""Driver schematic netlist"""

import sys
import tomllib
from pathlib import Path

from .netlist import write_from_design

DESIGN = Path("designs/driver.toml")
PORTS = ("IN", "OUTP", "OUTN", "VCC", "GND")

# Transistors: (design entry, collector, base, emitter); the substrate is GND
TRANSISTORS = (
    ("Q1", "C1", "B1", "E"),
    ("Q2", "C2", "B2", "E"),
    ("QDUMMY", "GND", "GND", "GND"),
    ("QT", "E", "BT", "T"),
    ("QR", "BT", "BT", "R"),
    ("QD1", "BIAS", "BIAS", "D"),
    ("QD2", "D", "D", "DR"),
)

# rppd resistors: (design entry, first end, second end); the body sits on GND
RESISTORS = (
    ("RIN", "IN", "GND"),
    ("RB1", "BIAS", "B1"),
    ("RB2", "BIAS", "B2"),
    ("RDAMP", "B2", "G"),
    ("RL1", "VCC", "C1"),
    ("RL2", "VCC", "C2"),
    ("RT", "T", "GND"),
    ("RR", "R", "GND"),
    ("RREF", "VCC", "BT"),
    ("RBIAS", "VCC", "BIAS"),
    ("RD", "DR", "GND"),
)

# MIMs: (design entry, top plate, bottom plate)
CAPACITORS = (
    ("CIN", "IN", "B1"),
    ("CG", "G", "GND"),
    ("COUTP", "C2", "OUTP"),
    ("COUTN", "C1", "OUTN"),
)

ENTRIES = {"transistors": ({"count", "nx"}, TRANSISTORS), "resistors": ({"w_um", "l_um", "segments"}, RESISTORS),
           "capacitors": ({"w_um", "l_um"}, CAPACITORS)}


def read_design(path=DESIGN):
    """The driver's design file; a missing file, table or entry is an error that names it."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design file {path}; run make size-driver")
    design = tomllib.loads(path.read_text())
    for table, (keys, rows) in ENTRIES.items():
        if table not in design:
            raise ValueError(f"{path} has no [{table}]")
        for row in rows:
            entry = design[table].get(row[0])
            if not entry or not keys <= entry.keys():
                raise ValueError(f"{path} has no {' and '.join(sorted(keys))} for {row[0]}")
            if any(not isinstance(entry[key], (int, float)) or entry[key] <= 0 for key in keys):
                raise ValueError(f"{path} gives {row[0]} a size that is not a positive number")
    for name, _, _, _ in TRANSISTORS:
        entry = design["transistors"][name]
        if entry["count"] != int(entry["count"]) or entry["nx"] not in range(1, 11):
            raise ValueError(f"{path} gives {name} a count or Nx that the npn13G2 PCell can't draw")
    return design


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def instance_names(name, count):
    return [f"X{name}"] if count == 1 else [f"X{name}_{index}" for index in range(1, count + 1)]


def elements(design):
    """Every device of the driver as (instance, nodes, model, parameters), in netlist order.

    Each side of the pair is repeated devices, never one instance with a multiplier, and each resistor is its
    unit segments in series, as the bias resistor primitive draws it.
    """
    found = []
    for name, collector, base, emitter in TRANSISTORS:
        entry = design["transistors"][name]
        for instance in instance_names(name, int(entry["count"])):
            found.append((instance, (collector, base, emitter, "GND"), "npn13G2", {"Nx": str(int(entry["nx"]))}))
    for name, first, second in RESISTORS:
        entry = design["resistors"][name]
        segments = int(entry["segments"])
        nodes = [first] + [f"{name}_{index}" for index in range(1, segments)] + [second]
        for index, instance in enumerate(instance_names(name, segments)):
            parameters = {"w": um(entry["w_um"]), "l": um(entry["l_um"]), "b": "0"}
            found.append((instance, (nodes[index], nodes[index + 1], "GND"), "rppd", parameters))
    for name, top, bottom in CAPACITORS:
        entry = design["capacitors"][name]
        found.append((f"X{name}", (top, bottom), "cap_cmim", {"w": um(entry["w_um"]), "l": um(entry["l_um"])}))
    return found


def netlist_lines(found):
    return [" ".join([instance, *nodes, model] + [f"{key}={value}" for key, value in parameters.items()])
            for instance, nodes, model, parameters in found]


def driver_netlist(design, source=DESIGN, found=None):
    """The driver's schematic as plain ngspice text; `found` replaces the design's own elements."""
    lines = [f"* driver schematic, written by budrf.driver_netlist from {source}; do not edit",
             f".subckt driver {' '.join(PORTS)}"]
    lines += netlist_lines(elements(design) if found is None else found)
    lines += [".ends driver", ""]
    return "\n".join(lines)


def main(argv=None):
    return write_from_design("driver_netlist", driver_netlist, argv, reader=read_design, design=DESIGN)


if __name__ == "__main__":
    sys.exit(main())
