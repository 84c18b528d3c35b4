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
from .capacitance import row_capacitance
from .primitives import box, um
from .primitives.folded_line import READINGS, FoldedLine

CUT = 0.1
SECTIONS = 2
SKIN_SECTIONS = 2
ADJACENT = 4.5
PROXIMITY = 12.0
DROPPED_LIMIT = 0.05

# Loss tangent of the oxide (Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements, Section II)
TAN_DELTA = 0.01
LOSS_FLOOR = 1e-12
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"
TOPMETAL2_THICKNESS = inductance.LAYERS["TopMetal2"].thickness
METALS = {
    "TopMetal1": (layers.TOPMETAL1, layers.TOPMETAL1_TEXT),
    "TopMetal2": (layers.TOPMETAL2, layers.TOPMETAL2_TEXT),
}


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
    via_resistance: float = 0.0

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


def pieces(line, sections=SECTIONS, leads=None):
    """Split the strip into pieces along its chain from LA to LB, with the midpoint and its lead to LC.

    leads, by port name (P1, P2, MID), are the test cell's leads from LA, LB and LC out to its pins. With them, the
    chain runs from the P1 pin to the P2 pin, and LC is the MID pin.
    """
    if sections < 1:
        raise ValueError("a run needs at least one section")
    leads = leads or {}
    unknown = sorted(set(leads) - {"P1", "P2", "MID"})
    if unknown:
        raise ValueError(f"no terminal of the strip for the leads {', '.join(unknown)}")
    runs, rects = line.runs(), line.drawn_rects()
    verticals = [rect for run, rect in zip(runs, rects) if run.start[0] == run.end[0]]
    middle_x, middle_y = line.midpoint
    found = []
    node = "la_strip" if "P1" in leads else "la"
    end_node = "lb_strip" if "P2" in leads else "lb"

    def add(rect, start, end, width, net="", last=False, to_midpoint=False):
        nonlocal node
        count = sum(piece.name.startswith("s") for piece in found)
        following = end_node if last else "lc_node" if to_midpoint else f"n{count + 1}"
        found.append(Piece(f"s{count:02d}", rect, start, end, width, node, following, net))
        node = following

    def lead_piece(name, port, first, second):
        """A test cell's lead as a piece, its centre line running along the chain: into the strip for P1, out of it else."""
        lead = leads[port]
        x1, y1, x2, y2 = lead.rect
        x = (x1 + x2) / 2
        pin, strip = ((x, y2), (x, y1)) if lead.pin_end == "top" else ((x, y1), (x, y2))
        start, end = (pin, strip) if port == "P1" else (strip, pin)
        return Piece(name, lead.rect, start, end, x2 - x1, first, second, port, lead.layer,
                     inductance.LAYERS[lead.layer].thickness, lead.via_resistance)

    if "P1" in leads:
        found.append(lead_piece("p1", "P1", "la", "la_strip"))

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
                add((rect[0], low, rect[2], high), start, end, run.width,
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
            # Split the bar through the midpoint; both halves are one net for Magic
            first_half = (rx1, ry1, middle_x, ry2) if x1 < x2 else (middle_x, ry1, rx2, ry2)
            second_half = (middle_x, ry1, rx2, ry2) if x1 < x2 else (rx1, ry1, middle_x, ry2)
            add(first_half, run.start, (middle_x, y1), run.width, net="mid_bar", to_midpoint=True)
            add(second_half, (middle_x, y1), run.end, run.width, net="mid_bar")
        else:
            add(clipped, run.start, run.end, run.width, last=last)

    if "P2" in leads:
        found.append(lead_piece("p2", "P2", "lb_strip", "lb"))

    # Add the strip's own lead from the midpoint to LC
    lead = line.mid_lead()
    stub = "lc_stub" if "MID" in leads else "lc"
    found.append(Piece("lead", lead.rect, lead.start, lead.end, lead.width, "lc_node", stub, net="mid_bar",
                       layer=lead.layer, thickness=inductance.LAYERS[lead.layer].thickness,
                       via_resistance=lead.via_resistance))
    if "MID" in leads:
        found.append(lead_piece("mid", "MID", "lc_stub", "lc"))
    return found


def neighbours(piece, found, reach=None):
    """The parallel pieces beside a piece, close enough to crowd its current, and its straight continuations.

    The reach takes in the second neighbour across an arm, and the continuations shape the current at the piece's
    ends. With neither, the loop of the Table I strip at 28 GHz came out 12% high in resistance and 5% low in
    inductance against a filament solve of the whole strip; with the reach alone, 1.1% high in inductance.
    """
    reach = PROXIMITY if reach is None else reach
    along = 1 if piece.vertical else 0
    across = 1 - along
    low, high = sorted((piece.start[along], piece.end[along]))
    chosen = []
    for other in found:
        if other is piece or other.vertical != piece.vertical or other.layer != piece.layer:
            continue
        other_low, other_high = sorted((other.start[along], other.end[along]))
        if other.start[across] == piece.start[across]:
            if other_low <= high and low <= other_high:
                chosen.append(other.segment)
            continue
        gap = abs(other.start[across] - piece.start[across]) - (piece.width + other.width) / 2
        if gap < reach and other_low < high and low < other_high:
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

def flat_cell(path, cell_name):
    """A cell of a GDS file, read and flattened, with its layout."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path} has no cell {cell_name}")
    cell.flatten(True)
    return layout, cell


def cut_copy(source, target, cell_name, line, origin=(0.0, 0.0), leads=None, sections=SECTIONS):
    """Write a copy of the cell with the strip and its leads cut between their pieces and each piece labelled."""
    layout, cell = flat_cell(source, cell_name)
    found = pieces(line, sections=sections, leads=leads)
    dx, dy = origin

    # Cut each boundary between consecutive pieces, in the layers of both
    cuts = {name: db.Region() for name in METALS}
    for i, first in enumerate(found):
        for second in found[i + 1:]:
            if first.net == second.net or not consecutive(first, second):
                continue
            a, b = first.rect, second.rect
            if a[2] == b[0] or b[2] == a[0]:
                x = a[2] if a[2] == b[0] else a[0]
                y1, y2 = max(a[1], b[1]), min(a[3], b[3])
                cut = box(x - CUT / 2 + dx, y1 + dy, x + CUT / 2 + dx, y2 + dy)
            elif a[3] == b[1] or b[3] == a[1]:
                y = a[3] if a[3] == b[1] else a[1]
                x1, x2 = max(a[0], b[0]), min(a[2], b[2])
                cut = box(x1 + dx, y - CUT / 2 + dy, x2 + dx, y + CUT / 2 + dy)
            else:
                raise ValueError(f"pieces {first.name} and {second.name} are joined but do not abut")
            for name in {first.layer, second.layer}:
                cuts[name].insert(cut)
    for name, (metal, _) in METALS.items():
        index = layout.layer(*metal)
        kept = db.Region(cell.shapes(index)) - cuts[name]
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)

    # Name every piece
    named = set()
    for piece in found:
        if piece.net in named:
            continue
        named.add(piece.net)
        x, y = piece.centre
        text = layout.layer(*METALS[piece.layer][1])
        cell.shapes(text).insert(db.Text(piece.net, um(x + dx), um(y + dy)))
    layout.write(str(target))
    return found


# Magic

def magic_netlist(gds, cell_name, folder):
    """Run Magic's R-less extraction of a GDS cell and return its SPICE text."""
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
    script.write_text("\n".join(["gds readonly true", f"gds read {Path(gds).resolve()}", f"load {cell_name}",
                                 "select top cell", "extract do local", "extract no resistance", "extract all",
                                 "ext2spice cthresh 0", f"ext2spice -o {netlist.resolve()}", "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script.resolve())],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not netlist.exists():
        raise RuntimeError(f"Magic failed on {gds} (exit {result.returncode}); see {folder / 'magic.log'}")
    return netlist.read_text()


def magic_capacitors(gds, cell_name, folder):
    """Run Magic's R-less extraction of a GDS cell and return its capacitors as (net, net, farads)."""
    return read_capacitors(magic_netlist(gds, cell_name, folder))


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
class Capacitance:
    piece_ground: dict
    coupling_capacitance: dict
    magic_coupling: dict
    solved_ground: dict
    dropped: float
    total: float


@dataclasses.dataclass
class Extraction:
    pieces: list
    ladders: dict
    mutual: dict
    couplings: dict
    capacitance: Capacitance


def facing(first, second):
    """The stretch along two parallel pieces of one layer over which they face each other, or None."""
    if first.vertical != second.vertical or first.layer != second.layer:
        return None
    along = 1 if first.vertical else 0
    low = max(first.rect[along], second.rect[along])
    high = min(first.rect[along + 2], second.rect[along + 2])
    return (low, high) if high > low else None


def cross_section(found, piece, at):
    """The pieces of a piece's layer and direction that a cut across it at a point along it meets, in order."""
    along = 1 if piece.vertical else 0
    across = 1 - along
    row = [other for other in found if other.layer == piece.layer and other.vertical == piece.vertical
           and other.rect[along] < at < other.rect[along + 2]]
    row.sort(key=lambda other: other.rect[across])
    widths = [other.rect[across + 2] - other.rect[across] for other in row]
    gaps = [second.rect[across] - first.rect[across + 2] for first, second in zip(row, row[1:])]
    if any(gap <= 0 for gap in gaps):
        raise ValueError(f"the cut at {at:g} um across {piece.name} meets pieces that overlap")
    return row, widths, gaps


def solved_coupling(found, pairs, solve_row):
    """Coupling and ground capacitance of facing pieces from a cross-section solve at the middle of each facing stretch.

    solve_row(widths, gaps) returns the Maxwell capacitance matrix per um (F/um) of a row of strips. A pair that
    does not face is left out.
    """
    by_name = {piece.name: piece for piece in found}
    solved, coupling, ground = {}, {}, {}
    for a, b in pairs:
        first, second = by_name[a], by_name[b]
        stretch = facing(first, second)
        if stretch is None:
            continue
        row, widths, gaps = cross_section(found, first, sum(stretch) / 2)
        key = (tuple(round(width, 4) for width in widths), tuple(round(gap, 4) for gap in gaps))
        if key not in solved:
            solved[key] = solve_row(*key)
        matrix = solved[key]
        names = [piece.name for piece in row]
        i, j = names.index(a), names.index(b)
        length = stretch[1] - stretch[0]
        coupling[tuple(sorted((a, b)))] = -float(matrix[i][j]) * length
        for index in (i, j):
            ground.setdefault(names[index], float(sum(matrix[index])))
    return coupling, ground


def crosssection_row(widths, gaps):
    """The Maxwell matrix per um (F/um) of a row of TopMetal2 strips over the Metal1 shield, in the kit's stack."""
    return row_capacitance(widths, gaps).matrix * 1e-6


def capacitances(found, capacitors, aliases, solve_row, ground_names=("GND",)):
    """Each piece's ground capacitance from Magic, and the coupling between neighbours from a cross-section solve."""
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

    # Share Magic's coupling among neighbours, drop the cut faces
    by_name = {piece.name: piece for piece in found}
    pairs = adjacent_pairs(found)
    kept_pairs = {tuple(sorted(pair)) for pair in pairs}
    magic, dropped = {}, 0.0
    for (a, b), farads in between.items():
        net_pairs = [tuple(sorted((x, y))) for x in nets[a] for y in nets[b]]
        if all(consecutive(by_name[x], by_name[y]) for x, y in net_pairs):
            continue
        net_pairs = [pair for pair in net_pairs if pair in kept_pairs]
        if not net_pairs:
            dropped += farads
            continue
        for pair in net_pairs:
            magic[pair] = magic.get(pair, 0.0) + farads / len(net_pairs)
    kept = sum(magic.values())
    if kept and dropped > DROPPED_LIMIT * kept:
        raise ValueError(f"{dropped * 1e15:.3g} fF of coupling lies between distant pieces, over "
                         f"{DROPPED_LIMIT:.0%} of the {kept * 1e15:.3g} fF kept")

    # Take the coupling of facing pieces from the cross-section, and Magic's where pieces meet end on
    coupling, solved_ground = solved_coupling(found, pairs, solve_row)
    for pair, farads in magic.items():
        coupling.setdefault(pair, farads)
    return Capacitance(to_ground, coupling, magic, solved_ground, dropped, total)


# Grounds under the strip, each with the shield drawn for it: the solid plane is drawn as the "along" strips
GROUNDS = {"across": "across", "along": "along", "plane": "along"}


def ground_plane(ground):
    """The image plane of a ground under the strip: none for the "across" shield, the "along" shield's strips, or a
    solid Metal1 plane, which is not drawn."""
    from .primitives.shield import GroundShield

    if ground not in GROUNDS:
        raise ValueError(f"no ground {ground!r}; the grounds are {', '.join(GROUNDS)}")
    if ground == "plane":
        return inductance.Plane()
    shield = GroundShield((0.0, 0.0, 20.0, 20.0), pattern=GROUNDS[ground])
    return inductance.Plane(fill=shield.fill, axes=shield.axes) if shield.axes else None


def inductances(found, metal_scale=1.0, plane=None):
    """Skin ladders of the pieces, and the coupling factors of their series inductors.

    With a plane, each piece that it images takes in its mutual term with its image in the series inductance, and
    the plane's loss in the series resistance. The image's crowding of the piece's own current is left out: on a
    100 um bar it adds 0.5% to the resistance at 28 GHz.
    """
    ladders = {}
    for piece in found:
        ladder = inductance.fit_ladder(piece.segment, neighbours(piece, found), metal_scale=metal_scale)
        if plane is not None and plane.carries(piece.segment):
            ladder = dataclasses.replace(ladder, inductance=ladder.inductance + plane.image_mutual(piece.segment, piece.segment),
                                         resistance=ladder.resistance + plane.loss(piece.segment, metal_scale))
        ladders[piece.name] = ladder

    # Couple the ladders' series inductors, which stand in for the self inductance
    matrix = inductance.inductance_matrix([piece.segment for piece in found], plane)
    mutual, couplings = {}, {}
    for i, first in enumerate(found):
        for j in range(i + 1, len(found)):
            if matrix[i, j] == 0.0:
                continue
            second = found[j]
            factor = matrix[i, j] / math.sqrt(ladders[first.name].inductance * ladders[second.name].inductance)
            if not abs(factor) < 1:
                raise ValueError(f"pieces {first.name} and {second.name} couple with k = {factor:.4g}")
            mutual[(first.name, second.name)] = float(matrix[i, j])
            couplings[(first.name, second.name)] = float(factor)
    return ladders, mutual, couplings


def model(found, capacitors, aliases, solve_row, ground_names=("GND",), metal_scale=1.0, plane=None):
    """Inductance, ladder and capacitance values of the pieces from the geometry, Magic and a cross-section solve."""
    capacitance = capacitances(found, capacitors, aliases, solve_row, ground_names)
    ladders, mutual, couplings = inductances(found, metal_scale, plane)
    return Extraction(found, ladders, mutual, couplings, capacitance)


# Netlists

def _value(number):
    return f"{number:.6g}"


def piece_values(name, ladder):
    """A piece's series inductance and resistance and its skin sections, as model parameters."""
    if len(ladder.sections) != SKIN_SECTIONS:
        raise ValueError(f"the models hold {SKIN_SECTIONS} skin sections a piece, not {len(ladder.sections)}")
    values = {f"l_{name}": ladder.inductance, f"r_{name}": ladder.resistance}
    for index, (section_resistance, section_inductance) in enumerate(ladder.sections, start=1):
        values[f"rs{index}_{name}"] = section_resistance
        values[f"ls{index}_{name}"] = section_inductance
    return values


def model_parameters(extraction):
    """Instance parameters of the inductor3 model, by name."""
    values = {}
    for piece in extraction.pieces:
        values |= piece_values(piece.name, extraction.ladders[piece.name])
        if piece.via_resistance:
            values[f"rv_{piece.name}"] = piece.via_resistance
    for (a, b), factor in sorted(extraction.couplings.items()):
        values[f"k_{a}_{b}"] = factor
    for (a, b) in adjacent_pairs(extraction.pieces):
        values[f"c_{a}_{b}"] = extraction.capacitance.coupling_capacitance.get(tuple(sorted((a, b))), 0.0)
    for piece in extraction.pieces:
        values[f"cg_{piece.name}"] = extraction.capacitance.piece_ground[piece.name]
    return values


def subcircuit(found, defaults, sizes, name="inductor3", ports=("la", "lc", "lb", "sub")):
    """An inductor model: coupled R-L pieces along the strip, with capacitance between neighbours and to ground."""
    lines = [f".subckt {name} {' '.join(ports)} w={sizes['w']:g}u s={sizes['s']:g}u d={sizes['d']:g}u nr_r={sizes['nr_r']}"]
    lines += [f"+ {key}={_value(value)}" for key, value in defaults.items()]
    for piece in found:
        p = piece.name
        first = piece.first
        if f"rv_{p}" in defaults:
            lines.append(f"Rv{p} {first} {p}_v {{rv_{p}}}")
            first = f"{p}_v"
        lines += [f"R{p} {first} {p}_0 {{r_{p}*metal_scale}}", f"L{p} {p}_0 {p}_1 {{l_{p}}}"]
        for index in range(1, SKIN_SECTIONS + 1):
            following = piece.second if index == SKIN_SECTIONS else f"{p}_{index + 1}"
            lines += [f"R{p}_skin{index} {p}_{index} {following} {{rs{index}_{p}*metal_scale}}",
                      f"L{p}_skin{index} {p}_{index} {following} {{ls{index}_{p}}}"]
    for key in defaults:
        if key.startswith("k_"):
            a, b = key[2:].split("_", 1)
            lines.append(f"K{a}_{b} L{a} L{b} {{{key}}}")

    # Give every capacitor the kit's parasitic corner and the oxide's loss as a conductance beside it
    def capacitor(name, first, second, value):
        value = f"{value}*cap_cpara"
        return [f"C{name} {first} {second} {{{value}}}",
                f"R{name}_loss {first} {second} r={{1/(2*pi*tan_delta*{value}*hertz+{LOSS_FLOOR:g})}}"]

    by_name = {piece.name: piece for piece in found}
    for key in defaults:
        if key.startswith("c_"):
            a, b = key[2:].split("_", 1)
            first, second = by_name[a], by_name[b]
            lines += capacitor(f"{a}_{b}_1", first.first, second.near(first.start), f"{key}/2")
            lines += capacitor(f"{a}_{b}_2", first.second, second.near(first.end), f"{key}/2")
    for key in defaults:
        if key.startswith("cg_"):
            piece = by_name[key[3:]]
            lines += capacitor(f"g{piece.name}_1", piece.first, "sub", f"{key}/2")
            lines += capacitor(f"g{piece.name}_2", piece.second, "sub", f"{key}/2")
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
    """The inductor2 values of a straight line: its skin ladder, with no coupling and no capacitance."""
    values = {}
    for piece in found:
        values |= piece_values(piece.name, inductance.fit_ladder(piece.segment, metal_scale=metal_scale))
    return values


def midpoint_line_model(length=MIDPOINT_LINE["length"], width=MIDPOINT_LINE["width"]):
    """The inductor2 subcircuit, with a straight TopMetal2 line's values as its defaults."""
    found = straight_line(length, width)
    sizes = {"w": width, "s": 2.0, "d": length, "nr_r": 1}
    return subcircuit(found, straight_line_parameters(found), sizes, name="inductor2", ports=("la", "lb", "sub"))


def branch_pieces(runs):
    """The midpoint branch's runs as pieces in series from la to lb, each from its lower end up, as the filter's
    FilterLayout.branch gives them."""
    found = []
    for index, (name, start, end, width, layer, vias) in enumerate(runs):
        (x, low), (_, high) = start, end
        if not (high > low and width > 0):
            raise ValueError(f"the branch's {name} run must rise and have a width, not {start} to {end}, {width} um")
        first = "la" if index == 0 else f"n{index}"
        second = "lb" if index == len(runs) - 1 else f"n{index + 1}"
        found.append(Piece(f"s{index:02d}", (x - width / 2, low, x + width / 2, high), start, end, width, first, second,
                           net=name, layer=layer, thickness=inductance.LAYERS[layer].thickness, via_resistance=vias))
    return found


def branch_parameters(found, metal_scale=1.0, plane=None):
    """The inductor2 values of the midpoint branch: each piece's ladder and via resistance, and their coupling."""
    ladders, _, couplings = inductances(found, metal_scale, plane)
    values = {}
    for piece in found:
        values |= piece_values(piece.name, ladders[piece.name])
        if piece.via_resistance:
            values[f"rv_{piece.name}"] = piece.via_resistance
    for (a, b), factor in sorted(couplings.items()):
        values[f"k_{a}_{b}"] = factor
    return values


def branch_model(runs, sizes, plane=None):
    """The inductor2 subcircuit of the midpoint branch, its values as defaults."""
    found = branch_pieces(runs)
    return subcircuit(found, branch_parameters(found, plane=plane), sizes, name="inductor2", ports=("la", "lb", "sub"))


def filter_branch_model(design=None, plane=None):
    """The inductor2 subcircuit of the filter's drawn midpoint branch."""
    from .blocks.filter import FilterLayout
    from .netlist import read_design

    drawing = FilterLayout(design or read_design())
    return branch_model(drawing.branch(), drawing.midpoint_sizes(), plane)


def library_text(extraction, values, sizes, midpoint=None):
    """models/inductors.spice: the inductor3 of the folded strip-line and the inductor2 of the midpoint line.

    midpoint is the inductor2 subcircuit to write; a straight line of MIDPOINT_LINE by default.
    """
    header = ["* Models of the strip-lines, written by budrf.extract --library; do not edit",
              "* inductor3: the folded strip-line of the folded_line cell, in pieces of R, L and two skin sections,",
              "* with the coupling of every parallel pair, the capacitance between neighbouring pieces and to ground.",
              "* inductor2: the filter's midpoint branch, the midpoint line with the strap into Cs and Cs's return to its",
              "* GND pin, in pieces of R, L and two skin sections in series, with their coupling.",
              "* Set metal_scale here and never on a subcircuit line, where it would shadow a corner's global value.",
              "* Every capacitor scales with the kit's cap_cpara, which each section of cornerCAP.lib sets (1, 0.9 or 1.1),",
              "* as the kit's cparasitic does; a deck without that library sets .param cap_cpara=1 itself.",
              "* Every capacitor has a conductance beside it for the oxide's loss tangent, tan_delta, at the",
              "* frequency of the analysis (ngspice's hertz; 1 pS at DC).",
              ".param metal_scale=1",
              f".param tan_delta={TAN_DELTA:g}", ""]
    return "\n".join(header) + subcircuit(extraction.pieces, values, sizes) + "\n" + (midpoint or midpoint_line_model())


def instance_line(name, nodes, sizes, values, model="inductor3"):
    words = [f"{name} {' '.join(nodes)} {model} w={sizes['w']:g}u s={sizes['s']:g}u d={sizes['d']:g}u nr_r={sizes['nr_r']}"]
    words += [f"+ {key}={_value(value)}" for key, value in values.items()]
    return "\n".join(words)


def report(extraction):
    """Lines that set each pair's solved coupling beside Magic's, and the totals."""
    capacitance = extraction.capacitance
    lines = ["extract: pair           model fF   Magic fF  source"]
    by_name = {piece.name: piece for piece in extraction.pieces}
    for pair in sorted(set(capacitance.coupling_capacitance) | set(capacitance.magic_coupling)):
        source = "solved" if facing(by_name[pair[0]], by_name[pair[1]]) else "Magic, end on"
        lines.append(f"extract: {pair[0]}-{pair[1]:10s} {capacitance.coupling_capacitance.get(pair, 0.0) * 1e15:9.3f}  "
                     f"{capacitance.magic_coupling.get(pair, 0.0) * 1e15:9.3f}  {source}")
    solved_ground = capacitance.solved_ground
    along = {piece.name: (piece.rect[3] - piece.rect[1]) if piece.vertical else (piece.rect[2] - piece.rect[0])
             for piece in extraction.pieces}
    if solved_ground:
        solved = sum(per_um * along[name] for name, per_um in solved_ground.items())
        magic = sum(capacitance.piece_ground[name] for name in solved_ground)
        lines.append(f"extract: ground of the {len(solved_ground)} facing pieces {solved * 1e15:.4g} fF from their "
                     f"cross-sections against {magic * 1e15:.4g} fF from Magic; Magic's is kept")
    solved_total = sum(capacitance.coupling_capacitance.values())
    magic_total = sum(capacitance.magic_coupling.values())
    lines.append(f"extract: coupling {solved_total * 1e15:.4g} fF in the model against {magic_total * 1e15:.4g} fF from Magic; "
                 f"ground {sum(capacitance.piece_ground.values()) * 1e15:.4g} fF from Magic; "
                 f"{capacitance.dropped * 1e15:.3g} fF of Magic's coupling between distant pieces dropped")
    return lines


# Capacitance count against Magic

HALF = 0.5


def _joined(text):
    """Netlist lines with their continuation lines joined, comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"a continuation line opens the netlist: {line!r}")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def _parameters(words):
    values = {}
    for word in words:
        key, equals, value = word.partition("=")
        if equals:
            values[key] = value
    return values


def netlist_capacitance(text):
    """Top-level capacitors plus the c_ and cg_ values on every inductor2 and inductor3 instance, in F."""
    total, seen = 0.0, False
    for line in _joined(text):
        words = line.split()
        if words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"cannot read the capacitor line {line!r}")
            total += _farads(words[3])
            seen = True
        elif words[0][0] in "LlXx" and any(word in ("inductor2", "inductor3") for word in words):
            for key, value in _parameters(words).items():
                if key.startswith(("c_", "cg_")):
                    try:
                        farads = float(value)
                    except ValueError:
                        raise ValueError(f"cannot read {key} = {value!r} on {words[0]}") from None
                    if not farads >= 0:
                        raise ValueError(f"{key} = {value} on {words[0]} is negative or not a number")
                    total += farads
                    seen = True
    if not seen:
        raise ValueError("the netlist holds no capacitance, neither capacitors nor inductor instances with c_ or cg_ values")
    return total


def check_capacitance_count(own, magic):
    """Refuse an own extraction that holds less than half of Magic's capacitance of the same cell."""
    if not magic > 0:
        raise ValueError(f"Magic's capacitance of the cell is {magic!r}, so there is nothing to count against")
    if not own >= HALF * magic:
        raise ValueError(f"the extraction holds {own * 1e15:.4g} fF, under half of Magic's {magic * 1e15:.4g} fF")
    return own / magic


# Schematic runs against the extraction

def instance_parameters(text, subcircuit="inductor3"):
    """The parameters on the one instance of a subcircuit in a netlist."""
    found = [line.split() for line in _joined(text) if line[0] in "LlXx" and subcircuit in line.split()]
    if len(found) != 1:
        raise ValueError(f"the netlist holds {len(found)} instances of {subcircuit}, not one")
    return _parameters(found[0])


def subcircuit_defaults(text, subcircuit="inductor3"):
    """The defaults on a subcircuit's .subckt line in a model library."""
    found = [line.split() for line in _joined(text) if line.split()[:2] == [".subckt", subcircuit]]
    if len(found) != 1:
        raise ValueError(f"the library defines {subcircuit} {len(found)} times, not once")
    return _parameters(found[0])


def check_same_values(netlist_text, library_text, subcircuit="inductor3"):
    """Refuse an extraction whose instance differs from the model's defaults, which schematic runs simulate."""
    instance = instance_parameters(netlist_text, subcircuit)
    defaults = subcircuit_defaults(library_text, subcircuit)
    differing = sorted(key for key in instance.keys() | defaults.keys() if instance.get(key) != defaults.get(key))
    if differing:
        shown = ", ".join(f"{key} ({instance.get(key)} against {defaults.get(key)})" for key in differing[:5])
        raise ValueError(f"{len(differing)} values of {subcircuit} differ between the extraction and the model: {shown}")
    return len(instance)


def folded_line_netlist(values, sizes):
    """The extracted folded_line: one inductor3 instance, X-named so that plain ngspice reads it as a subcircuit."""
    return "\n".join([
        "* folded_line, extracted by budrf.extract: Magic's ground capacitance of a cut copy, the cross-section",
        "* solve's coupling between facing pieces and the partial-inductance model, with the test cell's leads",
        ".subckt folded_line P1 P2 MID GND",
        instance_line("XL1", ["P1", "MID", "P2", "GND"], sizes, values),
        ".ends folded_line",
        "",
    ])


def extract_folded_line(gds, folder, line=None, solve_row=None, sections=SECTIONS, plane=None):
    """The project's extraction of the folded_line test cell, with each piece's capacitance along the strip."""
    from .cells import folded_line_leads

    line = line or FoldedLine()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cut = folder / "folded_line.cut.gds"
    found = cut_copy(gds, cut, "folded_line", line, leads=folded_line_leads(line), sections=sections)
    print(f"extract: cut folded_line into {len(found)} pieces", flush=True)
    capacitors = magic_capacitors(cut, "folded_line", folder / "magic")
    aliases = {}
    extraction = model(found, capacitors, aliases, solve_row or crosssection_row, plane=plane)
    for text in report(extraction):
        print(text, flush=True)
    values = model_parameters(extraction)
    sizes = line.deck_sizes()
    text = folded_line_netlist(values, sizes)
    return text, extraction, values, sizes


def main(argv=None):
    import argparse

    parser = argparse.ArgumentParser(description="Extract the folded_line cell")
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--folder", default="build/extract/folded_line")
    parser.add_argument("--library", help="also write the inductor3 model with these values as defaults; with "
                                          "--cell filter, the model library that the extraction must fit")
    parser.add_argument("--cell", choices=("folded_line", "filter"), default="folded_line")
    parser.add_argument("--mims-from", help="with --cell filter: write the extracted filter given in place of the GDS "
                                            "again with the MIMs of this design file, as a planted fault's stand-in")
    parser.add_argument("--reading", choices=sorted(READINGS), default=FoldedLine.reading,
                        help="the reading of Fig. 2 that the cell was drawn with (default: the chosen one)")
    parser.add_argument("--ground", choices=sorted(GROUNDS), default="across",
                        help="the ground under the strip whose image current the model takes in; folded_line only, "
                             "drawn over the shield that budrf.extract.GROUNDS names for it")
    args = parser.parse_args(argv)
    if args.cell == "filter" and args.ground != "across":
        parser.error("the filter is drawn over the \"across\" shield, so its extraction takes no other ground")
    if args.cell == "filter" and args.mims_from:
        from .netlist import read_design
        Path(args.output).parent.mkdir(parents=True, exist_ok=True)
        Path(args.output).write_text(with_mims(Path(args.gds).read_text(), read_design(args.mims_from)))
        print(f"extract: wrote {args.output}, {args.gds} with the MIMs of {args.mims_from}", flush=True)
        return 0
    if args.cell == "filter":
        if not args.library:
            parser.error("the filter's extraction needs --library, the models it must fit")
        return filter_main(args)
    line = READINGS[args.reading]()
    plane = ground_plane(args.ground)
    text, extraction, values, sizes = extract_folded_line(args.gds, args.folder, line, plane=plane)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"extract: wrote {args.output}", flush=True)
    if args.library:
        library = library_text(extraction, values, sizes, filter_branch_model(plane=plane))
        count = check_same_values(text, library)
        Path(args.library).write_text(library)
        print(f"extract: wrote {args.library}, whose defaults equal the extraction's {count} values", flush=True)

    # Count the capacitance inside the instance, which signoff's pex does not see, against Magic's on the uncut cell
    magic = sum(farads for _, _, farads in magic_capacitors(args.gds, "folded_line", Path(args.folder) / "uncut"))
    own = netlist_capacitance(text)
    ratio = check_capacitance_count(own, magic)
    print(f"extract: {own * 1e15:.4g} fF in the extraction, {ratio:.2f} times Magic's {magic * 1e15:.4g} fF on the uncut cell "
          f"(at least {HALF:g} needed)", flush=True)
    return 0



# Filter

FILTER_STRIP_PARTS = ("strip", "shield", "ground")
MARKER_LAYERS = (layers.IND, layers.IND_PIN, layers.IND_TEXT, layers.TEXT)


def read_wiring(text, devices=5):
    """Magic's capacitors of the filter's wiring and its MIMs; any other element, or a MIM count off, is an error."""
    capacitors, mims = [], []
    for line in _joined(text):
        words = line.split()
        if words[0].startswith("."):
            continue
        if words[0][0] in "Cc" and len(words) >= 4:
            capacitors.append((words[1], words[2], _farads(words[3])))
        elif words[0][0] in "Xx" and len(words) >= 4 and words[3] == "cap_cmim":
            mims.append(words[1:3])
        else:
            raise ValueError(f"Magic wrote an element that is neither a capacitor nor a MIM: {line!r}")
    if len(mims) != devices:
        raise ValueError(f"Magic found {len(mims)} MIMs in the wiring, not {devices}")
    return capacitors, mims


def wiring_capacitors(capacitors, nets, ground="GND", aliases=(("sub", "GND"),)):
    """Magic's capacitors summed by pair of nets, ground last; a net that is not the filter's is an error."""
    aliases = dict(aliases)
    known = set(nets) | {ground}
    summed = {}
    for a, b, farads in capacitors:
        a, b = aliases.get(a, a), aliases.get(b, b)
        for net in (a, b):
            if net not in known:
                raise ValueError(f"Magic's net {net} is none of the filter's nets {', '.join(sorted(known))}")
        if a == b:
            continue
        pair = tuple(sorted((a, b), key=lambda net: (net == ground, net)))
        summed[pair] = summed.get(pair, 0.0) + farads
    return summed


def view_gds(filter_layout, parts, path):
    """Write a view of the filter with some of its parts, and without the inductor markers."""
    from .build import save_cell
    from .primitives import new_layout

    layout = new_layout()
    cell = filter_layout.draw(layout, parts)
    clear_markers(layout, cell)
    return save_cell(cell, path)


def clear_markers(layout, cell):
    for info in layout.layer_infos():
        if (info.layer, info.datatype) in MARKER_LAYERS:
            cell.shapes(layout.layer(info)).clear()


def without_parts(gds, filter_layout, parts, path, labels=()):
    """Write the built filter, flattened, less the shapes of some of its parts and the inductor markers, with labels.

    The parts are drawn again here without the kit's PCells, so none of them may hold a MIM.
    """
    from .blocks.filter import CELL_NAME
    from .build import save_cell
    from .primitives import new_layout

    layout, cell = flat_cell(gds, CELL_NAME)
    removed_layout = new_layout()
    removed = filter_layout.draw(removed_layout, parts)
    for info in removed_layout.layer_infos():
        index = layout.layer(info)
        kept = db.Region(cell.shapes(index)) - db.Region(removed.shapes(removed_layout.layer(info)))
        cell.shapes(index).clear()
        cell.shapes(index).insert(kept)
    clear_markers(layout, cell)
    for name, layer, (x, y) in labels:
        cell.shapes(layout.layer(*layer)).insert(db.Text(name, um(x), um(y)))
    return save_cell(cell, path)


def check_same_keys(values, library, subcircuit_name):
    """Refuse instance values whose names differ from the model's defaults, which would leave some at the default."""
    defaults = set(subcircuit_defaults(library, subcircuit_name)) - {"w", "s", "d", "nr_r"}
    extra, missing = sorted(set(values) - defaults), sorted(defaults - set(values))
    if extra or missing:
        raise ValueError(f"the extracted {subcircuit_name} values differ in name from the model's: "
                         f"{len(extra)} not in the model ({', '.join(extra[:4])}), {len(missing)} missing ({', '.join(missing[:4])})")


def filter_netlist_text(design, strip_values, strip_sizes, branch_values, branch_sizes, wiring):
    """The extracted filter: the design's MIMs, the strip and the midpoint branch as models, Magic's wiring on top."""
    from .netlist import MIDPOINT, STRIP, mim_lines

    lines = ["* filter, extracted by budrf.extract: the strip-line and the midpoint branch as the project's models,",
             "* with Magic's capacitance of the wiring and the MIMs' plates on the top level; wiring resistance not extracted",
             ".subckt filter IN OUT GND"]
    lines += mim_lines(design).values()
    lines.append(instance_line(STRIP[0], STRIP[1], strip_sizes, strip_values))
    lines.append(instance_line(MIDPOINT[0], MIDPOINT[1], branch_sizes, branch_values, model="inductor2"))
    for index, ((a, b), farads) in enumerate(sorted(wiring.items())):
        lines.append(f"Cw{index} {a} {b} {_value(farads)}")
    lines += [".ends filter", ""]
    return "\n".join(lines)


def extract_filter(gds, folder, library, design=None, solve_row=None, plane=None):
    """The project's extraction of the filter: text of the netlist, and the capacitance of its wiring by pair of nets."""
    from .blocks.filter import FilterLayout
    from .netlist import read_design

    design = design or read_design()
    drawing = FilterLayout(design)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Strip-line with its leads, over the shield and beside the ground, cut into pieces
    strip_view = view_gds(drawing, FILTER_STRIP_PARTS, folder / "strip_view.gds")
    found = cut_copy(strip_view, folder / "strip_cut.gds", "filter", drawing.line, leads=drawing.leads())
    print(f"extract: cut the filter's strip into {len(found)} pieces", flush=True)
    extraction = model(found, magic_capacitors(folder / "strip_cut.gds", "filter", folder / "strip"), {},
                       solve_row or crosssection_row, plane=plane)
    for text in report(extraction):
        print(text, flush=True)
    strip_values = model_parameters(extraction)
    check_same_keys(strip_values, library, "inductor3")

    # Midpoint branch
    branch_values = branch_parameters(branch_pieces(drawing.branch()), plane=plane)
    check_same_keys(branch_values, library, "inductor2")

    # Wiring outside the models, each inner net named where Magic can read it
    a_bar = drawing.feed_rects()[0]
    middle = ((a_bar[0] + a_bar[2]) / 2, (a_bar[1] + a_bar[3]) / 2)
    labels = [("A", layers.TOPMETAL1_TEXT, middle), ("B", layers.TOPMETAL1_TEXT, (-middle[0], -middle[1])),
              ("S", layers.TOPMETAL1_TEXT, ((drawing.s_pad[0] + drawing.s_pad[2]) / 2, (drawing.s_pad[1] + drawing.s_pad[3]) / 2))]
    wiring_view = without_parts(gds, drawing, ("strip",), folder / "wiring_view.gds", labels)
    capacitors, _ = read_wiring(magic_netlist(wiring_view, "filter", folder / "wiring"))
    wiring = wiring_capacitors(capacitors, ("A", "B", "S", "IN", "OUT"))
    for (a, b), farads in sorted(wiring.items()):
        print(f"extract: wiring {a}-{b} {farads * 1e15:.3f} fF", flush=True)

    text = filter_netlist_text(design, strip_values, drawing.line.deck_sizes(), branch_values,
                               drawing.midpoint_sizes(), wiring)
    return text, extraction, wiring


def with_mims(text, design):
    """An extracted filter with its five MIMs written from another design file, every other line kept."""
    from .netlist import mim_lines

    mims = mim_lines(design)
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in mims:
            line = mims[words[0]]
            found.add(words[0])
        lines.append(line)
    missing = sorted(set(mims) - found)
    if missing:
        raise ValueError(f"the extracted filter has no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def filter_main(args):
    """Extract the filter and count its capacitance against Magic's on the whole cell."""
    library = Path(args.library).read_text()
    text, _, _ = extract_filter(args.gds, args.folder, library)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"extract: wrote {args.output}", flush=True)
    capacitors, _ = read_wiring(magic_netlist(args.gds, "filter", Path(args.folder) / "uncut"))
    magic = sum(farads for _, _, farads in capacitors)
    own = netlist_capacitance(text)
    ratio = check_capacitance_count(own, magic)
    print(f"extract: {own * 1e15:.4g} fF in the extraction, {ratio:.2f} times Magic's {magic * 1e15:.4g} fF on the whole "
          f"filter (at least {HALF:g} needed)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
