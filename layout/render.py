#!/usr/bin/env python3
# Neuron floorplan picture

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))
from floorplan import PLACEMENT  # noqa: E402

SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
SIZE = (900, 1200)


def main():
    folder = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    picture = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

    # Place every cell where the floorplan puts it
    layout = db.Layout()
    top = layout.create_cell("hutin")
    for name, (x, y, flipped) in PLACEMENT.items():
        part = db.Layout()
        part.read(str(folder / f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        rotation = db.DTrans.M0 if flipped else db.DTrans.R0
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, x, y)))
        box = cell.dbbox()
        print(f"placed {name}, {box.width():.1f} by {box.height():.1f} um, at ({x:.1f}, {y:.1f})")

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
