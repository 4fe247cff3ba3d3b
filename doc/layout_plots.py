import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("mixer_switches", "follower_quad")
WIDTH = 1200  # pixels
HEIGHT_MIN = 300
HEIGHT_MAX = 1400

# Area markers and the boundary cover whole devices and hide the drawing under them.
HIDDEN_LAYERS = {81, 235}


def layer_properties():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        return None
    path = Path(kit) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    return path if path.is_file() else None


def render(gds, cell, target, properties):
    view = lay.LayoutView()
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        raise SystemExit(f"{gds}: no cell named {cell}")
    view.select_cell(top.cell_index(), index)

    # LAYERS
    if properties:
        view.load_layer_props(str(properties), True)
    else:
        view.add_missing_layers()
    used = {(info.layer, info.datatype) for info in layout.layer_infos()}
    for node in view.each_layer():
        layer = (node.source_layer, node.source_datatype)
        node.visible = layer in used and node.source_layer not in HIDDEN_LAYERS

    # VIEW SETTINGS
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "1.2")
    view.set_config("ruler-color", "#000000")

    # SCALE BAR AND FRAME
    cell_box = top.dbbox()
    scale = 10 if cell_box.width() < 150 else 50  # um
    margin = 0.03 * max(cell_box.width(), cell_box.height())
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(cell_box.left, cell_box.bottom - 1.5 * margin)
    ruler.p2 = db.DPoint(cell_box.left + scale, cell_box.bottom - 1.5 * margin)
    ruler.style = lay.Annotation.StyleRuler
    ruler.fmt = f"{scale} um"
    view.insert_annotation(ruler)
    box = cell_box.enlarged(margin, margin)
    box.bottom -= 1.5 * margin
    height = int(WIDTH * box.height() / box.width())
    height = min(max(height, HEIGHT_MIN), HEIGHT_MAX)
    view.zoom_box(box)
    view.save_image_with_options(str(target), WIDTH, height, 0, 1, 0, box, False)
    return cell_box


def main():
    parser = argparse.ArgumentParser(description="Render drawn cells from build/layout to doc/layout_CELL.png.")
    parser.add_argument("cells", nargs="*", help="cells to render (default: every drawn cell that is built)")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "layout")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args()

    if arguments.cells:
        missing = [cell for cell in arguments.cells if not (arguments.build / f"{cell}.gds").is_file()]
        if missing:
            raise SystemExit("no layout for " + ", ".join(missing) + f" in {arguments.build} (make layout)")
        cells = arguments.cells
    else:
        cells = [cell for cell in CELLS if (arguments.build / f"{cell}.gds").is_file()]
        if not cells:
            raise SystemExit(f"no drawn cell in {arguments.build} (make layout)")

    properties = layer_properties()
    if properties is None:
        print("note: no sky130A.lyp under $PDK_ROOT, default layer colours", file=sys.stderr)
    for cell in cells:
        target = arguments.out / f"layout_{cell}.png"
        box = render(arguments.build / f"{cell}.gds", cell, target, properties)
        print(f"{target}: {cell}, {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
