"""layout_png: pictures of the drawn cells."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ("xo_core", "xo_varcap")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
# pixels across the longer side; about 50 kB a picture
WIDTH = 900
# the kit's fill and marker layers hide the devices: drawn layers of the front end and metals only
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (64, 18), (93, 44), (94, 20), (66, 44), (67, 44), (68, 44), (69, 44), (70, 44), (71, 44),
         (75, 20), (89, 44), (82, 64), (81, 4), (36, 0)}


def say(text):
    print(f"layout_png: {text}", flush=True)


def picture(cell):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"{cell}.png")
    if not os.path.isfile(gds):
        raise RuntimeError(f"{gds} is missing: run make layout first")
    if not os.path.isfile(LYP):
        raise RuntimeError(f"the kit's layer properties {LYP} are missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(LYP)
    top = view.cellview(index).layout().top_cell()
    if top is None or top.name != cell:
        raise RuntimeError(f"{gds}: the top cell is not {cell}")
    view.max_hier()
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    box = top.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(png, WIDTH, height)
    say(f"{png}: {box.width():.1f} x {box.height():.1f} um, {os.path.getsize(png) // 1024} kB")
    return box


def main():
    for cell in CELLS:
        picture(cell)


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as e:
        sys.exit(f"layout_png: {e}")
