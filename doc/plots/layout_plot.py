#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUN_PATH = Path("results") / "asap7" / "agrrx" / "base" / "6_final.gds"
PIXELS = 800

# asap7 GDS layers of the routing metals from M3 up. The cells' M1 and the
# short M2 runs along the rows would cover every row at this scale.
LAYERS = [(30, "M3", "#d9534f"), (40, "M4", "#3c9d5d"), (50, "M5", "#e89b2f"),
          (60, "M6", "#8e5bb5"), (70, "M7", "#202020")]


def default_gds():
    """The routed layout of the flow bench in the last `make signoff`."""
    found = sorted((ROOT / "build" / "signoff" / "agrrx" / "spec" / "flow").glob(f"*/{RUN_PATH}"))
    if len(found) != 1:
        raise SystemExit(f"layout_plot: {len(found)} flow layouts under build/signoff/agrrx/spec/flow; "
                         "name the GDS as an argument")
    return found[0]


def main(gds=None, output=HERE / "layout.png"):
    gds = Path(gds) if gds else default_gds()
    if not gds.is_file():
        raise SystemExit(f"layout_plot: {gds} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for number, name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/0@1"
        properties.name = name
        properties.fill_color = properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    layout = view.active_cellview().layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty():
        raise SystemExit(f"layout_plot: {gds} holds an empty top cell")
    margin = 0.02 * max(box.width(), box.height())
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
    view.save_image_with_options(str(output), PIXELS, PIXELS, 1, 1, 1, db.DBox(), False)
    print(f"{output}: {gds}, top cell {top.name}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:])
