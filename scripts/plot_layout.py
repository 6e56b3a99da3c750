"""Draw the gyrator core's GDS as a PNG with the kit's layer colours."""

import argparse
import glob
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/gyrator.gds")
    parser.add_argument("png", nargs="?", default="doc/gyrator_layout.png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=620)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}; run make layout first")
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech")
    properties = sorted(glob.glob(os.path.join(kit, "*.lyp")))
    if not properties:
        sys.exit(f"plot_layout: no layer properties (*.lyp) under {kit}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(properties[0])
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)

    size = os.path.getsize(args.png)
    if size > 150_000:
        sys.exit(f"plot_layout: {args.png} is {size} bytes, over 150 kB; lower --width")
    print(f"{args.png}: {size} bytes")


if __name__ == "__main__":
    main()
