# Layout pictures of the drawn cells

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

    # frame the cell with a small margin, at the cell's own aspect ratio
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"picture.py: wrote {png} ({os.path.getsize(png) // 1024} kB)")


def main(folder, out, cells):
    for cell in cells:
        gds = os.path.join(folder, f"{cell}.gds")
        if not os.path.isfile(gds):
            sys.exit(f"picture.py: {gds} is missing, run make layout first")
        picture(gds, os.path.join(out, f"{cell}_layout.png"))


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit("usage: picture.py GDS_FOLDER PNG_FOLDER CELL...")
    main(sys.argv[1], sys.argv[2], sys.argv[3:])
