# JUJAM layout pictures

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# layout, picture and width in pixels
PICTURES = [
    ("jujam_core", "jujam_core_layout.png", 1400),
    ("jujam_mixer", "jujam_mixer_layout.png", 700),
]


def draw(name, picture, width):
    # read the layout
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")
    if not os.path.exists(gds):
        print(f"error: {gds} is missing; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)

    # colour the layers from the kit's layer properties, where the kit is here
    properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    else:
        print(f"note: {properties} not found, default colours")
    view.max_hier()
    view.zoom_fit()

    # write the picture at the layout's aspect ratio
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    path = os.path.join(ROOT, "doc", picture)
    view.save_image(path, width, height)
    print(f"wrote {path} ({os.path.getsize(path) / 1000:.0f} kB)")
    return 0


def main():
    for name, picture, width in PICTURES:
        if draw(name, picture, width):
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
