"""ip/rg_bitcell_brk.spice is generated from ip/rg_bitcell.spice (rastergray/brk.py, make brk):
the committed copy must be the generator's output, and joining each loop's two ports must give the
cell back device for device."""
import os

import pytest

from rastergray import brk


def test_committed_copy_is_current():
    with open(brk.SRC) as f:
        text = brk.generate(f.read())
    with open(brk.OUT) as f:
        assert f.read() == text, "ip/rg_bitcell_brk.spice is stale: run make brk"


def devices(text, name):
    out, inside = [], False
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            inside = tok[1] == name
            continue
        if inside and tok and tok[0].lower() == ".ends":
            break
        if inside and tok and not tok[0].startswith("*"):
            out.append(tok)
    return out


def test_joined_ports_give_the_cell():
    with open(brk.SRC) as f:
        src = f.read()
    cell = devices(src, "rg_bitcell")
    cut = devices(brk.generate(src), "rg_bitcell_brk")
    joined = [[{"SNS2": "N2", "SNS3": "N3"}.get(t, t) for t in tok] for tok in cut]
    assert joined == cell


def test_a_sense_device_on_another_gate_fails():
    with open(brk.SRC) as f:
        src = f.read()
    bad = src.replace("XPA2 G2 N2 T2", "XPA2 G2 N3 T2")
    with pytest.raises(ValueError):
        brk.generate(bad)
