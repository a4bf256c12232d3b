"""layout/rules.py (LU.b and the wide-line spaces) on small layouts written here, and on bad files.

The script runs under the interpreter that has KLayout's module ($PYTHON_EXE, by default
/opt/eda/bin/python3); without it every test here fails. The layouts come from
tests/cases/rules_cases.py and are written with gdstk into pytest's tmp_path.
"""
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
from rules_cases import CASES, LAYERS, RULES  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
PYEXE = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


def run(*args):
    assert os.access(PYEXE, os.X_OK), f"no interpreter at {PYEXE} (set PYTHON_EXE)"
    return subprocess.run([PYEXE, str(SCRIPT), *map(str, args)], capture_output=True, text=True,
                          timeout=300)


def write_gds(path, rects, cell="TOP"):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)   # 1 nm grid, as the kit's
    c = lib.new_cell(cell)
    for layer, x1, y1, x2, y2 in rects:
        l, d = LAYERS[layer]
        c.add(gdstk.rectangle((x1, y1), (x2, y2), layer=l, datatype=d))
    lib.write_gds(str(path))
    return path


def verdicts(out):
    """{rule: (worst text or None, violation count, lines reporting a violation)}."""
    res = {}
    for line in out.splitlines():
        m = re.match(r"^(\S+) (?:worst(?:_space)?_um = (.+?)|no .+?) violations = (\d+)$", line)
        if m:
            res[m.group(1)] = [m.group(2), int(m.group(3)), 0]
    for line in out.splitlines():
        m = re.match(r"^  (\S+) ", line)
        if m:
            res[m.group(1)][2] += 1
    return res


@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_case(case, tmp_path):
    p = run(write_gds(tmp_path / "case.gds", case["rects"]))
    assert p.returncode == case["rc"], p.stdout + p.stderr
    v = verdicts(p.stdout)
    assert sorted(v) == sorted(RULES), p.stdout
    for rule in RULES:
        count = case.get("violations", {}).get(rule, 0)
        worst, n, places = v[rule]
        assert (n, places) == (count, count), f"{rule}:\n{p.stdout}"
    for rule, value in case.get("worst", {}).items():
        got = float(v[rule][0])
        if math.isinf(value):
            assert math.isinf(got), p.stdout
        else:
            # LU.b is found by bisection to 0.02 um (and reads a little long, never short).
            tol = 0.05 if rule == "LU.b" else 0.0005
            assert got == pytest.approx(value, abs=tol), f"{rule}:\n{p.stdout}"
    for rule in case.get("no_wide", []):
        assert re.search(rf"^{re.escape(rule)} no wide line", p.stdout, re.M), p.stdout
    if case.get("no_lu"):
        assert re.search(r"^LU\.b no N\+ Activ", p.stdout, re.M), p.stdout


def _gap(a, b, lo, hi):
    """Space between intervals a and b along one axis (negative: overlap)."""
    return max(b[lo] - a[hi], a[lo] - b[hi])


CLAIMS = [(c["name"], c["rects"], cl) for c in CASES for cl in c.get("claims", [])]


@pytest.mark.parametrize("name,rects,claim", CLAIMS, ids=[f"{n}-{i}" for i, (n, _, _) in enumerate(CLAIMS)])
def test_case_geometry(name, rects, claim):
    """Each case's rectangles are what its name and comments say, measured here without KLayout."""
    if claim[0] == "space":
        _, ia, ib, width, run_len, space = claim
        a, b = rects[ia][1:], rects[ib][1:]
        xgap, ygap = _gap(a, b, 0, 2), _gap(a, b, 1, 3)
        if xgap >= 0:   # side by side in x: width across x, run along y
            got = (a[2] - a[0], min(a[3], b[3]) - max(a[1], b[1]), xgap)
        else:           # one above the other
            got = (a[3] - a[1], min(a[2], b[2]) - max(a[0], b[0]), ygap)
        assert got == pytest.approx((width, run_len, space), abs=1e-9)
    else:
        _, i_n, i_t, dist = claim
        n, t = rects[i_n][1:], rects[i_t][1:]
        far = max(math.hypot(max(t[0] - x, 0, x - t[2]), max(t[1] - y, 0, y - t[3]))
                  for x in (n[0], n[2]) for y in (n[1], n[3]))
        assert far == pytest.approx(dist, abs=1e-3)


def bad_files(tmp):
    good = write_gds(tmp / "good.gds", CASES[0]["rects"])
    data = good.read_bytes()
    (tmp / "garbled.gds").write_bytes(random.Random(7).randbytes(4096))
    (tmp / "empty.gds").write_bytes(b"")
    (tmp / "truncated.gds").write_bytes(data[: len(data) // 2])
    return {
        "missing": [tmp / "missing.gds"],
        "garbled": [tmp / "garbled.gds"],
        "empty": [tmp / "empty.gds"],
        "truncated": [tmp / "truncated.gds"],
        "no_shapes": [write_gds(tmp / "blank.gds", [])],
        "no_such_cell": [good, "--cell", "NOT_THERE"],
    }


@pytest.mark.parametrize("kind", ["missing", "garbled", "empty", "truncated", "no_shapes", "no_such_cell"])
def test_bad_file_is_never_a_pass(kind, tmp_path):
    p = run(*bad_files(tmp_path)[kind])
    assert p.returncode != 0, p.stdout
    assert p.returncode == 2, p.stdout + p.stderr
    assert "violations = 0" not in p.stdout
    assert p.stderr.strip(), "exit 2 needs a message"


def test_two_top_cells_need_a_name(tmp_path):
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("A", "B"):
        lib.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    lib.write_gds(str(tmp_path / "two.gds"))
    assert run(tmp_path / "two.gds").returncode == 2
    p = run(tmp_path / "two.gds", "--cell", "B")
    assert p.returncode == 0 and "cell B" in p.stdout, p.stdout + p.stderr
