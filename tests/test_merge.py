"""layout/merge.py on a small extracted netlist written here: fingers, a resistor chain and a
floating resistor body, with known answers."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge  # noqa: E402

NETLIST = """* test cell, extracted
.subckt t VDD VSS A B
X0 a g VSS VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=5u w=2u l=1u pre_layout=0
X1 VSS g a VSS sg13_lv_nmos ad=3p pd=6u as=4p ps=7u w=2u l=1u pre_layout=0
X2 b g VSS VSS sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=2u pre_layout=0
X3 A n1 VSS rhigh l=10u w=0.5u
X4 n1 n2 VSS rhigh l=20u w=0.5u
X5 n2 B VSS rhigh l=10u w=0.5u
C1 n1 VSS 4e-15
C2 n2 VSS 8e-15
C3 body VSS 2e-15
C4 body n1 1e-15
Rfloat0 body 0 1e15
.ends t
"""


def merged():
    lines, chains = merge.merge_series(NETLIST.splitlines(True), {"VDD", "VSS", "A", "B"})
    text, devices = merge.merge(lines)
    return text, chains, devices


def test_parallel_fingers_join_with_their_junctions():
    text, _, devices = merged()
    mos = [ln for ln in text if "sg13_lv_nmos" in ln]
    assert devices == 2 and len(mos) == 2
    x0 = next(ln for ln in mos if ln.startswith("X0 "))
    par = dict(t.split("=") for t in x0.split()[6:])
    # X1 is drawn the other way round: its source (4p) lies on node a, its drain (3p) on VSS
    assert par["w"] == "4u" and par["ng"] == "2" and par["pre_layout"] == "0"
    assert par["ad"] == "5p" and par["as"] == "5p" and par["pd"] == "11u" and par["ps"] == "11u"
    assert any(ln.startswith("X2 ") and "l=2u" in ln for ln in mos)   # another length stays apart


def test_series_chain_is_one_resistor_and_keeps_its_capacitance():
    text, chains, _ = merged()
    res = [ln for ln in text if " rhigh " in ln]
    assert chains == 1 and res == ["X3 A B VSS rhigh l=40u w=0.5u"]
    caps = {}
    for ln in text:
        t = ln.split()
        if t and t[0].startswith("C"):
            key = tuple(sorted(t[1:3]))
            caps[key] = caps.get(key, 0.0) + float(t[3])
    # n1 lies 1/4 along the chain and n2 3/4: 4 fF -> 3 to A, 1 to B; 8 fF -> 2 to A, 6 to B;
    # the floating body couples only to n1, so it sits where n1 does: 2 fF -> 1.5 to A, 0.5 to B
    assert caps[("A", "VSS")] == pytest.approx(6.5e-15)
    assert caps[("B", "VSS")] == pytest.approx(7.5e-15)
    assert not any("n1" in ln or "n2" in ln or "body" in ln for ln in text)


def test_command_line_writes_and_refuses(tmp_path):
    src, dst = tmp_path / "in.spice", tmp_path / "out.spice"
    src.write_text(NETLIST)
    p = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge.py"), str(src), str(dst)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and "3 fingers -> 2 devices, 1 resistor chains" in p.stdout
    assert dst.read_text().startswith("* ")
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    p = subprocess.run([sys.executable, os.path.join(ROOT, "layout", "merge.py"), str(empty), str(dst)],
                       capture_output=True, text=True)
    assert p.returncode != 0


def test_merged_devices_keep_their_order_when_the_drawing_moves():
    # The same devices extracted in another order (a moved wire renumbers Magic's devices): the
    # merged devices come out in one order of their own, so a mismatch draw meets the same device.
    moved = NETLIST.replace("X0 a g", "X7 a g").replace("X2 b g", "X0 b g")
    moved_lines = moved.splitlines(True)
    for first in ("X0 b g", "X5 n2 B"):            # each in turn first after the .subckt line,
        i = next(k for k, ln in enumerate(moved_lines) if ln.startswith(first))
        moved_lines.insert(2, moved_lines.pop(i))  # so a resistor segment comes before every MOS
    devices = ("sg13_lv_nmos", "rhigh")

    def terminals(text):    # a device's terminals, its two ends in either order
        t = [ln.split() for ln in text if any(d in ln for d in devices)]
        return [(frozenset((x[1], x[3] if "nmos" in x[5] else x[2])), x[2] if "nmos" in x[5] else x[3])
                for x in t]
    lines, _ = merge.merge_series(moved_lines, {"VDD", "VSS", "A", "B"})
    assert terminals(merged()[0]) == terminals(merge.merge(lines)[0]) == [
        ({"a", "VSS"}, "g"), ({"b", "VSS"}, "g"), ({"A", "B"}, "VSS")]
