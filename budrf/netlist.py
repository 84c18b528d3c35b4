"""Filter schematic netlist"""

import argparse
import sys
import tomllib
from pathlib import Path

DESIGN = Path("designs/filter.toml")
PORTS = ("IN", "OUT", "GND")

# The five MIMs: (instance, top plate, bottom plate, design entry, element of the paper)
CAPACITORS = (
    ("XC2_IN", "A", "IN", "C2_in", "C2"),
    ("XC3_A", "A", "GND", "C3_a", "C3"),
    ("XCS", "S", "GND", "Cs", "Cs"),
    ("XC3_B", "B", "GND", "C3_b", "C3"),
    ("XC2_OUT", "B", "OUT", "C2_out", "C2"),
)

# The strip-line from A through its midpoint M to B, and the midpoint line between M and the top plate of Cs.
# The kit's deck orders an inductor's ports by their lower left corners, so the midpoint line's first port is S,
# the lower one.
STRIP = ("XL1", ("A", "M", "B", "GND"), "inductor3", "strip")
MIDPOINT = ("XL2", ("S", "M", "GND"), "inductor2", "midpoint")


def read_design(path=DESIGN):
    """The design file; a missing file or entry is an error that names it."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no design file {path}; run make size")
    design = tomllib.loads(path.read_text())
    for key in ("strip", "midpoint", "capacitors"):
        if key not in design:
            raise ValueError(f"{path} has no [{key}]")
    for _, _, _, name, _ in CAPACITORS:
        entry = design["capacitors"].get(name)
        if not entry or not {"w_um", "l_um"} <= entry.keys():
            raise ValueError(f"{path} has no w_um and l_um for {name}")
    for key in ("strip", "midpoint"):
        if not {"sizes", "model"} <= design[key].keys():
            raise ValueError(f"{path} has no sizes or model under [{key}]")
    return design


def number(value):
    return f"{value:.6g}"


def um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def elements(design):
    """Every device of the filter as (instance, nodes, model, parameters), in netlist order."""
    found = []
    for instance, top, bottom, name, _ in CAPACITORS:
        entry = design["capacitors"][name]
        found.append((instance, (top, bottom), "cap_cmim", {"w": um(entry["w_um"]), "l": um(entry["l_um"])}))
    for instance, nodes, model, key in (STRIP, MIDPOINT):
        sizes = design[key]["sizes"]
        parameters = {"w": um(sizes["w"]), "s": um(sizes["s"]), "d": um(sizes["d"]), "nr_r": str(sizes["nr_r"])}
        parameters |= {name: number(value) for name, value in design[key]["model"].items()}
        found.append((instance, nodes, model, parameters))
    return found


def mim_lines(design):
    """The filter's MIMs as netlist lines, by instance."""
    return {instance: " ".join([instance, *nodes, model] + [f"{key}={value}" for key, value in parameters.items()])
            for instance, nodes, model, parameters in elements(design) if model == "cap_cmim"}


def filter_netlist(design, source=DESIGN):
    """The filter's schematic as plain ngspice text."""
    lines = [f"* filter schematic, written by budrf.netlist from {source}; do not edit",
             f".subckt filter {' '.join(PORTS)}"]
    for instance, nodes, model, parameters in elements(design):
        words = [instance, *nodes, model] + [f"{key}={value}" for key, value in list(parameters.items())[:4]]
        lines.append(" ".join(words))
        lines += [f"+ {key}={value}" for key, value in list(parameters.items())[4:]]
    lines += [".ends filter", ""]
    return "\n".join(lines)


def write_from_design(tag, write, argv=None, reader=None, design=DESIGN):
    """Read a design file, write a schematic from it with write(design, path), and save it; 1 on a bad design."""
    reader = reader or read_design
    parser = argparse.ArgumentParser(description="Write a block's schematic from its design file")
    parser.add_argument("output")
    parser.add_argument("--design", default=str(design))
    args = parser.parse_args(argv)

    # Read and write
    print(f"{tag}: reading {args.design}", flush=True)
    try:
        text = write(reader(args.design), args.design)
    except (OSError, ValueError) as error:
        print(f"{tag}: {error}", file=sys.stderr, flush=True)
        return 1
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"{tag}: wrote {args.output}", flush=True)
    return 0


def main(argv=None):
    return write_from_design("netlist", filter_netlist, argv)


if __name__ == "__main__":
    sys.exit(main())
