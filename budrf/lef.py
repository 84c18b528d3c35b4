"""LEF abstract of a drawn block"""

import argparse
import pathlib
import sys

import klayout.db as db

from . import layers

# Name each metal with its GDS layer
METALS = [
    ("Metal1", layers.METAL1[0]),
    ("Metal2", layers.METAL2[0]),
    ("Metal3", layers.METAL3[0]),
    ("Metal4", layers.METAL4[0]),
    ("Metal5", layers.METAL5[0]),
    ("TopMetal1", layers.TOPMETAL1[0]),
    ("TopMetal2", layers.TOPMETAL2[0]),
]
DRAWING = 0
PIN = 2
LABEL = 25

# Give direction and use by pin name
USES = {
    "IN": ("INPUT", "SIGNAL"),
    "OUT": ("OUTPUT", "SIGNAL"),
    "GND": ("INOUT", "GROUND"),
}
OTHER_USE = ("INOUT", "SIGNAL")


class LefError(Exception):
    pass


def read_cell(path, name=None):
    """The layout of a GDS and its named cell, or its single top cell."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LefError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines() or ["no reason given"]
        raise LefError(f"{path}: cannot read: {reason[0]}") from error
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise LefError(f"{path}: has no cell {name}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LefError(f"{path}: has {len(tops)} top cells, not one; name one with --cell")
    return layout, tops[0]


def to_nm(layout, value):
    """A coordinate in nm, which must lie on the 1 nm grid that the LEF's three decimals hold."""
    nm = value * layout.dbu * 1000
    if abs(nm - round(nm)) > 1e-6:
        raise LefError(f"coordinate {value * layout.dbu} um is off the 1 nm grid")
    return round(nm)


def um(nm):
    return f"{nm / 1000:.3f}"


def pins(layout, cell):
    """Pin shapes of a cell by name and metal, each labelled in the cell itself."""
    found = {}
    for metal, number in METALS:
        shapes = db.Region(cell.shapes(layout.layer(number, PIN))).merged()
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING)))
        pieces = list(shapes.each())
        names = [set() for _ in pieces]

        # Match each label with the pin shape under it
        labels = db.Texts(cell.shapes(layout.layer(number, LABEL)))
        for text in sorted(labels.each(), key=lambda text: (text.string, text.x, text.y)):
            point = db.Point(text.x, text.y)
            under = [index for index, piece in enumerate(pieces) if piece.inside(point)]
            if not under:
                raise LefError(f"label {text.string} on {metal} at ({text.x * layout.dbu:.3f}, "
                               f"{text.y * layout.dbu:.3f}) has no pin shape under it")
            for index in under:
                names[index].add(text.string)

        # Refuse a pin shape with no name, two names, or metal missing under it
        for piece, labelled in zip(pieces, names):
            box = piece.bbox().to_dtype(layout.dbu)
            if not labelled:
                raise LefError(f"pin shape on {metal} at {box} has no label")
            if len(labelled) > 1:
                raise LefError(f"pin shape on {metal} at {box} has labels {' and '.join(sorted(labelled))}")
            if not (db.Region(piece) - drawn).is_empty():
                raise LefError(f"pin {next(iter(labelled))} on {metal} at {box} is not wholly on drawn metal")
            region = found.setdefault(next(iter(labelled)), {}).setdefault(metal, db.Region())
            region.insert(piece)
    if not found:
        raise LefError(f"cell {cell.name} has no pins")
    return found


def obstructions(layout, cell, found):
    """Drawn metal of a cell, with every pin shape of its layer taken out, by metal."""
    result = {}
    for metal, number in METALS:
        drawn = db.Region(cell.begin_shapes_rec(layout.layer(number, DRAWING))).merged()
        for shapes in found.values():
            if metal in shapes:
                drawn -= shapes[metal]
        if not drawn.is_empty():
            result[metal] = drawn
    return result


def geometry(layout, region, indent):
    """RECT and POLYGON lines of a region cut into trapezoids, in a fixed order."""
    shapes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        points = [(to_nm(layout, point.x), to_nm(layout, point.y)) for point in polygon.each_point_hull()]
        if polygon.is_box():
            left, bottom = min(points)
            right, top = max(points)
            shapes.append(((bottom, left), f"RECT {um(left)} {um(bottom)} {um(right)} {um(top)} ;"))
        else:
            start = points.index(min(points, key=lambda point: (point[1], point[0])))
            points = points[start:] + points[:start]
            shapes.append(((points[0][1], points[0][0]),
                           f"POLYGON {' '.join(f'{um(x)} {um(y)}' for x, y in points)} ;"))
    return [indent + line for _, line in sorted(shapes)]


def abstract(path, name=None):
    """The LEF text of a cell in a GDS."""
    layout, cell = read_cell(path, name)
    found = pins(layout, cell)
    blocked = obstructions(layout, cell, found)
    box = cell.bbox()
    left, bottom = to_nm(layout, box.left), to_nm(layout, box.bottom)
    width, height = to_nm(layout, box.right) - left, to_nm(layout, box.top) - bottom

    # Keep the shapes in the cell's own coordinates and move the lower left corner to zero with ORIGIN, which is
    # how signoff's lef check places a block whose bounding box has negative corners
    lines = [
        f"# Generated by python -m budrf.lef from {path}",
        "# Do not edit it by hand: write it again from the layout",
        "",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  ORIGIN {um(-left)} {um(-bottom)} ;",
        f"  FOREIGN {cell.name} 0.000 0.000 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
    ]

    # List each pin on its metals
    for pin in sorted(found):
        direction, use = USES.get(pin, OTHER_USE)
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for metal, _ in METALS:
            if metal in found[pin]:
                lines.append(f"      LAYER {metal} ;")
                lines += geometry(layout, found[pin][metal], "        ")
        lines += ["    END", f"  END {pin}"]

    # Block every other metal
    if blocked:
        lines.append("  OBS")
        for metal, _ in METALS:
            if metal in blocked:
                lines.append(f"    LAYER {metal} ;")
                lines += geometry(layout, blocked[metal], "      ")
        lines.append("  END")

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(path, out, name=None):
    """Write the LEF of a cell in a GDS, and nothing where it can't be made."""
    text = abstract(path, name)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m budrf.lef", description=__doc__)
    parser.add_argument("gds", help="GDS of the block")
    parser.add_argument("out", help="LEF file to write")
    parser.add_argument("--cell", help="cell to write (default: the single top cell)")
    arguments = parser.parse_args(argv)

    try:
        text = write(arguments.gds, arguments.out, arguments.cell)
    except LefError as error:
        print(f"lef: {error}", file=sys.stderr)
        return 1
    print(f"lef: wrote {arguments.out} with {text.count('  PIN ')} pins and {text.count('RECT ')} rectangles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
