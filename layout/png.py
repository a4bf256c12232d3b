"""A PNG of a GDS in the kit's layer colours, for doc/.  Usage: $PYTHON_EXE layout/png.py IN.gds OUT.png [WIDTH]

Written with KLayout's Python module (klayout.lay); doc/rg_bitcell_layout.png is made by
`make layout-png`.
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(png, width, height)
    print(f"png: {png}, {width} x {height}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: png.py IN.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:]))
