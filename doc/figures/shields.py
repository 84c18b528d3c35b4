# Ground shield patterns
# Run as: klayout -zz -r doc/figures/shields.py -rd folder=doc/figures

import os

import klayout.db as db
import klayout.lay as lay

from budrf.cells import folded_line_cell
from budrf.figures import show_layers
from budrf.primitives import new_layout

SHOWN = {(8, 0), (134, 0), (1, 0)}

# Draw the test cell over each pattern, and show Metal1, Activ and TopMetal2 in the kit's colours
for pattern in ("across", "along"):
    layout = new_layout()
    cell = folded_line_cell(layout, pattern=pattern)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, True)
    show_layers(view, SHOWN.__contains__)

    # Write the whole cell
    view.zoom_box(cell.dbbox().enlarged(4, 4))
    path = os.path.join(folder, f"shield_{pattern}.png")
    view.save_image(path, 500, 1400)
    print(f"figure: wrote {path}")
