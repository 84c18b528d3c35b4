"""Leads from Metal1 to Metal2"""

from .. import layers
from ..kitrules import rule
from . import box

PAD_ENCLOSURE = 0.1


def via1_pad(layout, cell, x, y, width):
    """A square of Metal1 and Metal2 centred on (x, y), joined by as many Via1 cuts as fit in each direction."""
    size, space = rule("V1_a"), rule("V1_b")
    count = int((width - 2 * PAD_ENCLOSURE + space) // (size + space))
    if count < 1:
        raise ValueError(f"no Via1 fits in a pad {width} um wide")
    half = width / 2
    for layer in (layers.METAL1, layers.METAL2):
        cell.shapes(layout.layer(*layer)).insert(box(x - half, y - half, x + half, y + half))
    span = count * size + (count - 1) * space
    start_x, start_y = x - span / 2, y - span / 2
    shapes = cell.shapes(layout.layer(*layers.VIA1))
    for column in range(count):
        for row in range(count):
            left = start_x + column * (size + space)
            bottom = start_y + row * (size + space)
            shapes.insert(box(left, bottom, left + size, bottom + size))
    return x - half, y - half, x + half, y + half


def vertical_lead(layout, cell, x, start, turn, end, width):
    """Metal1 from `start` to a Via1 pad at `turn`, then Metal2 on to `end`, all centred on x."""
    half = width / 2
    pad = via1_pad(layout, cell, x, turn, width)
    low, high = sorted((start, turn))
    cell.shapes(layout.layer(*layers.METAL1)).insert(box(x - half, low, x + half, high))
    low, high = sorted((turn, end))
    cell.shapes(layout.layer(*layers.METAL2)).insert(box(x - half, low, x + half, high))
    return pad
