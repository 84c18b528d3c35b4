"""Primitive cells"""

import dataclasses

import klayout.db as db

DBU = 0.001

# Statement of work, filter limits: core area at most 0.0284 mm2 without pads
CORE_AREA_LIMIT_UM2 = 28400.0


def um(value):
    """Database units from micrometres."""
    return int(round(value / DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(x1), um(y1), um(x2), um(y2))


@dataclasses.dataclass
class Pin:
    name: str
    layer: tuple
    text_layer: tuple
    rect: tuple  # x1, y1, x2, y2 in um


class Primitive:
    """A cell drawn from parameters, with its pins and its netlist line."""

    name = "primitive"

    def draw(self, layout):
        raise NotImplementedError

    def netlist(self, instance, nodes):
        raise NotImplementedError

    @property
    def pins(self):
        return getattr(self, "drawn_pins", [])

    def add_pins(self, layout, cell, pins=None):
        """Draw each pin's shape and text; pins found while drawing are kept as the primitive's."""
        if pins is not None:
            self.drawn_pins = pins
        for pin in self.pins:
            cell.shapes(layout.layer(*pin.layer)).insert(box(*pin.rect))
            x, y = (pin.rect[0] + pin.rect[2]) / 2, (pin.rect[1] + pin.rect[3]) / 2
            cell.shapes(layout.layer(*pin.text_layer)).insert(db.Text(pin.name, um(x), um(y)))


def spice_um(value):
    """A length in um as a SPICE value with the u suffix."""
    return f"{value:.3f}".rstrip("0").rstrip(".") + "u"


def new_layout():
    """An empty SG13G2 layout whose PCells come from the kit's SG13_dev library."""
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def kit_pcell(layout, name, parameters):
    """Instantiate a PCell of SG13_dev; parameters are strings as the kit expects ('2u')."""
    library = db.Library.library_by_name("SG13_dev")
    if library is None:
        raise RuntimeError("the SG13_dev library is not loaded: set KLAYOUT_PATH to the kit's klayout folder")
    cell_index = layout.add_pcell_variant(library, library.layout().pcell_id(name), parameters)
    return layout.cell(cell_index)


def outline_area_um2(cell):
    """The area of the bounding box of every drawn layer, as signoff measures it."""
    bbox = cell.dbbox()
    if bbox.empty():
        raise ValueError(f"cell {cell.name} draws nothing, so it has no outline")
    return bbox.width() * bbox.height()


def check_outline(cell, limit_um2=CORE_AREA_LIMIT_UM2):
    """Refuse a drawing whose bounding box is over the core area limit."""
    area = outline_area_um2(cell)
    if area > limit_um2:
        raise ValueError(f"cell {cell.name} measures {area:.1f} um2 over its bounding box, "
                         f"over the limit of {limit_um2:.0f} um2")
    return area
