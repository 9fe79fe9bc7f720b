"""Routed logic picture"""

import os
import sys

import klayout.lay as lay


def main(gds, picture):
    # Load with the kit's layer colours
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    if not os.path.isfile(gds):
        sys.exit(f"{gds}: no such file; run make flow first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()

    # Draw the whole block at a small size
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(picture, 600, 600)
    print(f"wrote {picture} from {gds}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py GDS PICTURE")
    main(sys.argv[1], sys.argv[2])
