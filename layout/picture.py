# Generates doc/lna_layout.png and doc/detector_layout.png from the drawn core

import os
import sys

import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
LAYER_PROPERTIES = os.path.join(KIT, "tech", "sg13g2.lyp")
WIDTH = 900


def picture(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"picture.py: wrote {png} ({os.path.getsize(png) // 1024} kB)")


def main(folder, out):
    for cell in ("lna", "detector"):
        gds = os.path.join(folder, f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"picture.py: {gds} is missing, run make layout first")
        picture(gds, os.path.join(out, f"{cell}_layout.png"))


if __name__ == "__main__":
    main(*(sys.argv[1:3] if len(sys.argv) > 2 else ("build/layout", "doc")))
