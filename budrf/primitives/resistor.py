"""rppd bias resistor"""

import math

import klayout.db as db

from .. import layers
from . import DBU, Pin, Primitive, box, kit_pcell, spice_um
from .guard_ring import GuardRing
from .routing import vertical_lead

MODEL = "rppd"
CELL_NAME = "bias_resistor"
PORTS = ("PLUS", "MINUS", "GND")
GRID = 0.005

# Sheet and head resistance of the PCell's defaults (Rspec, Rzspec)
SHEET_OHM = 260.0
HEAD_OHM_M = 35e-6

# Widen the body twice, because the rppd subcircuit adds 6 nm to w and the r3_cmc card's xw adds 6 nm more
WIDTH_BIAS_UM = 0.012


def segment_ohm(w, l):
    """One straight rppd: its body plus a head at each end."""
    return SHEET_OHM * l / (w + WIDTH_BIAS_UM) + 2 * HEAD_OHM_M / (w * 1e-6)


class BiasResistor(Primitive):
    """Equal rppd segments in series, each its own PCell instance, joined head to head on Metal1.

    The segments stand side by side and are joined alternately at the top and at the bottom. PLUS and MINUS
    leave on Metal2 past a guard ring, and GND is the ring.
    """

    name = CELL_NAME

    def __init__(self, resistance=2000.0, unit=500.0, w=1.0, gap=1.0, ring_width=1.0, lead_width=0.8,
                 via_zone=1.2, pin_length=1.5):
        self.resistance = resistance
        self.unit = unit
        self.w = w
        self.gap = gap
        self.ring_width = ring_width
        self.lead_width = lead_width
        self.via_zone = via_zone
        self.pin_length = pin_length
        self.check()

    def check(self):
        if self.resistance <= 0 or self.unit <= 0:
            raise ValueError("the resistance and the unit must be positive")
        if self.w < 0.5:
            raise ValueError(f"w = {self.w} um is below the PCell's minimum of 0.5 um")
        if self.l < 0.5:
            raise ValueError(f"a segment of {self.resistance / self.segments:.1f} ohm needs l = {self.l} um, "
                             "below the PCell's minimum of 0.5 um")
        return self

    @property
    def segments(self):
        return max(1, math.ceil(self.resistance / self.unit - 1e-9))

    @property
    def l(self):
        """Segment length on the drawing grid, from the segment's share of the value."""
        share = self.resistance / self.segments
        body = share - 2 * HEAD_OHM_M / (self.w * 1e-6)
        return round(body * (self.w + WIDTH_BIAS_UM) / SHEET_OHM / GRID) * GRID

    @property
    def drawn_ohm(self):
        return self.segments * segment_ohm(self.w, self.l)

    @property
    def device_parameters(self):
        return {"w": spice_um(self.w), "l": spice_um(self.l), "b": 0}

    def draw(self, layout, cell=None):
        cell = cell or layout.create_cell(self.name)
        device = kit_pcell(layout, MODEL, self.device_parameters)
        pitch = self.w + self.gap
        for index in range(self.segments):
            cell.insert(db.CellInstArray(device.cell_index(), db.Trans(round(index * pitch / DBU), 0)))

        # Find the heads' Metal1 from the drawn PCell
        metal1 = sorted(db.Region(device.begin_shapes_rec(layout.layer(*layers.METAL1))).each(),
                        key=lambda polygon: polygon.bbox().center().y)
        if len(metal1) != 2:
            raise RuntimeError(f"expected two Metal1 heads in the rppd PCell, found {len(metal1)}")
        bottom_head, top_head = ([edge * DBU for edge in (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)]
                                 for p in metal1)

        # Join the heads alternately at the top and the bottom
        shapes = cell.shapes(layout.layer(*layers.METAL1))
        for index in range(self.segments - 1):
            head = top_head if index % 2 == 0 else bottom_head
            x1 = index * pitch + head[0]
            x2 = (index + 1) * pitch + head[2]
            shapes.insert(box(x1, head[1], x2, head[3]))

        # Ring round the segments and the Via1 zones
        outline = device.dbbox()
        left, right = outline.left, (self.segments - 1) * pitch + outline.right
        ring = GuardRing((left, outline.bottom - self.via_zone, right, outline.top + self.via_zone),
                         width=self.ring_width, clearance=0.5)
        ring.draw(layout, cell)
        _, outer_bottom, _, outer_top = ring.outer

        # Leads out past the ring
        last_at_top = self.segments % 2 == 0
        pins = []
        ends = (("PLUS", 0, False), ("MINUS", self.segments - 1, not last_at_top))
        half = self.lead_width / 2
        for name, index, at_top in ends:
            x = index * pitch + self.w / 2
            if at_top:
                end = outer_top + 0.5 + self.pin_length
                vertical_lead(layout, cell, x, top_head[1], outline.top + self.via_zone / 2, end, self.lead_width)
                rect = (x - half, end - self.pin_length, x + half, end)
            else:
                end = outer_bottom - 0.5 - self.pin_length
                vertical_lead(layout, cell, x, bottom_head[3], outline.bottom - self.via_zone / 2, end,
                              self.lead_width)
                rect = (x - half, end, x + half, end + self.pin_length)
            pins.append(Pin(name, layers.METAL2_PIN, layers.METAL2_TEXT, rect))
        pins.append(ring.pin("GND", "left"))
        self.add_pins(layout, cell, pins)
        return cell

    def netlist(self):
        """The resistor's subcircuit, one rppd instance a segment, in series from PLUS to MINUS."""
        nodes = ["PLUS"] + [f"n{index}" for index in range(1, self.segments)] + ["MINUS"]
        lines = [f".subckt {self.name} {' '.join(PORTS)}"]
        for index in range(self.segments):
            lines.append(f"XR{index + 1} {nodes[index]} {nodes[index + 1]} GND {MODEL} "
                         f"w={spice_um(self.w)} l={spice_um(self.l)} b=0 m=1")
        lines.append(f".ends {self.name}")
        return lines


def schematic_netlist():
    return "\n".join(["* bias_resistor schematic, written by budrf.primitives.resistor", *BiasResistor().netlist(), ""])
