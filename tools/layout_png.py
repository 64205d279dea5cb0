"""Draws each built layout as a small PNG for the README, with the kit's layer
colours: python tools/layout_png.py build/layout doc/img hp_tia hp_gain ...
Run by `make pictures` with the Python that has the klayout module."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 640


def draw(gds, png):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, min(900, int(WIDTH * box.height() / max(box.width(), 1e-3))))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.show_layout(layout, False)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), WIDTH, height)
    return box


def main(built, pictures, cells):
    if not LAYERS.is_file():
        raise SystemExit(f"layout_png: no layer properties at {LAYERS}")
    for cell in cells:
        gds = Path(built) / f"{cell}.gds"
        if not gds.is_file():
            raise SystemExit(f"layout_png: {gds} is missing; run make layout")
        box = draw(gds, Path(pictures) / f"layout_{cell}.png")
        print(f"{cell}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
