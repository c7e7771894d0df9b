# Layout plot
import os
import sys

import klayout.lay as klay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech",
                                "klayout", "tech", "sg13g2.lyp")


def main():
    gds = os.path.join(ROOT, "build", "layout", "pa_core.gds")
    png = os.path.join(ROOT, "doc", "layout.png")
    if not os.path.exists(gds):
        sys.exit(f"plot: {gds} is missing; run make layout first")
    if not os.path.exists(LAYER_PROPERTIES):
        sys.exit(f"plot: the kit's layer properties {LAYER_PROPERTIES} are missing")

    # Render every level of the hierarchy with the kit's colours
    view = klay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(png, 1400, 600)
    print(f"plot: wrote {os.path.relpath(png, ROOT)} from {os.path.relpath(gds, ROOT)}")


main()
