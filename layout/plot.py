# ----------------------------------------------------------------------------
# plot.py  generates the PNG picture of the pa_core layout
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
WIDTH = 900

# drawn layers only: the kit's markers and texts would hide the devices
SHOWN = {(1, 0), (5, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0), (134, 0)}


def main(arguments):
    source = Path(arguments[1]) if len(arguments) > 1 else ROOT / "build" / "layout" / "pa_core.gds"
    target = Path(arguments[2]) if len(arguments) > 2 else ROOT / "doc" / "pa_core_layout.png"

    # The PCells are flattened, because a view without the kit's library shows their cells empty.
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(-1, True)

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(str(PROPERTIES))
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()

    box = top.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(target), WIDTH, height, 0, 0, 0, box, False)
    print(f"{target}: {WIDTH} by {height} pixels, {target.stat().st_size // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
