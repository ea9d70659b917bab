# ------------------------------------------------------------------------
# plot.py  PNG view of the core layout
# ------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/haapole_core.gds"


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plot.py OUT.png")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(sys.argv[1], 1600, 600)


if __name__ == "__main__":
    main()
