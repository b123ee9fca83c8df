# Generates doc/pdh_core_layout.png: python3 layout/pdh_core_png.py build/gds/pdh_core.gds doc/pdh_core_layout.png

import os
import sys

import klayout.lay as lay

WIDTH_PX = 1400
HEIGHT_PX = 800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH_PX, HEIGHT_PX)
    print(f"wrote {png}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
