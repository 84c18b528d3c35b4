# Filter drawing
# Run as: KLAYOUT_PYTHONPATH=. klayout -zz -r doc/figures/filter.py -rd gds=build/gds/filter.gds -rd out=doc/figures/filter.png

import klayout.lay as lay

from budrf.figures import show_layers

HIDDEN = {(63, 0), (27, 25), (134, 25), (27, 2), (134, 2)}

# Load the layout in the kit's colours, every level of hierarchy shown
view = lay.LayoutView()
view.load_layout(gds, True)
show_layers(view, lambda layer: layer not in HIDDEN)

# Write the picture
view.zoom_fit()
view.save_image(out, 700, 1500)
print(f"figures: wrote {out}")
