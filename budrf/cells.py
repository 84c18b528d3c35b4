"""Test cells of the primitives"""

import dataclasses

import klayout.db as db

from . import layers
from .primitives import box, check_outline, um
from .primitives.folded_line import FoldedLine
from .primitives.shield import DRAWN_PATTERN, GroundShield

SHIELD_MARGIN = 4.0
LEAD = 10.0
PIN = 4.0
LEAD_LAYERS = {
    "TopMetal1": (layers.TOPMETAL1, layers.TOPMETAL1_PIN, layers.TOPMETAL1_TEXT),
    "TopMetal2": (layers.TOPMETAL2, layers.TOPMETAL2_PIN, layers.TOPMETAL2_TEXT),
}


@dataclasses.dataclass(frozen=True)
class Lead:
    """A straight lead from a terminal of the strip out to a port of the test cell."""

    layer: str
    rect: tuple
    terminal: str
    via_resistance: float = 0.0
    pin_end: str = "top"


def folded_line_leads(line):
    """The P1, P2 and MID leads of the test cell, each from its terminal of the strip to its pin."""
    ports = line.port_rects()
    leads = {}
    exits = line.port_exits()
    for name, terminal in (("P1", "LA"), ("P2", "LB")):
        x1, bottom, x2, top = ports[terminal]
        vias = line.via_resistance(ports[terminal])
        if exits[terminal] > 0:
            leads[name] = Lead("TopMetal1", (x1, top, x2, top + LEAD), terminal, vias)
        else:
            leads[name] = Lead("TopMetal1", (x1, bottom - LEAD, x2, bottom), terminal, vias, pin_end="bottom")
    x1, x2, start, clear, direction = line.mid_exit()
    if direction > 0:
        leads["MID"] = Lead("TopMetal2", (x1, start, x2, clear + LEAD), "LC")
    else:
        leads["MID"] = Lead("TopMetal2", (x1, clear - LEAD, x2, start), "LC", pin_end="bottom")
    return leads


def label(layout, cell, name, layer, text_layer, rect):
    cell.shapes(layout.layer(*layer)).insert(box(*rect))
    x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
    cell.shapes(layout.layer(*text_layer)).insert(db.Text(name, um(x), um(y)))


def folded_line_cell(layout, line=None, pattern=DRAWN_PATTERN):
    """The resonator of Table I in the chosen reading, with its shield and ties; ports P1, P2, MID and GND.

    pattern is the shield's, "across" or "along" (see GroundShield).
    """
    cell = layout.create_cell("folded_line")
    line = line or FoldedLine()
    line.draw(layout, cell)

    # Bring P1 and P2 out of the marker on TopMetal1, and MID out on TopMetal2
    for name, lead in folded_line_leads(line).items():
        metal, pin, text = LEAD_LAYERS[lead.layer]
        cell.shapes(layout.layer(*metal)).insert(box(*lead.rect))
        x1, y1, x2, y2 = lead.rect
        label(layout, cell, name, pin, text, (x1, y2 - PIN, x2, y2) if lead.pin_end == "top" else (x1, y1, x2, y1 + PIN))

    # Shield under the strip, with its spines on substrate ties
    shield = GroundShield(shield_rect(line, pattern), pattern=pattern)
    shield.draw(layout, cell)
    shield.draw_ties(layout, cell)
    sx1, sy1, sx2, sy2 = shield.spine_rect
    label(layout, cell, "GND", layers.METAL1_PIN, layers.METAL1_TEXT, (sx1, sy1, sx2, sy1 + 4))

    # Keep the resonator inside the filter's core area
    check_outline(cell)
    return cell


def shield_rect(line, pattern=DRAWN_PATTERN, margin=SHIELD_MARGIN):
    """The shield's rect under a strip-line.

    The "across" shield reaches a whole margin past the strip on its spine's side, and half a margin on the others.
    The "along" shield has a spine on either side, so it reaches a whole margin past both, and stays centred on the
    strip.
    """
    d = line.dimensions
    half = d.We + d.Wb
    _, bottom, _, top = line.extent
    right = half + margin if pattern == "along" else half + margin / 2
    return -half - margin, bottom - margin / 2, right, top + margin / 2


def folded_line_schematic(sizes):
    """The schematic of folded_line, with the sizes that the kit's deck measures on the drawn line."""
    return "\n".join([
        "* folded_line schematic, written by budrf.cells.folded_line_schematic",
        ".subckt folded_line P1 P2 MID GND",
        f"L1 P1 MID P2 GND inductor3 w={sizes['w']:g}u s={sizes['s']:g}u d={sizes['d']:g}u nr_r={sizes['nr_r']}",
        ".ends folded_line",
        "",
    ])
