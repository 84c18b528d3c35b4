"""Extraction of the folded strip-line"""

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from . import inductance, layers
from .primitives import box, um

CUT = 0.1
SECTIONS = 2
SKIN_SECTIONS = 2
ADJACENT = 4.5
DROPPED_LIMIT = 0.05
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
TOPMETAL2_THICKNESS = 3.0


@dataclasses.dataclass
class Piece:
    """One section of the strip: its drawn rectangle, its centre line, the chain nodes at its ends, its net."""

    name: str
    rect: tuple
    start: tuple
    end: tuple
    width: float
    first: str
    second: str
    net: str = ""
    layer: str = "TopMetal2"
    thickness: float = TOPMETAL2_THICKNESS

    def __post_init__(self):
        self.net = self.net or self.name

    @property
    def segment(self):
        return inductance.Segment(start=self.start, end=self.end, width=self.width,
                                  thickness=self.thickness, layer=self.layer)

    @property
    def length(self):
        return abs(self.end[0] - self.start[0]) + abs(self.end[1] - self.start[1])

    @property
    def vertical(self):
        return self.start[0] == self.end[0]

    def near(self, point):
        """The end node nearer to a point."""
        first = math.dist(self.start, point)
        second = math.dist(self.end, point)
        return self.first if first <= second else self.second

    @property
    def centre(self):
        x1, y1, x2, y2 = self.rect
        return (x1 + x2) / 2, (y1 + y2) / 2


def _overlap(a, b):
    return not (a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1])


def pieces(line, sections=SECTIONS):
    """Split the strip into pieces along its chain from LA to LB, with the midpoint and its lead to LC."""
    if sections < 1:
        raise ValueError("a run needs at least one section")
    runs, rects = line.runs(), line.drawn_rects()
    verticals = [rect for run, rect in zip(runs, rects) if run.start[0] == run.end[0]]
    middle_x, middle_y = line.midpoint
    found, node = [], "la"

    def add(name, rect, start, end, width, net="", last=False, to_midpoint=False):
        nonlocal node
        following = "lb" if last else "lc_node" if to_midpoint else f"n{len(found) + 1}"
        found.append(Piece(name, rect, start, end, width, node, following, net))
        node = following

    for index, (run, rect) in enumerate(zip(runs, rects)):
        (x1, y1), (x2, y2) = run.start, run.end
        last = index == len(runs) - 1
        if x1 == x2:
            start_edge, end_edge = (rect[3], rect[1]) if y2 < y1 else (rect[1], rect[3])
            edges = [start_edge] + [y1 + (y2 - y1) * k / sections for k in range(1, sections)] + [end_edge]
            for part in range(sections):
                start = (x1, y1 + (y2 - y1) * part / sections)
                end = (x1, y1 + (y2 - y1) * (part + 1) / sections)
                low, high = sorted(edges[part:part + 2])
                add(f"s{len(found):02d}", (rect[0], low, rect[2], high), start, end, run.width,
                    last=last and part == sections - 1)
            continue

        # Clip a bar to the gap between the arms it joins
        rx1, ry1, rx2, ry2 = rect
        for other in verticals:
            if _overlap(rect, other):
                if other[0] <= rx1 < other[2]:
                    rx1 = other[2]
                if other[0] < rx2 <= other[2]:
                    rx2 = other[0]
        clipped = (rx1, ry1, rx2, ry2)
        if ry1 < middle_y < ry2 and min(x1, x2) < middle_x < max(x1, x2):
            # Split the middle bar at the midpoint; both halves are one net for Magic
            add(f"s{len(found):02d}", clipped, run.start, (middle_x, y1), run.width, net="middle_bar", to_midpoint=True)
            add(f"s{len(found):02d}", clipped, (middle_x, y1), run.end, run.width, net="middle_bar")
        else:
            add(f"s{len(found):02d}", clipped, run.start, run.end, run.width, last=last)

    # Add the underpass from the midpoint to LC
    x1, y1, x2, y2 = line.underpass_rect()
    found.append(Piece("lead", (x1, y1, x2, y2), (middle_x, middle_y), ((x1 + x2) / 2, y2), x2 - x1,
                       "lc_node", "lc", net="middle_bar", layer="TopMetal1", thickness=2.0))
    return found


def neighbours(piece, found):
    """The parallel pieces beside a piece, close enough to crowd its current."""
    if not piece.vertical:
        return []
    low, high = sorted((piece.start[1], piece.end[1]))
    chosen = []
    for other in found:
        if other is piece or not other.vertical or other.layer != piece.layer or other.start[0] == piece.start[0]:
            continue
        other_low, other_high = sorted((other.start[1], other.end[1]))
        gap = abs(other.start[0] - piece.start[0]) - (piece.width + other.width) / 2
        if gap < ADJACENT and other_low < high and low < other_high:
            chosen.append(other.segment)
    return chosen


def consecutive(first, second):
    return first.net == second.net or bool({first.first, first.second} & {second.first, second.second})


def adjacent_pairs(found):
    """Pairs of pieces that are not joined but lie within a few microns: the couplings the model keeps."""
    pairs = []
    for i, first in enumerate(found):
        for second in found[i + 1:]:
            if consecutive(first, second):
                continue
            grown = (first.rect[0] - ADJACENT, first.rect[1] - ADJACENT, first.rect[2] + ADJACENT, first.rect[3] + ADJACENT)
            if _overlap(grown, second.rect):
                pairs.append((first.name, second.name))
    return pairs


# Cut copy

def cut_copy(source, target, cell_name, line, origin=(0.0, 0.0)):
    """Write a copy of the cell with the strip cut between its pieces and each piece labelled."""
    layout = db.Layout()
    layout.read(str(source))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{source} has no cell {cell_name}")
    cell.flatten(True)
    metal_layer = layout.layer(*layers.TOPMETAL2)
    metal = db.Region(cell.shapes(metal_layer))
    found = pieces(line)
    dx, dy = origin

    # Cut each boundary between consecutive pieces
    cuts = db.Region()
    for i, first in enumerate(found):
        for second in found[i + 1:]:
            if first.net == second.net or not consecutive(first, second):
                continue
            a, b = first.rect, second.rect
            if a[2] == b[0] or b[2] == a[0]:
                x = a[2] if a[2] == b[0] else a[0]
                y1, y2 = max(a[1], b[1]), min(a[3], b[3])
                cuts.insert(box(x - CUT / 2 + dx, y1 + dy, x + CUT / 2 + dx, y2 + dy))
            elif a[3] == b[1] or b[3] == a[1]:
                y = a[3] if a[3] == b[1] else a[1]
                x1, x2 = max(a[0], b[0]), min(a[2], b[2])
                cuts.insert(box(x1 + dx, y - CUT / 2 + dy, x2 + dx, y + CUT / 2 + dy))
            else:
                raise ValueError(f"pieces {first.name} and {second.name} are joined but do not abut")
    cell.shapes(metal_layer).clear()
    cell.shapes(metal_layer).insert(metal - cuts)

    # Name every piece
    text = layout.layer(*layers.TOPMETAL2_TEXT)
    named = set()
    for piece in found:
        if piece.net in named or piece.layer != "TopMetal2":
            continue
        named.add(piece.net)
        x, y = piece.centre
        cell.shapes(text).insert(db.Text(piece.net, um(x + dx), um(y + dy)))
    layout.write(str(target))
    return found


# Magic

def magic_capacitors(gds, cell_name, folder):
    """Run Magic's R-less extraction of a GDS cell and return its capacitors as (net, net, farads)."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuntimeError("PDK_ROOT is not set")
    rc = Path(pdk) / "ihp-sg13g2" / MAGICRC
    if not rc.exists():
        raise RuntimeError(f"the kit's magicrc is missing: {rc}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell_name}.magic.spice"
    netlist.unlink(missing_ok=True)
    script = folder / "extract.tcl"
    script.write_text("\n".join([
        "gds readonly true",
        f"gds read {Path(gds).resolve()}",
        f"load {cell_name}",
        "select top cell",
        "extract do local",
        "extract no resistance",
        "extract all",
        "ext2spice cthresh 0",
        f"ext2spice -o {netlist.resolve()}",
        "quit -noprompt",
        "",
    ]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"Magic failed on {gds} (exit {result.returncode}); see {folder / 'magic.log'}")
    return read_capacitors(netlist.read_text())


def _farads(text):
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnau]?)[fF]?", text)
    if not match:
        raise ValueError(f"cannot read the capacitance {text!r}")
    return float(match[1]) * scales.get(match[2].lower(), 1.0)


def read_capacitors(text):
    """Capacitors of a SPICE netlist; any other element line is an error."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"cannot read the capacitor line {line!r}")
            found.append((words[1], words[2], _farads(words[3])))
        else:
            raise ValueError(f"Magic wrote an element that is not a capacitor: {line!r}")
    if not found:
        raise ValueError("Magic wrote no capacitor")
    return found


# Model values

@dataclasses.dataclass
class Extraction:
    pieces: list
    self_inductance: dict
    couplings: dict
    ladders: dict
    ground: dict
    coupling_capacitance: dict
    dropped: float
    total: float
    piece_ground: dict


def _ground_share(found):
    """Fraction of each piece's capacitance that goes to the terminal on its own side of the midpoint."""
    halves, position, shares = [[], []], 0.0, {}
    side = 0
    for piece in found:
        if piece.name == "lead":
            continue
        halves[side].append((piece, position + piece.length / 2))
        position += piece.length
        if piece.second == "lc_node":
            side, position = 1, 0.0
    for side, items in enumerate(halves):
        total = sum(piece.length for piece, _ in items)
        for piece, middle in items:
            # Share by position, from the port end on the left and from the midpoint on the right
            if side == 0:
                shares[piece.name] = ("la", 1 - middle / total)
            else:
                shares[piece.name] = ("lb", middle / total)
    return shares


def model(found, capacitors, aliases, ground_names=("GND",), metal_scale=1.0):
    """Inductance, ladder and capacitance values of the pieces from the geometry and Magic's capacitors."""
    nets = {}
    for piece in found:
        nets.setdefault(piece.net, []).append(piece.name)
    ground = {name.lower() for name in ground_names}

    def resolve(net):
        net = aliases.get(net, net)
        if net in nets:
            return net
        if net.lower() in ground:
            return "gnd"
        raise ValueError(f"Magic's net {net} is no piece of the strip and no ground")

    # Sort Magic's capacitors by net
    net_ground = {net: 0.0 for net in nets}
    between, total = {}, 0.0
    for a, b, farads in capacitors:
        a, b = resolve(a), resolve(b)
        total += farads
        if a == b:
            continue
        if "gnd" in (a, b):
            net_ground[a if b == "gnd" else b] += farads
        else:
            key = tuple(sorted((a, b)))
            between[key] = between.get(key, 0.0) + farads
    missing = [net for net, farads in net_ground.items() if farads == 0.0]
    if missing:
        raise ValueError(f"Magic found no capacitance to ground on {', '.join(sorted(missing))}")
    to_ground = {name: net_ground[piece_net] / len(nets[piece_net]) for piece_net in nets for name in nets[piece_net]}

    # Keep the couplings of neighbours, drop the cut faces
    by_name = {piece.name: piece for piece in found}
    kept_pairs = {tuple(sorted(pair)) for pair in adjacent_pairs(found)}
    coupling, dropped = {}, 0.0
    for (a, b), farads in between.items():
        pairs = [tuple(sorted((x, y))) for x in nets[a] for y in nets[b]]
        if all(consecutive(by_name[x], by_name[y]) for x, y in pairs):
            continue
        pairs = [pair for pair in pairs if pair in kept_pairs]
        if not pairs:
            dropped += farads
            continue
        for pair in pairs:
            coupling[pair] = coupling.get(pair, 0.0) + farads / len(pairs)
    kept = sum(coupling.values())
    if kept and dropped > DROPPED_LIMIT * kept:
        raise ValueError(f"{dropped * 1e15:.3g} fF of coupling lies between distant pieces, over "
                         f"{DROPPED_LIMIT:.0%} of the {kept * 1e15:.3g} fF kept")

    # Inductance and loss
    segments = [piece.segment for piece in found]
    matrix = inductance.inductance_matrix(segments)
    self_values = {piece.name: float(matrix[i, i]) for i, piece in enumerate(found)}
    couplings = {}
    for i, first in enumerate(found):
        for j in range(i + 1, len(found)):
            if matrix[i, j] != 0.0:
                couplings[(first.name, found[j].name)] = float(matrix[i, j] / math.sqrt(matrix[i, i] * matrix[j, j]))
    ladders = {}
    for piece in found:
        ladders[piece.name] = inductance.fit_ladder(piece.segment, neighbours(piece, found), metal_scale=metal_scale)

    # Share ground capacitance between the terminals
    shares = _ground_share(found)
    node_ground = {"la": 0.0, "lb": 0.0, "lc": 0.0}
    for name, farads in to_ground.items():
        if name == "lead":
            node_ground["lc"] += farads
            continue
        end, fraction = shares[name]
        node_ground[end] += farads * fraction
        node_ground["lc"] += farads * (1 - fraction)
    return Extraction(found, self_values, couplings, ladders, node_ground, coupling, dropped, total, to_ground)


# Netlists

def _value(number):
    return f"{number:.6g}"


def piece_values(name, self_inductance, ladder):
    """A piece's self inductance, series resistance and skin sections, as model parameters."""
    if len(ladder.sections) != SKIN_SECTIONS:
        raise ValueError(f"the models hold {SKIN_SECTIONS} skin sections a piece, not {len(ladder.sections)}")
    values = {f"l_{name}": self_inductance, f"r_{name}": ladder.resistance}
    for index, (section_resistance, section_inductance) in enumerate(ladder.sections, start=1):
        values[f"rs{index}_{name}"] = section_resistance
        values[f"ls{index}_{name}"] = section_inductance
    return values


def model_parameters(extraction):
    """Instance parameters of the inductor3 model, by name."""
    values = {}
    for piece in extraction.pieces:
        values |= piece_values(piece.name, extraction.self_inductance[piece.name], extraction.ladders[piece.name])
    for (a, b), factor in sorted(extraction.couplings.items()):
        values[f"k_{a}_{b}"] = factor
    for (a, b) in adjacent_pairs(extraction.pieces):
        values[f"c_{a}_{b}"] = extraction.coupling_capacitance.get(tuple(sorted((a, b))), 0.0)
    for piece in extraction.pieces:
        values[f"cg_{piece.name}"] = 0.0
    return values


def ground_parameters(extraction):
    """Each piece's own capacitance to ground, for the model's cg values."""
    return {f"cg_{name}": farads for name, farads in extraction.piece_ground.items()}


def subcircuit(found, defaults, sizes, name="inductor3", ports=("la", "lc", "lb", "sub")):
    """An inductor model: coupled R-L pieces along the strip and the capacitance between neighbours."""
    lines = [f".subckt {name} {' '.join(ports)} w={sizes['w']:g}u s={sizes['s']:g}u d={sizes['d']:g}u nr_r={sizes['nr_r']} metal_scale=1"]
    lines += [f"+ {key}={_value(value)}" for key, value in defaults.items()]
    for piece in found:
        p = piece.name
        lines += [f"R{p} {piece.first} {p}_0 {{r_{p}*metal_scale}}", f"L{p} {p}_0 {p}_1 {{l_{p}}}"]
        for index in range(1, SKIN_SECTIONS + 1):
            following = piece.second if index == SKIN_SECTIONS else f"{p}_{index + 1}"
            lines += [f"R{p}_skin{index} {p}_{index} {following} {{rs{index}_{p}*metal_scale}}",
                      f"L{p}_skin{index} {p}_{index} {following} {{ls{index}_{p}}}"]
    for key in defaults:
        if key.startswith("k_"):
            a, b = key[2:].split("_", 1)
            lines.append(f"K{a}_{b} L{a} L{b} {{{key}}}")
    by_name = {piece.name: piece for piece in found}
    for key in defaults:
        if key.startswith("c_"):
            a, b = key[2:].split("_", 1)
            first, second = by_name[a], by_name[b]
            lines.append(f"C{a}_{b}_1 {first.first} {second.near(first.start)} {{{key}/2}}")
            lines.append(f"C{a}_{b}_2 {first.second} {second.near(first.end)} {{{key}/2}}")
    for key in defaults:
        if key.startswith("cg_"):
            piece = by_name[key[3:]]
            lines.append(f"Cg{piece.name}_1 {piece.first} sub {{{key}/2}}")
            lines.append(f"Cg{piece.name}_2 {piece.second} sub {{{key}/2}}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


# Midpoint line
MIDPOINT_LINE = {"length": 40.0, "width": 4.0}


def straight_line(length, width, layer="TopMetal2", thickness=TOPMETAL2_THICKNESS):
    """One straight piece from la to lb along x, as the midpoint line of the second filter is drawn."""
    if not (length > 0 and width > 0):
        raise ValueError(f"a straight line needs a length and a width above zero, not {length} and {width}")
    return [Piece("s00", (0.0, -width / 2, length, width / 2), (0.0, 0.0), (length, 0.0), width, "la", "lb",
                  layer=layer, thickness=thickness)]


def straight_line_parameters(found, metal_scale=1.0):
    """The inductor2 values of a straight line: self inductance and skin ladder, with no coupling."""
    values = {}
    for piece in found:
        ladder = inductance.fit_ladder(piece.segment, metal_scale=metal_scale)
        values |= piece_values(piece.name, inductance.self_inductance(piece.segment), ladder)
    return values


def midpoint_line_model(length=MIDPOINT_LINE["length"], width=MIDPOINT_LINE["width"]):
    """The inductor2 subcircuit, with a straight TopMetal2 line's values as its defaults."""
    found = straight_line(length, width)
    sizes = {"w": width, "s": 2.0, "d": length, "nr_r": 1}
    return subcircuit(found, straight_line_parameters(found), sizes, name="inductor2", ports=("la", "lb", "sub"))


def library_text(extraction, values, sizes):
    """models/inductors.lib: the inductor3 of the folded strip-line and the inductor2 of the midpoint line."""
    header = ["* Models of the strip-lines, written by budrf.extract --library; do not edit",
              "* inductor3: the folded strip-line of the folded_line cell, in pieces of R, L and two skin sections,",
              "* with the coupling of every parallel pair and the capacitance between neighbouring pieces.",
              f"* inductor2: a straight TopMetal2 line, {MIDPOINT_LINE['length']:g} um by {MIDPOINT_LINE['width']:g} um by default,"
              " one piece of R, L and two skin sections.",
              "* Capacitance to ground is zero by default: the extracted netlist gives it, at the terminals or as cg values.", ""]
    return "\n".join(header) + subcircuit(extraction.pieces, values, sizes) + "\n" + midpoint_line_model()


def instance_line(name, nodes, sizes, values):
    words = [f"{name} {' '.join(nodes)} inductor3 w={sizes['w']:g}u s={sizes['s']:g}u d={sizes['d']:g}u nr_r={sizes['nr_r']}"]
    words += [f"+ {key}={_value(value)}" for key, value in values.items()]
    return "\n".join(words)


def extract_folded_line(gds, folder, dimensions=None, ground="terminals"):
    """The project's extraction of the folded_line test cell.

    ground = "terminals" lumps each piece's capacitance to ground at LA, LB and LC by its place along the strip;
    "pieces" puts it at both ends of the piece itself.
    """
    if ground not in ("terminals", "pieces"):
        raise ValueError(f"ground must be terminals or pieces, not {ground!r}")
    from .primitives.folded_line import TABLE_I, FoldedLine, deck_sizes

    line = FoldedLine(dimensions or TABLE_I)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cut = folder / "folded_line.cut.gds"
    found = cut_copy(gds, cut, "folded_line", line)
    print(f"extract: cut folded_line into {len(found)} pieces", flush=True)
    capacitors = magic_capacitors(cut, "folded_line", folder / "magic")
    aliases = {"P1": found[0].net, "P2": found[-2].net, "MID": "middle_bar"}
    extraction = model(found, capacitors, aliases)
    print(f"extract: {extraction.total * 1e15:.4g} fF from Magic, {sum(extraction.coupling_capacitance.values()) * 1e15:.4g} fF "
          f"between pieces kept, {extraction.dropped * 1e15:.3g} fF dropped", flush=True)
    values = model_parameters(extraction)
    sizes = deck_sizes(line)
    terminals = extraction.ground
    if ground == "terminals":
        lines = [instance_line("L1", ["P1", "MID", "P2", "GND"], sizes, values),
                 f"Cw0 P1 GND {_value(terminals['la'])}",
                 f"Cw1 P2 GND {_value(terminals['lb'])}",
                 f"Cw2 MID GND {_value(terminals['lc'])}"]
    else:
        lines = [instance_line("L1", ["P1", "MID", "P2", "GND"], sizes, values | ground_parameters(extraction))]
    text = "\n".join([
        "* folded_line, extracted by budrf.extract: Magic's capacitance of a cut copy and the partial-inductance model",
        f"* Capacitance to ground placed at the {ground}",
        ".subckt folded_line P1 P2 MID GND",
        *lines,
        ".ends folded_line",
        "",
    ])
    return text, extraction, values, sizes


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Extract the folded_line cell")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--folder", default="build/extract/folded_line")
    parser.add_argument("--library", help="also write the inductor3 model with these values as defaults")
    parser.add_argument("--ground", choices=("terminals", "pieces"), default="terminals",
                        help="where each piece's capacitance to ground goes")
    args = parser.parse_args(argv)
    text, extraction, values, sizes = extract_folded_line(args.gds, args.folder, ground=args.ground)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"extract: wrote {args.output}", flush=True)
    if args.library:
        Path(args.library).write_text(library_text(extraction, values, sizes))
        print(f"extract: wrote {args.library}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
