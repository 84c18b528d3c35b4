# Folded strip-line drawing
# Run as: klayout -zz -r doc/figures/folded_line.py -rd gds=build/gds/folded_line.gds -rd folder=doc/figures

import os

import klayout.db as db
import klayout.lay as lay

from budrf.primitives.folded_line import TABLE_I, FoldedLine

SHOWN = {(134, 0), (126, 0), (133, 0)}


def ruler(view, p1, p2, text, outside=False):
    """Add a dimension ruler between two points in um, labelled with the dimension's name."""
    annotation = lay.Annotation()
    annotation.p1 = db.DPoint(*p1)
    annotation.p2 = db.DPoint(*p2)
    annotation.fmt = text
    annotation.style = lay.Annotation.StyleArrowBoth
    annotation.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(annotation)


# Open the cell with the kit's layer colours on white
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    iterator.next()

# Mark the lengths on the whole strip
line = FoldedLine(TABLE_I)
d = TABLE_I
top = line.top
(inner_low, inner_high), (middle_low, middle_high), (outer_low, outer_high) = line.bars()
ruler(view, (-(d.Wc + d.Wa / 2), inner_high), (-(d.Wc + d.Wa / 2), top), "La")
ruler(view, (d.Wd + d.Wf / 2, middle_high), (d.Wd + d.Wf / 2, top), "Lb")
ruler(view, (-(d.We + d.Wb / 2), outer_high), (-(d.We + d.Wb / 2), top), "Lc")
view.zoom_box(db.DBox(-45, outer_low - 6, 45, top + 16))
path = os.path.join(folder, "folded_line.png")
view.save_image(path, 500, 1400)
print(f"figure: wrote {path}")

# Mark the widths, gaps and offsets on a close-up of the right arms
view.clear_annotations()
y = 180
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
