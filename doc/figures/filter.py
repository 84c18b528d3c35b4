# Filter drawing
# Run as: klayout -zz -r doc/figures/filter.py -rd gds=build/gds/filter.gds -rd out=doc/figures/filter.png

import os

import klayout.lay as lay

HIDDEN = {(63, 0), (27, 25), (134, 25), (27, 2), (134, 2)}

# Load the layout in the kit's colours, every level of hierarchy shown
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) not in HIDDEN
    iterator.next()

# Write the picture
view.zoom_fit()
view.save_image(out, 700, 1500)
print(f"figures: wrote {out}")
