import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("tick_latch", "tick_inject")
PIXELS = 800

# LAYER COLOURS
# diffusion, poly, li1, metal 1 to 4 and capm; everything else hidden
COLOURS = {
    (64, 20): 0xd8d8ff,
    (65, 20): 0x00aa00,
    (66, 20): 0xff0000,
    (67, 20): 0x996633,
    (68, 20): 0x3366ff,
    (69, 20): 0xff66cc,
    (70, 20): 0x00cccc,
    (71, 20): 0xffaa00,
    (89, 44): 0x8a2be2,
}


def picture(gds, png):
    if not gds.is_file():
        raise FileNotFoundError(f"no layout {gds}; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), 0)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        colour = COLOURS.get((properties.source_layer, properties.source_datatype))
        properties.visible = colour is not None
        if colour is not None:
            properties.fill_color = colour
            properties.frame_color = colour
            properties.dither_pattern = 2
        view.set_layer_properties(layer, properties)
        layer.next()
    view.zoom_fit()
    view.save_image(str(png), PIXELS, PIXELS)


def main():
    for block in BLOCKS:
        picture(ROOT / "build/gds" / f"{block}.gds", ROOT / "doc" / f"{block}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
