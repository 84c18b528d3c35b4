# Pictures of the driver's primitive cells
# Run as: klayout -zz -r doc/figures/driver_cells.py -rd folder=build/gds -rd out=doc/figures

import os

import klayout.lay as lay

for name, width, height in (("npn_pair", 900, 560), ("bias_resistor", 600, 600)):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(os.path.join(folder, f"{name}.gds"), True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    path = os.path.join(out, f"{name}.png")
    view.save_image(path, width, height)
    print(f"figure: wrote {path}")
