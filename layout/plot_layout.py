# JUJAM core layout picture

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "jujam_core.gds")
PICTURE = os.path.join(ROOT, "doc", "jujam_core_layout.png")
WIDTH = 1400


def main():
    # read the layout
    if not os.path.exists(GDS):
        print(f"error: {GDS} is missing; run python3 layout/jujam_core.py first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)

    # colour the layers from the kit's layer properties, where the kit is here
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        print(f"note: {properties} not found, default colours")
    view.max_hier()
    view.zoom_fit()

    # write the picture at the core's aspect ratio
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()) + 40)
    view.save_image(PICTURE, WIDTH, height)
    print(f"wrote {PICTURE} ({os.path.getsize(PICTURE) / 1000:.0f} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
