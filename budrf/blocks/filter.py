"""Two-zero bandpass filter"""

import dataclasses

import klayout.db as db

from .. import layers
from ..cells import Lead, shield_rect
from ..netlist import read_design
from ..primitives import box, check_outline, kit_pcell, spice_um, um
from ..primitives.folded_line import Dimensions, HalfTurnLine
from ..primitives.mim import METAL5_ENCLOSURE
from ..primitives.shield import DRAWN_PATTERN, GroundShield

CELL_NAME = "filter"

# Spacing of the feed: TopMetal1 straps and the gap between a MIM and the lead it hangs on
STRAP = 2.0
FEED_GAP = 2.0
CLEARANCE = 2.0

# Port stacks at the top and bottom edges, and the shield round the strip as in folded_line
STACK_HEIGHT = 7.0
GROUND_HALF = 4.0
SHIELD_MARGIN = 4.0
SPINE = 2.0

# Midpoint line: the strip's own lead down to LC, the gap between the strip's marker and the line's own, the line's
# port length and marker margin, and the height of the pad that takes S down to TopMetal1
LC_LEAD = 4.0
MARKER_GAP = 1.0
MIDPOINT_PORT = 2.0
MIDPOINT_MARKER = 2.0
S_PAD = 6.0

# The kit's deck drops every extent edge that a port touches, and every edge that meets one, and stops on a line
# with no space inside its marker, so each port of the midpoint line sits in a notch of the marker
NOTCH = (2.0, 2.0)

PARTS = ("strip", "shield", "midpoint", "capacitors", "feed", "ground")

# Metals and cuts of a full stack from Metal1 up, and each kind of cut's size, space and enclosure
STACK = (
    (layers.METAL1, None), (layers.VIA1, "Vn"), (layers.METAL2, None), (layers.VIA2, "Vn"),
    (layers.METAL3, None), (layers.VIA3, "Vn"), (layers.METAL4, None), (layers.VIA4, "Vn"),
    (layers.METAL5, None), (layers.TOPVIA1, "TV1"), (layers.TOPMETAL1, None), (layers.TOPVIA2, "TV2"),
    (layers.TOPMETAL2, None),
)
CUTS = {"Vn": (0.19, 0.29, 0.1), "TV1": (0.42, 0.42, 0.42), "TV2": (0.9, 1.06, 0.5)}


def turned(rect):
    """A rectangle turned by half a turn about the strip's midpoint."""
    x1, y1, x2, y2 = rect
    return -x2, -y2, -x1, -y1


def snap(value, grid=0.005):
    return round(value / grid) * grid


class FilterLine(HalfTurnLine):
    """The strip-line of the filter: the chosen reading with its marker's hole widened to hold the midpoint line and Cs."""

    def __init__(self, dimensions, hole, **options):
        self.hole_rect = hole
        super().__init__(dimensions, **options)

    @property
    def notch(self):
        return self.hole_rect


@dataclasses.dataclass(frozen=True)
class Capacitor:
    """One MIM of the filter: its name, the side of its square and the lower left corner of its MIM layer."""

    name: str
    side: float
    corner: tuple

    @property
    def mim(self):
        x, y = self.corner
        return x, y, x + self.side, y + self.side

    @property
    def plate(self):
        """The bottom plate, Metal5, as the kit's PCell draws it round the MIM."""
        x1, y1, x2, y2 = self.mim
        return x1 - METAL5_ENCLOSURE, y1 - METAL5_ENCLOSURE, x2 + METAL5_ENCLOSURE, y2 + METAL5_ENCLOSURE

    @property
    def centre(self):
        x1, y1, x2, y2 = self.mim
        return (x1 + x2) / 2, (y1 + y2) / 2


class FilterLayout:
    """The filter drawn whole from a design file: the strip-line, the midpoint line, five MIMs, shield and ground.

    The origin is the strip's midpoint. The input side (A, C2 at IN, C3 at A, IN and a GND pin) sits above the
    strip, and the output side is its image turned by half a turn, as the strip is. Cs hangs on the midpoint line
    in the strip's lower opening, and its return runs straight down to the GND pin under it. pattern is the
    shield's, "across" or "along" (see GroundShield).
    """

    def __init__(self, design, pattern=DRAWN_PATTERN):
        strip = design["strip"]
        self.dimensions = Dimensions(**{name: float(strip[name]) for name in
                                        ("Wa", "Wb", "Wc", "Wd", "We", "Wf", "Wg", "La", "Lb", "Lc")})
        self.midpoint_length = float(design["midpoint"]["length_um"])
        self.midpoint_width = float(design["midpoint"]["width_um"])
        self.sides = {name: float(entry["w_um"]) for name, entry in design["capacitors"].items()}
        for name, entry in design["capacitors"].items():
            if entry["w_um"] != entry["l_um"]:
                raise ValueError(f"{name} is drawn square, so its w and l must be equal")
        d = self.dimensions

        # Midpoint line and Cs below LC, inside the marker's hole
        self.lc_y = -d.Wa / 2 - LC_LEAD
        self.line_top = self.lc_y - MARKER_GAP
        self.line_bottom = self.line_top - self.midpoint_length
        self.s_pad = (-self.midpoint_width / 2, self.line_bottom - S_PAD, self.midpoint_width / 2, self.line_bottom)
        cs = self.sides["Cs"]
        self.capacitors = {"Cs": Capacitor("Cs", cs, (snap(-cs / 2), self.s_pad[1] - FEED_GAP - cs))}
        half = max(cs / 2 + METAL5_ENCLOSURE, self.midpoint_width / 2 + MIDPOINT_MARKER) + CLEARANCE
        hole = (-snap(half), snap(self.capacitors["Cs"].plate[1] - CLEARANCE), snap(half), self.lc_y)
        self.line = FilterLine(d, hole, lead=LC_LEAD)
        if not hole[2] <= d.Wc - CLEARANCE or not hole[1] >= -(d.La / 2 - d.Wa) + CLEARANCE:
            raise ValueError(f"the midpoint line and Cs need a hole {hole} that the strip's lower opening can't hold")

        # Input feed: A's lead up from LA, C2 to its left, C3 to its right
        ports = self.line.port_rects()
        ax1, _, ax2, ay2 = ports["LA"]
        base = ay2 + CLEARANCE
        c2, c3 = self.sides["C2_in"], self.sides["C3_a"]
        self.capacitors["C2_in"] = Capacitor("C2_in", c2, (snap(ax1 - FEED_GAP - c2), base))
        self.capacitors["C3_a"] = Capacitor("C3_a", c3, (ax2 + FEED_GAP, base))
        self.capacitors["C2_out"] = Capacitor("C2_out", self.sides["C2_out"], turned(self.capacitors["C2_in"].mim)[:2])
        self.capacitors["C3_b"] = Capacitor("C3_b", self.sides["C3_b"], turned(self.capacitors["C3_a"].mim)[:2])
        self.junction = base + max(c2, c3) / 2
        self.a_lead = (ax1, ay2, ax2, self.junction + STRAP / 2)

        # Port stacks above the feed
        stack_bottom = base + max(c2, c3) + METAL5_ENCLOSURE + CLEARANCE
        self.in_stack = (self.capacitors["C2_in"].plate[0], stack_bottom, self.capacitors["C2_in"].plate[2],
                         stack_bottom + STACK_HEIGHT)
        self.ground_stack = (-GROUND_HALF, stack_bottom, GROUND_HALF, stack_bottom + STACK_HEIGHT)

        # Shield under the strip, as in folded_line
        self.shield = GroundShield(shield_rect(self.line, pattern, SHIELD_MARGIN), spine=SPINE, pattern=pattern)

    # Leads of the strip to the nodes A, B and M, as the extraction cuts them
    def leads(self):
        """The strip's leads out to the filter's nodes, in the form of the folded_line test cell's."""
        ports = self.line.port_rects()
        vias = {name: self.line.via_resistance(ports[name]) for name in ("LA", "LB")}
        a = (self.a_lead[0], ports["LA"][3], self.a_lead[2], self.junction)
        mid = (-self.dimensions.Wf / 2, self.line_top, self.dimensions.Wf / 2, self.lc_y)
        return {"P1": Lead("TopMetal1", a, "LA", vias["LA"]),
                "P2": Lead("TopMetal1", turned(a), "LB", vias["LB"], pin_end="bottom"),
                "MID": Lead("TopMetal2", mid, "LC", pin_end="bottom")}

    # Drawing
    def draw(self, layout, parts=PARTS):
        """Draw the named parts into a new cell; the extraction draws some of them alone."""
        cell = layout.create_cell(CELL_NAME)
        for part in parts:
            getattr(self, f"draw_{part}")(layout, cell)
        if set(parts) >= set(PARTS):
            check_outline(cell)
        return cell

    def draw_strip(self, layout, cell):
        """The strip-line with its leads to A, B and M."""
        self.line.draw(layout, cell)
        for lead in self.leads().values():
            layer = layers.TOPMETAL1 if lead.layer == "TopMetal1" else layers.TOPMETAL2
            cell.shapes(layout.layer(*layer)).insert(box(*lead.rect))

    def draw_shield(self, layout, cell):
        """The shield under the strip, and the ties under its spines."""
        self.shield.draw(layout, cell)
        self.shield.draw_ties(layout, cell)

    def draw_midpoint(self, layout, cell):
        """The midpoint line as the kit's inductor2, from the strip's LC lead down to the pad over Cs."""
        w = self.midpoint_width
        line = (-w / 2, self.line_bottom, w / 2, self.line_top)
        marker = (-w / 2 - MIDPOINT_MARKER, self.line_bottom, w / 2 + MIDPOINT_MARKER, self.line_top)
        insert(layout, cell, layers.TOPMETAL2, line, self.s_pad)
        notch, depth = NOTCH
        top = (-notch / 2, self.line_top - depth, notch / 2, self.line_top)
        bottom = (-notch / 2, self.line_bottom, notch / 2, self.line_bottom + depth)
        cell.shapes(layout.layer(*layers.IND)).insert(db.Region(box(*marker)) - db.Region(box(*top)) - db.Region(box(*bottom)))
        for name, (x1, y1, x2, y2) in (("LA", (top[0], top[1] - MIDPOINT_PORT, top[2], top[1])),
                                       ("LB", (bottom[0], bottom[3], bottom[2], bottom[3] + MIDPOINT_PORT))):
            insert(layout, cell, layers.IND_PIN, (x1, y1, x2, y2))
            text(layout, cell, layers.IND_TEXT, name, 0.0, (y1 + y2) / 2)
        text(layout, cell, layers.TEXT, "inductor2", 0.0, (self.line_top + self.line_bottom) / 2)

        # Bring S down to TopMetal1 and into the top plate of Cs
        insert(layout, cell, layers.TOPMETAL1, self.s_pad)
        via_array(layout, cell, layers.TOPVIA2, self.s_pad, *CUTS["TV2"])
        plate_middle = self.capacitors["Cs"].centre[1]
        insert(layout, cell, layers.TOPMETAL1, (-w / 2, plate_middle, w / 2, self.s_pad[1]))

    def midpoint_sizes(self):
        """The w, s, d and nr_r that the kit's deck measures on the midpoint line.

        The prongs beside each notch are the narrowest metal, the notch is the only space, and no port touches the
        line's extent, so d is its whole perimeter less 2 w.
        """
        notch, _ = NOTCH
        width = min(self.midpoint_width, (self.midpoint_width - notch) / 2)
        return {"w": width, "s": notch, "d": 2 * (self.midpoint_length + self.midpoint_width) - 2 * width, "nr_r": 1}

    def draw_capacitors(self, layout, cell):
        """The five MIMs, each the kit's cmim PCell."""
        for capacitor in self.capacitors.values():
            device = kit_pcell(layout, "cmim", {"w": spice_um(capacitor.side), "l": spice_um(capacitor.side)})
            x, y = capacitor.corner
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(um(x), um(y))))

    def feed_rects(self):
        """TopMetal1 of A's lead past the strip's own lead, and the straps from the top plates of C2 and C3 to it."""
        ax1, _, ax2, _ = self.a_lead
        c2, c3 = self.capacitors["C2_in"], self.capacitors["C3_a"]
        y = self.junction
        return [(ax1, y, ax2, self.a_lead[3]),
                (c2.centre[0], y - STRAP / 2, ax1, y + STRAP / 2),
                (ax2, y - STRAP / 2, c3.centre[0], y + STRAP / 2)]

    def draw_feed(self, layout, cell):
        """A's and B's straps, and the IN and OUT stacks from the bottom plates of C2 up to TopMetal2."""
        for rect in self.feed_rects():
            insert(layout, cell, layers.TOPMETAL1, rect, turned(rect))
        c2 = self.capacitors["C2_in"].plate
        riser = (c2[0], c2[1], c2[2], self.in_stack[3])
        insert(layout, cell, layers.METAL5, riser, turned(riser))
        for name, rect in (("IN", self.in_stack), ("OUT", turned(self.in_stack))):
            stack(layout, cell, rect, first=layers.METAL5)
            pin(layout, cell, name, rect)

    def shield_ends(self):
        """The shield's Metal1 at its bottom and top, which the GND stacks join: the end fingers, or the rails."""
        ends = self.shield.rails() or self.shield.fingers()
        return ends[0], ends[-1]

    def draw_ground(self, layout, cell):
        """The ground on each side: C3's plate joined to a GND stack, which Metal1 joins to the shield's end."""
        c3 = self.capacitors["C3_a"].plate
        bar = (c3[0], c3[1], self.ground_stack[2], c3[3])
        riser = (self.ground_stack[0], c3[1], self.ground_stack[2], self.ground_stack[3])
        lowest, highest = self.shield_ends()
        link = (self.ground_stack[0], highest[1], self.ground_stack[2], self.ground_stack[1])
        insert(layout, cell, layers.METAL5, bar, riser)
        insert(layout, cell, layers.METAL1, link)
        stack(layout, cell, self.ground_stack)
        pin(layout, cell, "GND", self.ground_stack)

        # Output side: C3_b's plate, and Cs's return straight down into the same GND stack
        low_stack = turned(self.ground_stack)
        c3b = self.capacitors["C3_b"].plate
        cs = self.capacitors["Cs"].plate
        low_bar = (low_stack[0], c3b[1], c3b[2], c3b[3])
        ret = (low_stack[0], low_stack[3], low_stack[2], cs[1] + METAL5_ENCLOSURE)
        low_link = (low_stack[0], low_stack[3], low_stack[2], lowest[3])
        insert(layout, cell, layers.METAL5, low_bar, ret)
        insert(layout, cell, layers.METAL1, low_link)
        stack(layout, cell, low_stack)
        pin(layout, cell, "GND", low_stack)

    # The C3 branch, for its bound
    def c3_branch(self):
        """The wiring in series with C3 on the input side, as straight runs along the current, left to right.

        Each run is (name, start, end, width, layer): the TopMetal1 strap from A's lead to the middle of C3's top
        plate, and the Metal5 return from the middle of its bottom plate to the middle of the GND stack. The output
        side is the same turned by half a turn.
        """
        c3 = self.capacitors["C3_a"]
        x, y = c3.centre
        ax2 = self.a_lead[2]
        stack_x = (self.ground_stack[0] + self.ground_stack[2]) / 2
        return [("strap", (ax2, self.junction), (x, self.junction), STRAP, "TopMetal1"),
                ("return", (x, y), (stack_x, y), c3.plate[3] - c3.plate[1], "Metal5")]

    # The midpoint branch, for its model
    def branch(self):
        """The midpoint branch from the lower GND pin up to M, as straight runs on the axis, lowest first.

        Each run is (name, lower end, upper end, width, layer, via resistance): Cs's Metal5 return from the middle
        of the GND stack to the middle of its plate, the TopMetal1 strap from there to the middle of the pad over
        Cs with the pad's TopVia2 cuts, and the midpoint line from there to its top. One current flows through all
        three, so the midpoint line's inductor2 carries them in series with their mutual terms.
        """
        low_stack = turned(self.ground_stack)
        pad_middle = (self.s_pad[1] + self.s_pad[3]) / 2
        plate_middle = self.capacitors["Cs"].centre[1]
        stack_middle = (low_stack[1] + low_stack[3]) / 2
        vias = HalfTurnLine.via_resistance(self.s_pad)
        return [("return", (0.0, stack_middle), (0.0, plate_middle), low_stack[2] - low_stack[0], "Metal5", 0.0),
                ("strap", (0.0, plate_middle), (0.0, pad_middle), self.midpoint_width, "TopMetal1", vias),
                ("line", (0.0, pad_middle), (0.0, self.line_top), self.midpoint_width, "TopMetal2", 0.0)]


def insert(layout, cell, layer, *rects):
    shapes = cell.shapes(layout.layer(*layer))
    for rect in rects:
        shapes.insert(box(*rect))


def text(layout, cell, layer, name, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(name, um(x), um(y)))


def pin(layout, cell, name, rect):
    """A TopMetal2 pin shape and its name."""
    insert(layout, cell, layers.TOPMETAL2_PIN, rect)
    text(layout, cell, layers.TOPMETAL2_TEXT, name, (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


def via_array(layout, cell, layer, rect, size, space, enclosure):
    """Fill a rectangle with cuts at a size, space and enclosure, centred on the grid."""
    x1, y1, x2, y2 = rect
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure - size) // pitch) + 1
    rows = int((y2 - y1 - 2 * enclosure - size) // pitch) + 1
    if columns < 1 or rows < 1:
        raise ValueError(f"no cut of {size} um fits in {rect}")
    x0 = snap(x1 + (x2 - x1 - (columns - 1) * pitch - size) / 2)
    y0 = snap(y1 + (y2 - y1 - (rows - 1) * pitch - size) / 2)
    shapes = cell.shapes(layout.layer(*layer))
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * pitch, y0 + j * pitch
            shapes.insert(box(x, y, x + size, y + size))


def stack(layout, cell, rect, first=layers.METAL1):
    """Every metal from `first` up to TopMetal2 over one rectangle, joined by full via arrays."""
    started = False
    for layer, cut in STACK:
        started = started or layer == first
        if not started:
            continue
        if cut:
            via_array(layout, cell, layer, rect, *CUTS[cut])
        else:
            insert(layout, cell, layer, rect)


def filter_cell(layout, design=None):
    return FilterLayout(design or read_design()).draw(layout)
