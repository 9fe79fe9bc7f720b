"""Layout picture"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Picture of a GDS in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("picture")
    parser.add_argument("--size", type=int, nargs=2, default=[560, 860], metavar=("WIDTH", "HEIGHT"),
                        help="picture size in pixels")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        sys.exit(f"{arguments.gds}: no such file")

    # Load with the kit's layer colours
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.load_layer_props(os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()

    # Draw the whole layout at a small size
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(arguments.picture, *arguments.size)
    print(f"wrote {arguments.picture} from {arguments.gds}", flush=True)


if __name__ == "__main__":
    main()
