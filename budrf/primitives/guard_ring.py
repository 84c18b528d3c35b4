"""Substrate guard ring"""

import math

from .. import layers
from ..kitrules import rule
from . import Pin, Primitive
from .shield import GRID, SubstrateTie

EPSILON = 1e-6


class GuardRing(Primitive):
    """A closed p+ substrate ring (Activ, pSD, Cont, Metal1) around a rectangle.

    `around` is the rectangle that the ring surrounds (x1, y1, x2, y2 in um), usually the bounding box of the
    cell's contents; the ring's Activ starts `clearance` outside it and is `width` wide. Contacts run all the
    way round, so no part of the tie lies further than LU.d1 from a contact.
    """

    name = "guard_ring"

    def __init__(self, around, width=1.0, clearance=1.0):
        self.around = tuple(around)
        self.width = width
        self.clearance = clearance
        self.check()

    @classmethod
    def around_cell(cls, cell, width=1.0, clearance=1.0):
        """A ring round everything drawn in a cell so far."""
        bbox = cell.dbbox()
        if bbox.empty():
            raise ValueError(f"cell {cell.name} draws nothing to surround")
        return cls((bbox.left, bbox.bottom, bbox.right, bbox.top), width=width, clearance=clearance)

    def check(self):
        x1, y1, x2, y2 = self.around
        if x2 <= x1 or y2 <= y1:
            raise ValueError(f"the guard ring needs a rectangle to surround, not {self.around}")
        narrowest = rule("Cnt_a") + 2 * rule("Cnt_c")
        if self.width < narrowest - EPSILON:
            raise ValueError(f"a guard ring {self.width} um wide is narrower than one contact with its Activ "
                             f"enclosure ({narrowest:.2f} um)")
        if abs(self.width / GRID - round(self.width / GRID)) > EPSILON:
            raise ValueError(f"a guard ring {self.width} um wide is off the {GRID} um grid")
        if self.clearance < rule("Act_b") - EPSILON:
            raise ValueError(f"a clearance of {self.clearance} um is below the Activ space of {rule('Act_b')} um")
        return self

    @property
    def inner(self):
        """The ring's inner edge, at the clearance and then out to the drawing grid."""
        x1, y1, x2, y2 = self.around
        c = self.clearance
        return (math.floor((x1 - c) / GRID + EPSILON) * GRID, math.floor((y1 - c) / GRID + EPSILON) * GRID,
                math.ceil((x2 + c) / GRID - EPSILON) * GRID, math.ceil((y2 + c) / GRID - EPSILON) * GRID)

    @property
    def outer(self):
        x1, y1, x2, y2 = self.inner
        return x1 - self.width, y1 - self.width, x2 + self.width, y2 + self.width

    def bars(self):
        """The four sides: bottom and top across the full width, left and right between them."""
        x1, y1, x2, y2 = self.outer
        w = self.width
        return {
            "bottom": (x1, y1, x2, y1 + w),
            "top": (x1, y2 - w, x2, y2),
            "left": (x1, y1 + w, x1 + w, y2 - w),
            "right": (x2 - w, y1 + w, x2, y2 - w),
        }

    def draw(self, layout, cell):
        for rect in self.bars().values():
            SubstrateTie(rect, width=self.width).draw(layout, cell)
        return cell

    def pin(self, name="GND", side="left"):
        """A Metal1 pin over one side of the ring."""
        return Pin(name, layers.METAL1_PIN, layers.METAL1_TEXT, self.bars()[side])
