# ------------------------------------------------------------------
# plot_core.py
# Picture of the drawn core
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/thrum_core.gds"
    png = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/thrum_core.png")
    size = int(sys.argv[3]) if len(sys.argv) > 3 else 800
    window = [float(value) for value in sys.argv[4].split(",")] if len(sys.argv) > 4 else None

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()

    # no implants, wells' markers or label purposes: they hide the wiring
    hidden = {(93, 44), (94, 20), (125, 44), (95, 20), (235, 4)}
    cursor = view.begin_layers()
    while not cursor.at_end():
        node = cursor.current()
        node.visible = (node.source_layer, node.source_datatype) not in hidden and node.source_layer >= 0
        cursor.next()

    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    box = view.box()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), size, int(size * box.height() / box.width()))
    print(f"wrote {png}")


if __name__ == "__main__":
    main()
