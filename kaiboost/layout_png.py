# ---------------------------------------------------------------------------
# layout_png.py   small pictures of the drawn blocks
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYERS = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
WIDTH = 640


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    box = view.active_cellview().cell.dbbox()
    height = max(120, min(640, round(WIDTH * box.height() / max(box.width(), 1e-9))))
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), WIDTH, height)


def main():
    cells = sys.argv[1:] or sorted(path.stem for path in (ROOT / "layout").glob("*.tcl"))
    for cell in cells:
        gds = ROOT / "build/layout" / f"{cell}.gds"
        if not gds.exists():
            print(f"layout_png: {gds} is missing; run make layout", file=sys.stderr)
            return 1
        png = ROOT / "doc" / f"layout_{cell}.png"
        picture(gds, png)
        print(f"layout_png: wrote {png.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
