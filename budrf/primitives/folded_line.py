"""Folded strip-line resonator"""

import dataclasses

import klayout.db as db

from .. import layers
from . import DBU, Primitive, box, um

TOPVIA2_SIZE = 0.9
TOPVIA2_SPACE = 1.06
TOPVIA2_ENCLOSURE = 0.5

# Resistance of one TopVia2 cut in the kit's typical interconnect technology file (RPV)
TOPVIA2_RESISTANCE = 1.1

# Tolerance on the closure of the tables, in um
CLOSURE = 1e-9


@dataclasses.dataclass(frozen=True)
class Dimensions:
    """The widths and lengths of the folded strip-line, in um, as the paper's tables name them.

    The set only checks that every value is above zero; what each name means is a reading of Fig. 2, and each
    reading checks the set against its own shape (MirroredLine.check, NestedLine.check, HalfTurnLine.check).
    """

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
        return self


# Compact Millimeter-Wave Bandpass Filters Using Quasi-Lumped Elements, Tables I to III
TABLE_I = Dimensions(Wa=2, Wb=8, Wc=16, Wd=20, We=26, Wf=4, Wg=2, La=258, Lb=262, Lc=268)
TABLE_II = Dimensions(Wa=2, Wb=8, Wc=6, Wd=10, We=16, Wf=4, Wg=2, La=258, Lb=264, Lc=272)
TABLE_III = Dimensions(Wa=2, Wb=8, Wc=16, Wd=20, We=26, Wf=4, Wg=2, La=258, Lb=264, Lc=272)


@dataclasses.dataclass(frozen=True)
class Run:
    """A straight piece of the strip on TopMetal2: its centre line and width."""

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


@dataclasses.dataclass(frozen=True)
class MidLead:
    """The strip's own lead from the midpoint to LC: its rectangle, centre line, layer and via resistance."""

    rect: tuple
    start: tuple
    end: tuple
    layer: str
    via_resistance: float = 0.0

    @property
    def width(self):
        x1, y1, x2, y2 = self.rect
        return x2 - x1 if self.start[0] == self.end[0] else y2 - y1


class Reading(Primitive):
    """One reading of Fig. 2: the strip drawn on TopMetal2 from a set of Dimensions, with LA, LB and LC.

    A reading gives the strip as runs from LA to LB, their drawn rectangles, the midpoint and its lead to LC,
    the inductor marker and the ports. Drawing, via arrays and the test cell's leads are shared.
    """

    name = "folded_line"
    reading = ""
    # The symmetry that the reading claims for its strip: "mirror" about the axis, "half_turn" about the midpoint
    symmetry = ""

    def __init__(self, dimensions=TABLE_I, pad=8.0, lead=4.0, inset=1.0, device="inductor3"):
        self.dimensions = self.check(dimensions)
        self.pad = pad
        self.lead = lead
        self.inset = inset
        self.device = device

    @classmethod
    def check(cls, dimensions):
        raise NotImplementedError

    # Shape, given by each reading
    def runs(self):
        raise NotImplementedError

    def drawn_rects(self):
        raise NotImplementedError

    @property
    def midpoint(self):
        raise NotImplementedError

    def mid_lead(self):
        raise NotImplementedError

    @property
    def marker(self):
        raise NotImplementedError

    def port_rects(self):
        raise NotImplementedError

    def mid_exit(self):
        """Where the test cell's MID lead leaves the strip: the x span, the y it starts at, and +1 up or -1 down."""
        raise NotImplementedError

    def extra_metal(self):
        """Rectangles drawn besides the runs, by layer name, and the rectangles filled with TopVia2."""
        return {"TopMetal1": [], "TopMetal2": []}, []

    def port_exits(self):
        """The way the test cell's P1 and P2 leads leave LA and LB: +1 up, -1 down."""
        return {"LA": 1, "LB": 1}

    def deck_sizes(self):
        raise NotImplementedError

    # Shared
    @property
    def extent(self):
        """The bounding box of the drawn strip on TopMetal2, in um."""
        rects = self.drawn_rects()
        return (min(r[0] for r in rects), min(r[1] for r in rects), max(r[2] for r in rects), max(r[3] for r in rects))

    def draw(self, layout, cell=None):
        cell = cell or layout.create_cell(self.name)
        extra, via_rects = self.extra_metal()
        metal = db.Region()
        for rect in self.drawn_rects() + extra["TopMetal2"]:
            metal.insert(box(*rect))
        cell.shapes(layout.layer(*layers.TOPMETAL2)).insert(metal.merged())
        cell.shapes(layout.layer(*layers.IND)).insert(self.marker)

        # Pads under LA and LB, and the reading's own TopMetal1 and vias
        ports = self.port_rects()
        tm1 = cell.shapes(layout.layer(*layers.TOPMETAL1))
        for name in ("LA", "LB"):
            tm1.insert(box(*ports[name]))
            self.via_array(layout, cell, ports[name])
        for rect in extra["TopMetal1"]:
            tm1.insert(box(*rect))
        for rect in via_rects:
            self.via_array(layout, cell, rect)

        # Port shapes, and their names inside the marker, where the kit's deck looks for them
        for name, rect in ports.items():
            cell.shapes(layout.layer(*layers.IND_PIN)).insert(box(*rect))
            x, y = self.label_point(name, rect)
            cell.shapes(layout.layer(*layers.IND_TEXT)).insert(db.Text(name, um(x), um(y)))
        d = self.dimensions
        _, low, _, high = self.extent
        cell.shapes(layout.layer(*layers.TEXT)).insert(db.Text(self.device, um(-(d.We + d.Wb / 2)), um((low + high) / 2)))
        return cell

    def label_point(self, name, rect):
        """The centre of the part of a port inside the marker, in um; a port wholly outside it is an error."""
        inside = db.Region(box(*rect)) & self.marker
        if inside.is_empty():
            raise ValueError(f"the port {name} lies wholly outside the inductor marker")
        centre = inside.bbox().center()
        return centre.x * DBU, centre.y * DBU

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


def _closes(low, step, high):
    return abs(low + step - high) <= CLOSURE


def _check_arm_gaps(d):
    """Refuse a set whose inner, middle and outer arms are not one gap Wg apart."""
    if not _closes(d.Wc, d.Wa + d.Wg, d.Wd):
        raise ValueError(f"the inner and middle arms must be one gap Wg apart (Wc + Wa + Wg = Wd), "
                         f"not {d.Wc:g} + {d.Wa:g} + {d.Wg:g} against {d.Wd:g}")
    if not _closes(d.Wd, d.Wf + d.Wg, d.We):
        raise ValueError(f"the middle and outer arms must be one gap Wg apart (Wd + Wf + Wg = We), "
                         f"not {d.Wd:g} + {d.Wf:g} + {d.Wg:g} against {d.We:g}")


class MirroredLine(Reading):
    """A reading with one strip folded the same way in both halves, mirror-symmetric about the axis.

    Each half has three arms, outer (Wb wide, We from the axis), middle (Wf, Wd) and inner (Wa, Wc), one gap Wg
    apart. The strip starts at LA on top of the outer left arm, runs down it, folds at the bottom into the middle
    arm, up it, folds at the top into the inner arm, down it, and crosses the axis on the inner bar, whose centre
    is the midpoint; the right half is the mirror image and ends at LB. La, Lb and Lc are the lengths of the
    inner, middle and outer arms, each from edge to edge with the folds at its ends. The origin is on the axis at
    the top edge of the top folds; LC leaves the inner bar straight down between the bottom folds, through a cut
    in the marker.
    """

    reading = "mirrored"
    symmetry = "mirror"

    @classmethod
    def check(cls, dimensions):
        d = dimensions.check()
        _check_arm_gaps(d)
        if not d.La > 2 * d.Wa:
            raise ValueError("the inner arm must be longer than its fold and the bar together (La > 2 Wa)")
        if not d.Lb > d.Wa + d.Wf:
            raise ValueError("the middle arm must be longer than its two folds together (Lb > Wa + Wf)")
        if not d.La < d.Lb < d.Lc:
            raise ValueError("the arms must grow outward (La < Lb < Lc), so that LC leaves below the inner bar "
                             "and LA and LB sit above the top folds")
        if not d.Wf / 2 + 2 * d.Wg <= d.Wd:
            raise ValueError("the lead from the midpoint and the marker's cut round it must clear the bottom folds "
                             "(Wf / 2 + 2 Wg <= Wd)")
        return d

    @property
    def top(self):
        """The top of the outer arms, where LA and LB sit."""
        d = self.dimensions
        return d.Lc - d.Lb

    def runs(self):
        d = self.dimensions
        outer_x, middle_x, inner_x = d.We + d.Wb / 2, d.Wd + d.Wf / 2, d.Wc + d.Wa / 2
        bottom_y, top_y, bar_y = -d.Lb + d.Wf / 2, -d.Wa / 2, -d.La + d.Wa / 2
        left = [
            Run("outer_left", (-outer_x, self.top), (-outer_x, bottom_y), d.Wb),
            Run("bottom_left", (-outer_x, bottom_y), (-middle_x, bottom_y), d.Wf),
            Run("middle_left", (-middle_x, bottom_y), (-middle_x, top_y), d.Wf),
            Run("top_left", (-middle_x, top_y), (-inner_x, top_y), d.Wa),
            Run("inner_left", (-inner_x, top_y), (-inner_x, bar_y), d.Wa),
        ]
        right = [Run(run.name.replace("left", "right"), (-run.end[0], run.end[1]), (-run.start[0], run.start[1]), run.width)
                 for run in reversed(left)]
        return left + [Run("inner_bar", (-inner_x, bar_y), (inner_x, bar_y), d.Wa)] + right

    def drawn_rects(self):
        """The TopMetal2 rectangles of the strip, each run grown to the outer edges of the runs it joins."""
        d = self.dimensions
        outer, middle, inner = d.We + d.Wb, d.Wd + d.Wf, d.Wc + d.Wa
        left = [
            (-outer, -d.Lb, -d.We, self.top),
            (-outer, -d.Lb, -d.Wd, -d.Lb + d.Wf),
            (-middle, -d.Lb, -d.Wd, 0.0),
            (-middle, -d.Wa, -d.Wc, 0.0),
            (-inner, -d.La, -d.Wc, 0.0),
        ]
        right = [(-x2, y1, -x1, y2) for x1, y1, x2, y2 in reversed(left)]
        return left + [(-inner, -d.La, inner, -d.La + d.Wa)] + right

    @property
    def midpoint(self):
        return 0.0, -self.dimensions.La + self.dimensions.Wa / 2

    def mid_lead(self):
        """TopMetal2 from the inner bar's lower edge straight down to the marker's bottom edge, where LC sits."""
        d = self.dimensions
        return MidLead((-d.Wf / 2, -d.Lb, d.Wf / 2, -d.La), (0.0, -d.La), (0.0, -d.Lb), "TopMetal2")

    def extra_metal(self):
        return {"TopMetal1": [], "TopMetal2": [self.mid_lead().rect]}, []

    @property
    def notch(self):
        """The cut in the marker under the inner bar; LC sits on its ceiling, away from every extent edge."""
        d = self.dimensions
        return -(d.Wd - d.Wg), -d.Lb, d.Wd - d.Wg, -(d.La + d.Lb) / 2

    @property
    def marker(self):
        d = self.dimensions
        outline = db.Region(box(-(d.We + d.Wb), -d.Lb, d.We + d.Wb, self.top))
        return outline - db.Region(box(*self.notch))

    def port_rects(self):
        d = self.dimensions
        top = self.top
        # Keep LC off the bottom edge, the one that the deck's d measures
        return {"LA": (-(d.We + d.Wb) + self.inset, top - self.pad, -d.We - self.inset, top),
                "LB": (d.We + self.inset, top - self.pad, d.We + d.Wb - self.inset, top),
                "LC": (-d.Wf / 2, self.notch[3], d.Wf / 2, -d.La)}

    def mid_exit(self):
        d = self.dimensions
        return -d.Wf / 2, d.Wf / 2, -d.Lb, -d.Lb, -1

    def deck_sizes(self):
        """The w, s, d and nr_r that the kit's LVS deck measures on the drawn line.

        w and s are the narrowest strip and gap, nr_r counts the TopMetal2 pieces (one: the lead to LC is part of
        the strip), and d is the bottom extent edge, the only one that neither touches a port nor meets an edge
        that does, less 2 (nr_r - 1) s and 2 nr_r w.
        """
        d = self.dimensions
        return _sizes(min(d.Wa, d.Wb, d.Wf), d.Wg, 2 * (d.We + d.Wb), 1)


class NestedLine(Reading):
    """The earlier reading: a strip folded into three nested U shapes that open upward, run as one spiral.

    The origin is on the axis at the top edge of the inner U's bar. The strip starts at LA on the outer left
    arm, goes round the outer U, folds into the middle U at the top right, round it, folds into the inner U at
    the top left, and ends at LB on the inner right arm. LC is taken from the middle of the middle U's bar on
    TopMetal1 under the inner bar, up into the opening. The halves differ, so the drawing is not mirror-symmetric.
    """

    reading = "nested"

    @classmethod
    def check(cls, dimensions):
        d = dimensions.check()
        if not d.Wc + d.Wa + d.Wg <= d.Wd:
            raise ValueError("the inner and middle runs overlap (Wc + Wa + Wg > Wd)")
        if not d.Wd + d.Wf + d.Wg <= d.We:
            raise ValueError("the middle and outer runs overlap (Wd + Wf + Wg > We)")
        if not d.La + d.Wa < d.Lb < d.Lc:
            raise ValueError("the runs must grow outward (La + Wa < Lb < Lc)")
        return d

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

    def mid_lead(self):
        """The TopMetal1 underpass, with a TopVia2 array at each end."""
        x1, y1, x2, y2 = self.underpass_rect()
        vias = self.via_resistance(self.middle_via_rect()) + self.via_resistance(self.stub_rect())
        return MidLead((x1, y1, x2, y2), self.midpoint, ((x1 + x2) / 2, y2), "TopMetal1", vias)

    def extra_metal(self):
        return ({"TopMetal1": [self.underpass_rect()], "TopMetal2": [self.stub_rect()]},
                [self.middle_via_rect(), self.stub_rect()])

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

    def mid_exit(self):
        x1, _, x2, _ = self.stub_rect()
        return x1, x2, self.notch[1], self.top, 1

    def deck_sizes(self):
        """The w, s, d and nr_r that the kit's LVS deck measures on the drawn line.

        w and s are the narrowest strip and gap, nr_r counts the TopMetal2 pieces (the strip and the LC stub), and
        d is the bottom extent edge, the only one that neither touches a port nor meets an edge that does, less
        2 (nr_r - 1) s and 2 nr_r w.
        """
        d = self.dimensions
        return _sizes(min(d.Wa, d.Wb, d.Wf), d.Wg, 2 * (d.We + d.Wb), 2)


def _sizes(width, space, free_edges, turns):
    """The deck's sizes from the length of the extent edges that it keeps for d."""
    diameter = free_edges - 2 * (turns - 1) * space - 2 * turns * width
    if diameter <= 0:
        raise ValueError(f"the drawn line gives d = {diameter:g} um, and the deck's d must be above zero")
    return {"w": width, "s": space, "d": diameter, "nr_r": turns}


class HalfTurnLine(Reading):
    """The chosen reading: a strip whose two halves are the same shape turned by half a turn about the midpoint, and interleave.

    The arms sit where the other readings put them (inner Wa wide at Wc from the axis, middle Wf at Wd, outer Wb
    at We), but neighbouring arms belong to different halves. The first half starts at LA on top of the outer left
    arm, runs down it, along the outer bottom fold to the middle right arm, up it, along the inner top fold to the
    inner left arm, down it to the centre bar, and along the bar to the midpoint at the origin. The second half is
    the first turned by half a turn and ends at LB at the bottom of the outer right arm. Each half spirals in to
    the centre.

    La is the height of the inner pair (the inner left arm, the centre bar and the inner right arm), Lb the length
    of a middle arm, and Lc the length of an outer arm to its port end. The inner folds are Wa wide and lie one gap
    Wg inside the outer folds. The outer folds take the height that Lb - La leaves beside the gap, Lb - La - Wg
    (2 um in Table I, 4 um in Tables II and III). The outer arms pass the outer folds by Lc - 2 Lb + La at their
    port ends, where nothing faces them.

    LC leaves the centre bar downward on TopMetal2 into the opening, inside a hole in the marker that also holds
    the test cell's MID lead. LA and LB sit in notches of the marker, below the outer folds' edge, so that no port
    touches the core's extent and the deck keeps all four of its edges for d.
    """

    reading = "half_turn"
    symmetry = "half_turn"
    hole = 16.0

    @classmethod
    def check(cls, dimensions):
        d = dimensions.check()
        _check_arm_gaps(d)
        if not d.Lb - d.La - d.Wg > 0:
            raise ValueError(f"the outer folds need height between the inner pair and the middle arms "
                             f"(Lb - La - Wg > 0), not {d.Lb:g} - {d.La:g} - {d.Wg:g}")
        if not d.La > 3 * d.Wa:
            raise ValueError("each inner arm must be longer than its fold and half the centre bar (La > 3 Wa)")
        if not d.Lc >= 2 * d.Lb - d.La:
            raise ValueError("the outer arms must reach past the outer folds to their ports (Lc >= 2 Lb - La)")
        if not d.Wf / 2 + 2 * d.Wg <= d.Wc:
            raise ValueError("LC and the marker's hole round it must fit between the inner arms (Wf / 2 + 2 Wg <= Wc)")
        if not cls.hole + 4 * d.Wa < d.La / 2:
            raise ValueError("the marker's hole under the centre bar must fit above the inner fold")
        return d

    @property
    def fold(self):
        """The height of the outer folds, Lb - La - Wg."""
        d = self.dimensions
        return d.Lb - d.La - d.Wg

    @property
    def half_height(self):
        """The outer folds' outer edge above and below the centre, (2 Lb - La) / 2."""
        d = self.dimensions
        return (2 * d.Lb - d.La) / 2

    @property
    def top(self):
        """The port end of the outer left arm, where LA sits."""
        return -self.half_height + self.dimensions.Lc

    @staticmethod
    def turned(rect):
        x1, y1, x2, y2 = rect
        return -x2, -y2, -x1, -y1

    def runs(self):
        d = self.dimensions
        outer_x, middle_x, inner_x = d.We + d.Wb / 2, d.Wd + d.Wf / 2, d.Wc + d.Wa / 2
        low_fold_y = -self.half_height + self.fold / 2
        high_fold_y = d.La / 2 - d.Wa / 2
        first = [
            Run("outer_left", (-outer_x, self.top), (-outer_x, low_fold_y), d.Wb),
            Run("bottom_outer", (-outer_x, low_fold_y), (middle_x, low_fold_y), self.fold),
            Run("middle_right", (middle_x, low_fold_y), (middle_x, high_fold_y), d.Wf),
            Run("top_inner", (middle_x, high_fold_y), (-inner_x, high_fold_y), d.Wa),
            Run("inner_left", (-inner_x, high_fold_y), (-inner_x, 0.0), d.Wa),
        ]
        names = {"outer_left": "outer_right", "bottom_outer": "top_outer", "middle_right": "middle_left",
                 "top_inner": "bottom_inner", "inner_left": "inner_right"}
        second = [Run(names[run.name], (-run.end[0], -run.end[1]), (-run.start[0], -run.start[1]), run.width)
                  for run in reversed(first)]
        return first + [Run("centre_bar", (-inner_x, 0.0), (inner_x, 0.0), d.Wa)] + second

    def drawn_rects(self):
        """The TopMetal2 rectangles of the strip, each run grown to the outer edges of the runs it joins."""
        d = self.dimensions
        outer, middle, inner = d.We + d.Wb, d.Wd + d.Wf, d.Wc + d.Wa
        low = -self.half_height
        high = d.La / 2
        first = [
            (-outer, low, -d.We, self.top),
            (-outer, low, middle, low + self.fold),
            (d.Wd, low, middle, high),
            (-inner, high - d.Wa, middle, high),
            (-inner, -d.Wa / 2, -d.Wc, high),
        ]
        second = [self.turned(rect) for rect in reversed(first)]
        return first + [(-inner, -d.Wa / 2, inner, d.Wa / 2)] + second

    @property
    def midpoint(self):
        return 0.0, 0.0

    def mid_lead(self):
        """TopMetal2 from the centre bar's lower edge straight down to the marker's hole, where LC sits."""
        d = self.dimensions
        return MidLead((-d.Wf / 2, -d.Wa / 2 - self.lead, d.Wf / 2, -d.Wa / 2), (0.0, -d.Wa / 2),
                       (0.0, -d.Wa / 2 - self.lead), "TopMetal2")

    def extra_metal(self):
        return {"TopMetal1": [], "TopMetal2": [self.mid_lead().rect]}, []

    @property
    def notch(self):
        """The hole in the marker under LC, which holds the test cell's MID lead."""
        d = self.dimensions
        ceiling = -d.Wa / 2 - self.lead
        return -(d.Wf / 2 + d.Wg), ceiling - self.hole, d.Wf / 2 + d.Wg, ceiling

    def port_notches(self):
        """The marker's notches over the port ends of the outer arms, down to the outer folds' inner edge."""
        d = self.dimensions
        floor = self.half_height - self.fold
        la = (-(d.We + d.Wb), floor, -d.We, self.top)
        return la, self.turned(la)

    @property
    def marker(self):
        d = self.dimensions
        outline = db.Region(box(-(d.We + d.Wb), -self.top, d.We + d.Wb, self.top))
        for rect in (self.notch,) + self.port_notches():
            outline -= db.Region(box(*rect))
        return outline

    def port_rects(self):
        d = self.dimensions
        la = (-(d.We + d.Wb) + self.inset, self.top - self.pad, -d.We - self.inset, self.top)
        lead = self.mid_lead().rect
        return {"LA": la, "LB": self.turned(la), "LC": (lead[0], self.notch[3], lead[2], lead[3])}

    def port_exits(self):
        return {"LA": 1, "LB": -1}

    def mid_exit(self):
        d = self.dimensions
        return -d.Wf / 2, d.Wf / 2, self.notch[3], self.notch[3], -1

    def deck_sizes(self):
        """The w, s, d and nr_r that the kit's LVS deck measures on the drawn line.

        w and s are the narrowest strip and gap, nr_r counts the TopMetal2 pieces (one: the lead to LC is part of
        the strip), and d is the whole perimeter of the core's extent, since no port touches it, less 2 nr_r w.
        """
        d = self.dimensions
        width = min(d.Wa, d.Wb, d.Wf, self.fold)
        return _sizes(width, d.Wg, 4 * (d.We + d.Wb) + 4 * self.half_height, 1)


# The reading chosen by the rule of doc/geometry.md; the others are kept for the study of all three
READINGS = {"mirrored": MirroredLine, "nested": NestedLine, "half_turn": HalfTurnLine}
FoldedLine = HalfTurnLine
