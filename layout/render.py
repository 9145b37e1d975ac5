import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawing layers only, so that the pictures show devices and wiring rather than markers
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (93, 44), (94, 20), (66, 44), (67, 44), (68, 44)}


def render(gds, png, width=640):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    properties = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(str(properties))
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = view.cellview(index).cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(str(png), width, height)


def main():
    for cell in sys.argv[1:]:
        render(Path("build/layout") / f"{cell}.gds", Path("doc") / f"{cell}_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
