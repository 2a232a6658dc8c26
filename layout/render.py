#!/usr/bin/env python3
# Layout picture of the OTA and the CMFB

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("ota", "cmfb")
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
SIZE = (1000, 900)


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    picture = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # Place both cells side by side, bottoms aligned
    layout = db.Layout()
    top = layout.create_cell("ota_cmfb")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 6.0
        print(f"placed {name}, {box.width():.1f} by {box.height():.1f} um")

    # Draw the main layers only, so that the cut arrays do not swamp the picture
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.load_layer_props(str(kit))
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()
    picture.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(picture), *SIZE)
    print(f"wrote {picture} from cellview {index}, {picture.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
