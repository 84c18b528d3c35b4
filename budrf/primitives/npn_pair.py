"""Matched npn13G2 pair"""

import dataclasses

import klayout.db as db

from .. import layers
from . import DBU, Pin, Primitive, box, kit_pcell
from .guard_ring import GuardRing
from .routing import vertical_lead

MODEL = "npn13G2"
CELL_NAME = "npn_pair"
PORTS = ("C1", "C2", "B1", "B2", "E", "GND")


@dataclasses.dataclass(frozen=True)
class Device:
    """Where the kit's npn13G2 PCell puts its terminals and its substrate ring, about its own origin."""

    collector: tuple
    base: tuple
    emitter: tuple
    outline: tuple
    activ: tuple
    ring_bar: float

    @property
    def pitch(self):
        """The spacing at which two devices share one bar of their substrate rings."""
        x1, _, x2, _ = self.activ
        return (x2 - x1) - self.ring_bar


def _rect(region):
    bbox = region.bbox()
    return bbox.left * DBU, bbox.bottom * DBU, bbox.right * DBU, bbox.top * DBU


def read_device(layout, device):
    """Find the terminals and the ring of a drawn npn13G2 variant from its shapes."""
    def region(layer):
        return db.Region(device.begin_shapes_rec(layout.layer(*layer)))

    metal1 = sorted(region(layers.METAL1).each(), key=lambda polygon: polygon.bbox().center().y)
    if len(metal1) != 3:
        raise RuntimeError(f"expected three Metal1 shapes in the npn13G2 PCell, found {len(metal1)}")
    base, _, collector = (_rect(db.Region(polygon)) for polygon in metal1)
    emitter = _rect(region(layers.METAL2))
    outline = _rect(region(layers.PSD))

    # Measure the substrate ring's bar on the left, level with the emitter
    activ = region(layers.ACTIV)
    x1, _, x2, _ = _rect(activ)
    probe = db.Region(box(x1 - 1, -DBU, (x1 + x2) / 2, DBU))
    bar = _rect(activ & probe)
    return Device(collector, base, emitter, outline, (x1, 0, x2, 0), bar[2] - bar[0])


class NpnPair(Primitive):
    """Two npn13G2 mirrored about x = 0, a dummy beyond each, and one guard ring round the row.

    From left to right the row holds a dummy, Q1, Q2 and a dummy, and neighbours share one bar of their
    substrate rings. The collectors leave upwards and the bases downwards on Metal1, turn to Metal2 before
    the guard ring and end in pins outside it. The emitters are joined on Metal2 and leave upwards on the
    axis. Each dummy has its collector, base and emitter joined on Metal1 to the guard ring.
    """

    name = CELL_NAME

    def __init__(self, emitter_count=1, ring_width=1.0, lead_width=0.8, via_zone=1.0, pin_length=1.5):
        self.emitter_count = emitter_count
        self.ring_width = ring_width
        self.lead_width = lead_width
        self.via_zone = via_zone
        self.pin_length = pin_length
        if emitter_count != 1:
            raise ValueError("the pair is drawn with one emitter stripe (Nx = 1) a device")

    @property
    def device_parameters(self):
        return {"Nx": self.emitter_count}

    def draw(self, layout, cell=None):
        cell = cell or layout.create_cell(self.name)
        device = kit_pcell(layout, MODEL, self.device_parameters)
        shape = read_device(layout, device)
        pitch = shape.pitch
        centres = {"D1": -1.5 * pitch, "Q1": -0.5 * pitch, "Q2": 0.5 * pitch, "D2": 1.5 * pitch}

        # Place the row, mirroring the right half
        for name, x in centres.items():
            mirror = x > 0
            orientation = db.Trans.M90 if mirror else db.Trans.R0
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(orientation, round(x / DBU), 0)))

        # Ring round the row and the Via1 zones above and below it
        _, bottom, _, top = shape.outline
        left = centres["D1"] + shape.outline[0]
        right = centres["D2"] + shape.outline[2]
        ring = GuardRing((left, bottom - self.via_zone, right, top + self.via_zone), width=self.ring_width,
                         clearance=0.5)
        ring.draw(layout, cell)
        _, outer_bottom, _, outer_top = ring.outer

        # Collectors up and bases down
        pins = []
        turn_top = top + self.via_zone / 2
        turn_bottom = bottom - self.via_zone / 2
        for index, name in ((1, "Q1"), (2, "Q2")):
            x = centres[name]
            end_top, end_bottom = outer_top + 0.5 + self.pin_length, outer_bottom - 0.5 - self.pin_length
            vertical_lead(layout, cell, x, shape.collector[1], turn_top, end_top, self.lead_width)
            vertical_lead(layout, cell, x, shape.base[3], turn_bottom, end_bottom, self.lead_width)
            half = self.lead_width / 2
            pins.append(Pin(f"C{index}", layers.METAL2_PIN, layers.METAL2_TEXT,
                            (x - half, end_top - self.pin_length, x + half, end_top)))
            pins.append(Pin(f"B{index}", layers.METAL2_PIN, layers.METAL2_TEXT,
                            (x - half, end_bottom, x + half, end_bottom + self.pin_length)))

        # Emitters joined, and out on the axis
        e_bottom, e_top = -self.lead_width / 2, self.lead_width / 2
        metal2 = cell.shapes(layout.layer(*layers.METAL2))
        metal2.insert(box(centres["Q1"], e_bottom, centres["Q2"], e_top))
        end_top = outer_top + 0.5 + self.pin_length
        metal2.insert(box(-self.lead_width / 2, e_bottom, self.lead_width / 2, end_top))
        pins.append(Pin("E", layers.METAL2_PIN, layers.METAL2_TEXT,
                        (-self.lead_width / 2, end_top - self.pin_length, self.lead_width / 2, end_top)))

        # Dummies shorted to the ring
        metal1 = cell.shapes(layout.layer(*layers.METAL1))
        ring_left, _, ring_right, _ = ring.inner
        for name, ring_edge in (("D1", ring_left - self.ring_width / 2), ("D2", ring_right + self.ring_width / 2)):
            x = centres[name]
            x1, x2 = x + shape.base[0], x + shape.base[2]
            metal1.insert(box(x1, shape.base[1], x2, shape.collector[3]))
            metal1.insert(box(min(ring_edge, x), -self.lead_width / 2, max(ring_edge, x), self.lead_width / 2))

        pins.append(ring.pin("GND", "left"))
        self.add_pins(layout, cell, pins)
        return cell

    def netlist(self):
        """The pair's subcircuit: Q1 and Q2, and the dummies with every terminal on GND."""
        device = f"{MODEL} Nx={self.emitter_count}"
        return [
            f".subckt {self.name} {' '.join(PORTS)}",
            f"XQ1 C1 B1 E GND {device}",
            f"XQ2 C2 B2 E GND {device}",
            f"XD1 GND GND GND GND {device}",
            f"XD2 GND GND GND GND {device}",
            f".ends {self.name}",
        ]


def schematic_netlist():
    return "\n".join(["* npn_pair schematic, written by budrf.primitives.npn_pair", *NpnPair().netlist(), ""])
