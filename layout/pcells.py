"""Device cells of the kit's PCell library (SG13_dev), one static cell per device, for layout/rg_bitcell.py.

Run with KLayout's Python ($PYTHON_EXE):  pcells.py DEVICES.json OUT.gds
DEVICES.json is a list of {"name", "pcell", "params"}; params are the PCell's own, as strings
("2u"), as the kit's library expects them. Each PCell is made one at a time and copied flat into
a cell of its own name. Only the mask layers are kept: the PCell's text, pin and thermal marker
layers are left out (the top cell labels its own ports).
"""
import json
import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
for sub in ("python", "python/pycell4klayout-api/source/python"):
    sys.path.append(os.path.join(KIT, sub))

import pya  # noqa: E402  (KLayout's module; the kit's library registers through it)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

# Mask layers copied from a PCell: Activ, GatPoly, Cont, nSD, pSD, Metal1, SalBlock, NWell,
# EXTBlock and PolyRes (the resistor's marker that extraction reads).
KEEP = {(1, 0), (5, 0), (6, 0), (7, 0), (14, 0), (8, 0), (28, 0), (31, 0), (111, 0), (128, 0)}


def main(spec_path, out_path):
    with open(spec_path) as f:
        devices = json.load(f)
    lib = pya.Library.library_by_name("SG13_dev")
    if lib is None:
        sys.exit("pcells: the kit's PCell library SG13_dev did not load")
    out = pya.Layout()
    out.dbu = 0.001
    for dev in devices:
        src = pya.Layout()
        src.dbu = 0.001
        pc = src.create_cell(dev["pcell"], "SG13_dev", dev["params"])
        if pc is None or pc.bbox().empty():
            sys.exit(f"pcells: {dev['name']}: PCell {dev['pcell']} drew nothing")
        cell = out.create_cell(dev["name"])
        for li in src.layer_indexes():
            info = src.get_info(li)
            if (info.layer, info.datatype) not in KEEP:
                continue
            region = pya.Region(pc.begin_shapes_rec(li)).merged()
            cell.shapes(out.layer(info.layer, info.datatype)).insert(region)
    out.write(out_path)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: pcells.py DEVICES.json OUT.gds")
    main(sys.argv[1], sys.argv[2])
