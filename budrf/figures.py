"""Layout pictures"""

import os

import klayout.lay as lay


def show_layers(view, visible):
    """Give a view the kit's layer colours and every level of hierarchy, and show the layers that visible accepts.

    visible takes a layer and datatype pair. KLAYOUT_PATH must name the kit's KLayout folder.
    """
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    iterator = view.begin_layers()
    while not iterator.at_end():
        properties = iterator.current()
        properties.visible = visible((properties.source_layer, properties.source_datatype))
        iterator.next()
