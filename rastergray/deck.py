"""Corner headers and the leaf-block netlist for runs outside signoff (make sim, make targets).

Inside signoff the header and netlist come from signoff itself ($SIGNOFF_HEADER, $SIGNOFF_NETLIST);
these functions write the same two files for one corner, so that the benches run unchanged.
"""
import os
import tomllib

from .adc import LEAF_BLOCKS, PDK_ROOT, ROOT

MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2/libs.tech/ngspice/models")
LIMITS = os.path.join(ROOT, "signoff", "rastergray.limits.toml")


def read_corners(path=LIMITS):
    """The corner table of the locked limits, name -> (process, vdd, temp, res/cap), so that make
    targets run the very corners that signoff runs. A corner without res and cap takes 'typ'; a
    corner whose res and cap differ, or a missing field, fails."""
    with open(path, "rb") as f:
        data = tomllib.load(f)
    out = {}
    for c in data.get("corner", []):
        try:
            rc = c.get("res", "typ")
            if c.get("cap", rc) != rc:
                raise ValueError(f"corner {c['name']}: res {rc} and cap {c['cap']} differ")
            out[c["name"]] = (c["process"], float(c["vdd"]), float(c["temp"]), rc)
        except KeyError as e:
            raise ValueError(f"corner without {e} in {path}") from None
    if not out:
        raise ValueError(f"no [[corner]] in {path}")
    return out


CORNERS = read_corners()
# The crossings that the specification's ranges allow, run once outside CI with each block's
# shortest bench: fast and hot at the low supply, slow and cold at the high supply, and the
# passives against the transistors (slow with best-case passives, fast with worst-case).
CROSSINGS = {
    "ff_lowv_hot": ("ff", 1.08, 85.0, "bcs"),
    "ss_highv_cold": ("ss", 1.32, -20.0, "wcs"),
    "ss_cold_bcs": ("ss", 1.08, -20.0, "bcs"),
    "ff_hot_wcs": ("ff", 1.32, 85.0, "wcs"),
}
ALL_CORNERS = {**CORNERS, **CROSSINGS}


def header_text(corner, seed=None):
    process, vdd, temp, rc = ALL_CORNERS[corner]
    mm = "_mismatch" if seed is not None else ""
    lines = [
        f"* {corner}" + (f" sample {seed}" if seed is not None else ""),
        f".lib {MODELS}/cornerMOSlv.lib mos_{process}{mm}",
        f".lib {MODELS}/cornerRES.lib res_{rc}{mm}",
        f".lib {MODELS}/cornerCAP.lib cap_{rc}{mm}",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


EXTRACTED = os.path.join(ROOT, "build", "extracted", "rg_bitcell_merged.spice")


def write_run(folder, corner="tt", seed=None, blocks=LEAF_BLOCKS, extracted=None):
    """Write header.spice and cells.spice (the listed leaf blocks) into folder; return the
    environment a bench needs. extracted: a netlist that stands for rg_bitcell's schematic (the
    drawn cell, `make layout`)."""
    os.makedirs(folder, exist_ok=True)
    header = os.path.join(folder, "header.spice")
    cells = os.path.join(folder, "cells.spice")
    with open(header, "w") as f:
        f.write(header_text(corner, seed))
    with open(cells, "w") as f:
        for name in blocks:
            path = extracted if (extracted and name == "rg_bitcell") else os.path.join(ROOT, "ip", name + ".spice")
            with open(path) as g:
                f.write(g.read() + "\n")
    _, vdd, temp, _ = ALL_CORNERS[corner]
    return {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": cells, "SIGNOFF_DIR": folder,
            "SIGNOFF_TEMP": str(temp), "SIGNOFF_VDD": str(vdd), "SIGNOFF_CORNER": corner}
