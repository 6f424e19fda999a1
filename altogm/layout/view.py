from pathlib import Path

import klayout.lay as klay

from altogm import kit

PIXELS = 1200


def write_png(gds, png, pixels=PIXELS):
    """A picture of a layout, coloured by the kit's KLayout layer properties."""
    gds, png = Path(gds), Path(png)
    properties = kit.layer_properties()
    view = klay.LayoutView()
    view.load_layout(str(gds), 0)
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), pixels, pixels)
    return png
