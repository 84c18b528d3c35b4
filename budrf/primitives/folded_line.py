"""Folded strip-line resonator"""

import dataclasses

import klayout.db as db

from .. import layers
from . import Pin, Primitive, box, um

TOPVIA2_SIZE = 0.9
TOPVIA2_SPACE = 1.06
TOPVIA2_ENCLOSURE = 0.5

# Resistance of one TopVia2 cut in the kit's typical interconnect technology file (RPV)
TOPVIA2_RESISTANCE = 1.1


@dataclasses.dataclass(frozen=True)
class Dimensions:
    """The widths and lengths of the folded strip-line, in um, as the paper's tables name them."""

    Wa: float
    Wb: float
    Wc: float
    Wd: float
    We: float
    Wf: float
    Wg: float
    La: float
    Lb: float
    Lc: float

    def check(self):
        for name, value in dataclasses.asdict(self).items():
            if not value > 0:
                raise ValueError(f"dimension {name} must be above zero, not {value}")
        if not self.Wc + self.Wa + self.Wg <= self.Wd:
            raise ValueError("the inner and middle runs overlap (Wc + Wa + Wg > Wd)")
        if not self.Wd + self.Wf + self.Wg <= self.We:
            raise ValueError("the middle and outer runs overlap (Wd + Wf + Wg > We)")
        if not self.La + self.Wa < self.Lb < self.Lc:
            raise ValueError("the runs must grow outward (La + Wa < Lb < Lc)")
        return self


# Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements, Tables I to III
TABLE_I = Dimensions(Wa=2, Wb=8, Wc=16, Wd=20, We=26, Wf=4, Wg=2, La=258, Lb=262, Lc=268)
TABLE_II = Dimensions(Wa=2, Wb=8, Wc=6, Wd=10, We=16, Wf=4, Wg=2, La=258, Lb=264, Lc=272)
TABLE_III = Dimensions(Wa=2, Wb=8, Wc=16, Wd=20, We=26, Wf=4, Wg=2, La=258, Lb=264, Lc=272)


@dataclasses.dataclass(frozen=True)
class Run:
    """A straight piece of the strip on TopMetal2: its centre line, width, and the half it belongs to."""

    name: str
    start: tuple
    end: tuple
    width: float

    @property
    def rect(self):
        (x1, y1), (x2, y2), half = self.start, self.end, self.width / 2
        if x1 == x2:
            return min(x1, x2) - half, min(y1, y2), max(x1, x2) + half, max(y1, y2)
        return min(x1, x2), min(y1, y2) - half, max(x1, x2), max(y1, y2) + half


class FoldedLine(Primitive):
    """A TopMetal2 strip folded into three nested U shapes that open upward, run as one spiral.

    The origin is on the axis at the top edge of the inner U's bar. The strip starts at LA on the outer left
    arm, goes round the outer U, folds into the middle U at the top right, round it, folds into the inner U at
    the top left, and ends at LB on the inner right arm. LC is taken from the middle of the middle U's bar on
    TopMetal1 under the inner bar, up into the opening.
    """

    name = "folded_line"

    def __init__(self, dimensions=TABLE_I, pad=8.0, lead=4.0, inset=1.0, device="inductor3"):
        self.dimensions = dimensions.check()
        self.pad = pad
        self.lead = lead
        self.inset = inset
        self.device = device

    # Geometry
    @property
    def top(self):
        return self.dimensions.La

    def bars(self):
        """The y extent of the inner, middle and outer U's bars."""
        d = self.dimensions
        inner = (-d.Wa, 0.0)
        middle_top = -(d.Lb - d.La)
        middle = (middle_top - d.Wf, middle_top)
        outer_top = -(d.Lc - d.La)
        outer = (outer_top - d.Wb, outer_top)
        return inner, middle, outer

    def runs(self):
        """The strip as centre-line pieces in order from LA to LB."""
        d = self.dimensions
        top = self.top
        (inner_low, inner_high), (middle_low, middle_high), (outer_low, outer_high) = self.bars()
        outer_x, middle_x, inner_x = d.We + d.Wb / 2, d.Wd + d.Wf / 2, d.Wc + d.Wa / 2
        outer_y, middle_y, inner_y = (outer_low + outer_high) / 2, (middle_low + middle_high) / 2, (inner_low + inner_high) / 2
        right_fold_y = top - d.Wf / 2
        left_fold_y = top - d.Wa / 2
        return [
            Run("outer_left", (-outer_x, top), (-outer_x, outer_y), d.Wb),
            Run("outer_bar", (-outer_x, outer_y), (outer_x, outer_y), d.Wb),
            Run("outer_right", (outer_x, outer_y), (outer_x, right_fold_y), d.Wb),
            Run("right_fold", (outer_x, right_fold_y), (middle_x, right_fold_y), d.Wf),
            Run("middle_right", (middle_x, right_fold_y), (middle_x, middle_y), d.Wf),
            Run("middle_bar", (middle_x, middle_y), (-middle_x, middle_y), d.Wf),
            Run("middle_left", (-middle_x, middle_y), (-middle_x, left_fold_y), d.Wf),
            Run("left_fold", (-middle_x, left_fold_y), (-inner_x, left_fold_y), d.Wa),
            Run("inner_left", (-inner_x, left_fold_y), (-inner_x, inner_y), d.Wa),
            Run("inner_bar", (-inner_x, inner_y), (inner_x, inner_y), d.Wa),
            Run("inner_right", (inner_x, inner_y), (inner_x, top), d.Wa),
        ]

    def drawn_rects(self):
        """The TopMetal2 rectangles of the strip, each run grown to the outer edges of the runs it joins."""
        d = self.dimensions
        top = self.top
        (inner_low, inner_high), (middle_low, middle_high), (outer_low, outer_high) = self.bars()
        outer, middle, inner = d.We + d.Wb, d.Wd + d.Wf, d.Wc + d.Wa
        return [
            (-outer, outer_low, -d.We, top),
            (-outer, outer_low, outer, outer_high),
            (d.We, outer_low, outer, top),
            (d.Wd, top - d.Wf, outer, top),
            (d.Wd, middle_low, middle, top),
            (-middle, middle_low, middle, middle_high),
            (-middle, middle_low, -d.Wd, top),
            (-middle, top - d.Wa, -d.Wc, top),
            (-inner, inner_low, -d.Wc, top),
            (-inner, inner_low, inner, inner_high),
            (d.Wc, inner_low, inner, top),
        ]

    @property
    def midpoint(self):
        (_, _), (middle_low, middle_high), _ = self.bars()
        return 0.0, (middle_low + middle_high) / 2

    def underpass_rect(self):
        """TopMetal1 from the middle bar's centre up under the inner bar into the opening."""
        d = self.dimensions
        (_, _), (middle_low, _), _ = self.bars()
        return -d.Wf / 2, middle_low, d.Wf / 2, self.notch[1]

    def stub_rect(self):
        """TopMetal2 in the opening, over the underpass, that carries LC."""
        d = self.dimensions
        floor = self.notch[1]
        return -d.Wf / 2, floor - self.lead, d.Wf / 2, floor

    def middle_via_rect(self):
        d = self.dimensions
        (_, _), (middle_low, middle_high), _ = self.bars()
        return -d.Wf / 2, middle_low, d.Wf / 2, middle_high

    @property
    def notch(self):
        """The cut in the marker over the opening; LC sits on its floor, away from every extent edge."""
        d = self.dimensions
        floor = d.Wg + self.lead
        return -(d.Wc - d.Wg), floor, d.Wc - d.Wg, self.top

    @property
    def marker(self):
        d = self.dimensions
        (_, _), _, (outer_low, _) = self.bars()
        outline = db.Region(box(-(d.We + d.Wb), outer_low, d.We + d.Wb, self.top))
        return outline - db.Region(box(*self.notch))

    def port_rects(self):
        d = self.dimensions
        top = self.top
        # Keep LA off the outer edge, since a port on a side edge hides the bottom edge from the deck's d
        return {"LA": (-(d.We + d.Wb) + self.inset, top - self.pad, -d.We - self.inset, top),
                "LB": (d.Wc, top - self.pad, d.Wc + d.Wa, top),
                "LC": (self.stub_rect()[0], self.notch[1] - self.lead / 2, self.stub_rect()[2], self.notch[1])}

    # Drawing
    def draw(self, layout, cell=None):
        cell = cell or layout.create_cell(self.name)
        metal = db.Region()
        for rect in self.drawn_rects():
            metal.insert(box(*rect))
        metal.insert(box(*self.stub_rect()))
        cell.shapes(layout.layer(*layers.TOPMETAL2)).insert(metal.merged())
        cell.shapes(layout.layer(*layers.IND)).insert(self.marker)

        # Pads under LA and LB, and the midpoint underpass
        ports = self.port_rects()
        tm1 = cell.shapes(layout.layer(*layers.TOPMETAL1))
        for name in ("LA", "LB"):
            tm1.insert(box(*ports[name]))
            self.via_array(layout, cell, ports[name])
        tm1.insert(box(*self.underpass_rect()))
        self.via_array(layout, cell, self.middle_via_rect())
        self.via_array(layout, cell, self.stub_rect())

        # Port shapes and names
        for name, rect in ports.items():
            cell.shapes(layout.layer(*layers.IND_PIN)).insert(box(*rect))
            x, y = (rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2
            cell.shapes(layout.layer(*layers.IND_TEXT)).insert(db.Text(name, um(x), um(y)))
        d = self.dimensions
        cell.shapes(layout.layer(*layers.TEXT)).insert(db.Text(self.device, um(-(d.We + d.Wb / 2)), um(self.top / 2)))
        return cell

    @staticmethod
    def via_cuts(rect):
        """The TopVia2 cuts that fill a rectangle at the kit's size, space and enclosure, as (x, y) lower left corners."""
        x1, y1, x2, y2 = rect
        pitch = TOPVIA2_SIZE + TOPVIA2_SPACE
        inner_w = x2 - x1 - 2 * TOPVIA2_ENCLOSURE
        inner_h = y2 - y1 - 2 * TOPVIA2_ENCLOSURE
        if inner_w < TOPVIA2_SIZE or inner_h < TOPVIA2_SIZE:
            raise ValueError(f"no TopVia2 fits in {rect}")
        columns = int((inner_w - TOPVIA2_SIZE) // pitch) + 1
        rows = int((inner_h - TOPVIA2_SIZE) // pitch) + 1
        x0 = x1 + (x2 - x1 - (columns - 1) * pitch - TOPVIA2_SIZE) / 2
        y0 = y1 + (y2 - y1 - (rows - 1) * pitch - TOPVIA2_SIZE) / 2
        return [(x0 + i * pitch, y0 + j * pitch) for i in range(columns) for j in range(rows)]

    @classmethod
    def via_array(cls, layout, cell, rect):
        """Fill a rectangle with TopVia2 cuts."""
        shapes = cell.shapes(layout.layer(*layers.TOPVIA2))
        for x, y in cls.via_cuts(rect):
            shapes.insert(box(x, y, x + TOPVIA2_SIZE, y + TOPVIA2_SIZE))

    @classmethod
    def via_resistance(cls, rect):
        """The resistance of the TopVia2 array in a rectangle, its cuts in parallel."""
        return TOPVIA2_RESISTANCE / len(cls.via_cuts(rect))


def deck_sizes(line):
    """The w, s, d and nr_r that the kit's LVS deck measures on the drawn line.

    w and s are the narrowest strip and gap, nr_r counts the TopMetal2 pieces (the strip and the LC stub), and
    d is the bottom extent edge, the only one that no port touches, less 2 (nr_r - 1) s and 2 nr_r w.
    """
    d = line.dimensions
    width = min(d.Wa, d.Wb, d.Wf)
    space = d.Wg
    turns = 2
    diameter = 2 * (d.We + d.Wb) - 2 * (turns - 1) * space - 2 * turns * width
    if diameter <= 0:
        raise ValueError(f"the drawn line gives d = {diameter:g} um, and the deck's d must be above zero")
    return {"w": width, "s": space, "d": diameter, "nr_r": turns}
