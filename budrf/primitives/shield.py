"""Patterned ground shield and substrate ties"""

import klayout.db as db

from .. import layers
from . import Primitive, box

CONT_SIZE = 0.16
CONT_SPACE = 0.18
ACTIV_ENCLOSURE = 0.07
PSD_ENCLOSURE = 0.18
GRID = 0.005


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
    """Metal1 fingers on one spine, slotted across the current of a vertical strip above them.

    One spine and open finger ends leave no closed loop for the strip's image current.
    """

    name = "ground_shield"

    def __init__(self, rect, finger=2.0, slot=1.0, spine=2.0):
        self.rect = rect
        self.finger = finger
        self.slot = slot
        self.spine = spine

    def fingers(self):
        x1, y1, x2, y2 = self.rect
        pitch = self.finger + self.slot
        count = int((y2 - y1 + self.slot) // pitch)
        if count < 1 or x2 - x1 <= self.spine:
            raise ValueError(f"no shield finger fits in {self.rect}")
        return [(x1 + self.spine, y1 + n * pitch, x2, y1 + n * pitch + self.finger) for n in range(count)]

    @property
    def spine_rect(self):
        x1, y1, x2, y2 = self.rect
        top = self.fingers()[-1][3]
        return x1, y1, x1 + self.spine, top

    def draw(self, layout, cell):
        metal = db.Region(box(*self.spine_rect))
        for finger in self.fingers():
            metal.insert(box(*finger))
        cell.shapes(layout.layer(*layers.METAL1)).insert(metal.merged())
        return cell
