"""Patterned ground shield and substrate ties"""

import klayout.db as db

from .. import layers
from . import Primitive, box

CONT_SIZE = 0.16
CONT_SPACE = 0.18
ACTIV_ENCLOSURE = 0.07
PSD_ENCLOSURE = 0.18
GRID = 0.005

PATTERNS = ("across", "along")

# Pattern drawn in the cells, chosen by the measured resonator (the ground under the strip, attempt 14)
DRAWN_PATTERN = "across"


class SubstrateTie(Primitive):
    """A straight p+ tie to the substrate under a Metal1 strap."""

    name = "substrate_tie"

    def __init__(self, rect, width=0.8):
        self.rect = rect
        self.width = width

    def draw(self, layout, cell):
        x1, y1, x2, y2 = self.rect
        if min(x2 - x1, y2 - y1) < self.width - 1e-6:
            raise ValueError(f"a substrate tie of {self.rect} is narrower than {self.width} um")
        cell.shapes(layout.layer(*layers.ACTIV)).insert(box(x1, y1, x2, y2))
        cell.shapes(layout.layer(*layers.PSD)).insert(box(x1 - PSD_ENCLOSURE, y1 - PSD_ENCLOSURE,
                                                          x2 + PSD_ENCLOSURE, y2 + PSD_ENCLOSURE))
        cell.shapes(layout.layer(*layers.METAL1)).insert(box(x1, y1, x2, y2))

        # Place contacts along the long side
        pitch = CONT_SIZE + CONT_SPACE
        vertical = (y2 - y1) >= (x2 - x1)
        span = (y2 - y1) if vertical else (x2 - x1)
        count = int((span - 2 * ACTIV_ENCLOSURE - CONT_SIZE) // pitch) + 1
        start = round((span - (count - 1) * pitch - CONT_SIZE) / 2 / GRID) * GRID
        across = round(((((x1 + x2) if vertical else (y1 + y2)) / 2) - CONT_SIZE / 2) / GRID) * GRID
        shapes = cell.shapes(layout.layer(*layers.CONT))
        for n in range(count):
            along = (y1 if vertical else x1) + start + n * pitch
            if vertical:
                shapes.insert(box(across, along, across + CONT_SIZE, along + CONT_SIZE))
            else:
                shapes.insert(box(along, across, along + CONT_SIZE, across + CONT_SIZE))
        return cell


class GroundShield(Primitive):
    """Metal1 fingers under a vertical strip, in one of two patterns.

    "across": horizontal fingers on one spine at the left, open at their other end. One spine and open finger ends
    leave no closed loop for the strip's image current.

    "along": vertical fingers under the strip's arms, each joined at both ends to rails across the top and bottom,
    with spines at the left and right that close the rails into a ring. The strip's image current flows along each
    finger and returns through the ring.
    """

    name = "ground_shield"

    def __init__(self, rect, finger=2.0, slot=1.0, spine=2.0, pattern=DRAWN_PATTERN):
        if pattern not in PATTERNS:
            raise ValueError(f"no shield pattern {pattern!r}; the patterns are {', '.join(PATTERNS)}")
        self.rect = rect
        self.finger = finger
        self.slot = slot
        self.spine = spine
        self.pattern = pattern

    @property
    def fill(self):
        """The share of Metal1 across the fingers."""
        return self.finger / (self.finger + self.slot)

    @property
    def axes(self):
        """The directions in which the pattern carries image current, as budrf.inductance.Plane names them: none for
        open fingers, the fingers' own (1, vertical) for fingers joined at both ends."""
        return (1,) if self.pattern == "along" else ()

    def fingers(self):
        if self.pattern == "along":
            return self.vertical_fingers()
        x1, y1, x2, y2 = self.rect
        pitch = self.finger + self.slot
        count = int((y2 - y1 + self.slot) // pitch)
        if count < 1 or x2 - x1 <= self.spine:
            raise ValueError(f"no shield finger fits in {self.rect}")
        return [(x1 + self.spine, y1 + n * pitch, x2, y1 + n * pitch + self.finger) for n in range(count)]

    def vertical_fingers(self):
        """Fingers of the "along" pattern, each through both rails from the rect's bottom to its top.

        A slot of at least its width separates the end fingers from the spines; the spare width is split between
        those two slots.
        """
        x1, y1, x2, y2 = self.rect
        pitch = self.finger + self.slot
        inner = x2 - x1 - 2 * self.spine
        # Count with a little slack for float error
        count = int((inner - self.slot + 1e-9) // pitch)
        if count < 1 or y2 - y1 <= 2 * self.spine:
            raise ValueError(f"no shield finger fits in {self.rect}")
        spare = inner - count * self.finger - (count + 1) * self.slot
        start = x1 + self.spine + self.slot + round(spare / 2 / GRID) * GRID
        return [(start + n * pitch, y1, start + n * pitch + self.finger, y2) for n in range(count)]

    def rails(self):
        """The bottom and top rails of the "along" ring, as wide as a spine; none for "across"."""
        if self.pattern != "along":
            return []
        x1, y1, x2, y2 = self.rect
        return [(x1, y1, x2, y1 + self.spine), (x1, y2 - self.spine, x2, y2)]

    def spines(self):
        """The left spine, and for "along" the right one too."""
        if self.pattern != "along":
            return [self.spine_rect]
        x1, y1, x2, y2 = self.rect
        return [(x1, y1, x1 + self.spine, y2), (x2 - self.spine, y1, x2, y2)]

    @property
    def spine_rect(self):
        x1, y1, x2, y2 = self.rect
        if self.pattern == "along":
            return x1, y1, x1 + self.spine, y2
        top = self.fingers()[-1][3]
        return x1, y1, x1 + self.spine, top

    def draw(self, layout, cell):
        metal = db.Region()
        for rect in self.spines() + self.rails() + self.fingers():
            metal.insert(box(*rect))
        cell.shapes(layout.layer(*layers.METAL1)).insert(metal.merged())
        return cell

    def draw_ties(self, layout, cell):
        """A substrate tie under each spine."""
        for rect in self.spines():
            SubstrateTie(rect, width=rect[2] - rect[0]).draw(layout, cell)
        return cell
