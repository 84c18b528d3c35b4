# Folded strip-line drawing
# Run as: klayout -zz -r doc/figures/folded_line.py -rd gds=build/gds/folded_line.gds -rd folder=doc/figures

import os

import klayout.db as db
import klayout.lay as lay

from budrf.figures import show_layers
from budrf.primitives import new_layout
from budrf.primitives.folded_line import TABLE_I, TABLE_III, FoldedLine, MirroredLine, NestedLine

SHOWN = {(134, 0), (126, 0), (133, 0)}


def ruler(view, p1, p2, text):
    """Add a dimension ruler between two points in um, labelled with the dimension's name."""
    annotation = lay.Annotation()
    annotation.p1 = db.DPoint(*p1)
    annotation.p2 = db.DPoint(*p2)
    annotation.fmt = text
    annotation.style = lay.Annotation.StyleArrowBoth
    annotation.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(annotation)


def show(view):
    """Show the top metals and TopVia2 only, in the kit's colours."""
    show_layers(view, SHOWN.__contains__)


def length_rulers(line):
    """The rulers of La, Lb and Lc in a reading, as (start, end, name) in um; none for the nested reading."""
    d = line.dimensions
    inner, middle, outer = d.Wc + d.Wa / 2, d.Wd + d.Wf / 2, d.We + d.Wb / 2
    if line.reading == "half_turn":
        low = -line.half_height
        return [((-inner, d.La / 2), (-inner, -d.La / 2), "La"), ((middle, low), (middle, low + d.Lb), "Lb"),
                ((-outer, low), (-outer, line.top), "Lc")]
    if line.reading == "mirrored":
        return [((-inner, 0), (-inner, -d.La), "La"), ((-middle, 0), (-middle, -d.Lb), "Lb"),
                ((-outer, line.top), (-outer, -d.Lb), "Lc")]
    return []


def strip_view(line):
    """A view of a strip drawn in memory, for the readings and tables that the built cell does not show."""
    layout = new_layout()
    line.draw(layout)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, True)
    show(view)
    return view, layout


# Open the cell with the kit's layer colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
show(view)

# Mark the lengths on the whole strip of the chosen reading
line = FoldedLine()
d = line.dimensions
x1, bottom, x2, top = line.extent
for start, end, name in length_rulers(line):
    ruler(view, start, end, name)
view.zoom_box(db.DBox(x1 - 11, bottom - 16, x2 + 11, top + 16))
path = os.path.join(folder, "folded_line.png")
view.save_image(path, 500, 1400)
print(f"figure: wrote {path}")

# Mark the widths, gaps and offsets on a close-up of the right arms, below the centre bar
view.clear_annotations()
y = -60
ruler(view, (0, y), (d.Wc, y), "Wc")
ruler(view, (0, y - 8), (d.Wd, y - 8), "Wd")
ruler(view, (0, y - 16), (d.We, y - 16), "We")
ruler(view, (d.Wc, y + 10), (d.Wc + d.Wa, y + 10), "Wa")
ruler(view, (d.Wd, y + 18), (d.Wd + d.Wf, y + 18), "Wf")
ruler(view, (d.We, y + 26), (d.We + d.Wb, y + 26), "Wb")
ruler(view, (d.Wc + d.Wa, y + 34), (d.Wd, y + 34), "Wg")
ruler(view, (d.Wd + d.Wf, y + 34), (d.We, y + 34), "Wg")
view.zoom_box(db.DBox(-2, y - 24, 38, y + 42))
path = os.path.join(folder, "folded_line_widths.png")
view.save_image(path, 800, 1300)
print(f"figure: wrote {path}")

# Draw the filter's strip (Table III) in the chosen reading, and Table I in the mirrored and nested readings
for line, name in ((FoldedLine(TABLE_III), "folded_line_table3.png"), (MirroredLine(TABLE_I), "folded_line_mirrored.png"),
                   (NestedLine(TABLE_I), "folded_line_nested.png")):
    other, layout = strip_view(line)
    x1, bottom, x2, top = line.extent
    for start, end, text in length_rulers(line):
        ruler(other, start, end, text)
    other.zoom_box(db.DBox(x1 - 11, bottom - 16, x2 + 11, top + 16))
    path = os.path.join(folder, name)
    other.save_image(path, 500, 1400)
    print(f"figure: wrote {path}")
