# Layout picture of ds_core

import os
import sys
from pathlib import Path

import klayout.lay as lay

GDS = Path("build/layout/ds_core.gds")
PICTURE = Path("doc/ds_core_layout.png")
PROPERTIES = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers shown, in GDS layer/datatype
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20", "89/44"}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else GDS
    picture = Path(argv[2]) if len(argv) > 2 else PICTURE
    if not gds.exists():
        print(f"plot_layout: {gds} is missing, run make layout first", file=sys.stderr)
        return 1

    # load the cell with the kit's colours
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.max_hier()

    # hide the layers that only clutter the picture
    for node in view.each_layer():
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.bbox()
    width = 900
    view.save_image(str(picture), width, round(width * box.height() / box.width()) + 20)
    print(f"plot_layout: wrote {picture}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
