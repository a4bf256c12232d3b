"""The converter's model: its equations on known cases (in Python and compiled by OpenVAF into
ngspice), the block benches' fits on synthetic data with a known answer, and bad inputs."""
import os
import re
import subprocess
from dataclasses import replace

import numpy as np
import pytest

from rastergray import model as M
from rastergray.linearity import LSB, MeasurementError, Sweep, transitions

TOP = 2256 * LSB / 32          # the ramp's top, 70.5 LSB
STEP = LSB / 256


def py_transitions(p, word=16, up=True):
    """Transitions of the Python equations on the model's ramp grid."""
    n = int(round(TOP / STEP))
    x = np.arange(n + 1) * STEP
    if not up:
        x = x[::-1]
    bits = M.bits_of(p, x, word)
    codes = [M.gray_to_binary([int(b[i]) for b in bits]) for i in range(len(x))]
    return transitions(Sweep(list(x), codes))


def with_cell(p, k, **kw):
    cells = list(p.cells)
    cells[k - 1] = replace(cells[k - 1], **kw)
    return replace(p, cells=cells)


# --- the equations ----------------------------------------------------------------------------
def test_ideal_gives_64_codes_at_k_lsb():
    for up in (True, False):
        t = py_transitions(M.ideal_params(), up=up)
        assert sorted(t) == list(range(1, 64))
        for k in range(1, 64):
            assert abs(t[k] / LSB - k) <= STEP / LSB


def test_gain_error_below_the_fold():
    """Cell 1's gain 2 (1 + e) below the fold, pivoting at the fold: r1 = Iref + 2 (1 + e)
    (r0 - Iref / 2), so T_k = (k + 32 e) / (1 + e) LSB for k < 32; the codes past the fold stay."""
    e = 0.01
    t = py_transitions(with_cell(M.ideal_params(), 1, glo=2 * (1 + e)))
    for k in (1, 8, 16, 31):
        assert t[k] / LSB == pytest.approx((k + 32 * e) / (1 + e), abs=STEP / LSB)
    for k in (32, 40, 63):
        assert t[k] / LSB == pytest.approx(k, abs=STEP / LSB)
    assert t[1] / LSB > 1.3          # a factor of 2 in e would give 1.6, its sign 0.68


def test_comparator_offsets_move_their_own_transitions():
    """Cell 1's offset moves T32 by itself; cell 2's moves T16 by half of it and T48 by minus
    half (its input falls through the flip there)."""
    os_ = 0.4 * LSB
    t1 = py_transitions(with_cell(M.ideal_params(), 1, os=os_))
    assert t1[32] / LSB == pytest.approx(32.4, abs=STEP / LSB)
    assert t1[31] / LSB == pytest.approx(31, abs=STEP / LSB)
    t2 = py_transitions(with_cell(M.ideal_params(), 2, os=os_))
    assert t2[16] / LSB == pytest.approx(16.2, abs=STEP / LSB)
    assert t2[48] / LSB == pytest.approx(47.8, abs=STEP / LSB)
    assert t2[32] / LSB == pytest.approx(32, abs=STEP / LSB)


def test_trim_word_scales_the_reference():
    """At word 20 every cell's reference is 1 + 4 x 0.9 % of word 16's; the fold (floor
    included) scales with it, the conveyor's floor does not: T32 = 0.65 IREF_eff - 1.5 uA."""
    t = py_transitions(M.ideal_params(), word=20)
    assert t[32] == pytest.approx(0.65 * 10e-6 * 1.036 - 1.5e-6, abs=STEP)


# --- the compiled model -----------------------------------------------------------------------
def compiled_transitions(tmp_path, p, word=16):
    """Compile model/rastergray.va with OpenVAF and sweep it in ngspice both ways (batch mode)."""
    osdi = tmp_path / "rastergray.osdi"
    r = subprocess.run(["openvaf", M.VA, "-o", str(osdi)], capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    n = int(round(TOP / STEP))
    deck = M.model_deck(p).replace(".end\n", "")
    bits = M.word_bits(word)
    for i, b in enumerate(bits):
        deck = deck.replace(f"Vt{4 - i} TRIM{4 - i} 0 dc 0", f"Vt{4 - i} TRIM{4 - i} 0 dc {1.2 * b}")
    deck += (".control\n"
             f"dc ipd 0 {TOP + STEP / 2:.9e} {STEP:.9e}\n"
             "wrdata up.txt v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)\n"
             f"dc ipd {TOP:.9e} {-STEP / 2:.9e} {-STEP:.9e}\n"
             "wrdata down.txt v(g5) v(g4) v(g3) v(g2) v(g1) v(g0)\n"
             ".endc\n.end\n")
    (tmp_path / "m.sp").write_text(deck)
    r = subprocess.run(["ngspice", "-b", "m.sp"], cwd=tmp_path, capture_output=True, text=True,
                       timeout=300)
    assert r.returncode == 0, r.stdout + r.stderr
    out = []
    for name in ("up.txt", "down.txt"):
        rows = np.loadtxt(tmp_path / name)
        assert rows.shape == (n + 1, 12)
        x, cols = rows[:, 0], [rows[:, 2 * j + 1] for j in range(6)]
        out.append(transitions(Sweep(list(x), M.codes_at_half(cols, 1.2))))
    return out


def test_compiled_model_ideal_and_with_errors(tmp_path):
    up, down = compiled_transitions(tmp_path, M.ideal_params())
    for t in (up, down):
        assert sorted(t) == list(range(1, 64))
        assert max(abs(t[k] / LSB - k) for k in t) <= STEP / LSB
    # a cell gain error, a comparator offset, a round-off and a trim word: the compiled model
    # gives the transitions of the Python equations
    p = with_cell(with_cell(M.ideal_params(), 1, glo=2.02, round=30e-9), 3, os=-0.3 * LSB)
    up, down = compiled_transitions(tmp_path, p, word=21)
    ref_up, ref_down = py_transitions(p, 21), py_transitions(p, 21, up=False)
    assert M.largest_difference(up, ref_up) <= 1.01 * STEP / LSB
    assert M.largest_difference(down, ref_down) <= 1.01 * STEP / LSB
    assert M.largest_difference(up, py_transitions(M.ideal_params())) > 0.3


def test_card_names_are_the_models_parameters():
    with open(M.VA) as f:
        declared = set(re.findall(r"parameter real (\w+)", f.read()))
    card = M.ideal_params().card()
    given = set(re.findall(r"(\w+)=", card))
    assert given <= declared
    assert len(given) == 6 + 6 * 15


# --- the fits ---------------------------------------------------------------------------------
def synthetic_cell(cell, ie, stagger=0.0):
    """Bench `blocks` as the equations would answer it (a hard comparator)."""
    x = np.arange(0, M.COARSE_TOP + 1e-12, M.COARSE_STEP)
    y = M.cell_out(cell, x + stagger, ie)
    flip = ie * cell.fold + cell.os - stagger
    xf = np.arange(flip - M.FINE_BELOW, flip + M.FINE_ABOVE, M.FINE_STEP)
    yf = M.cell_out(cell, xf + stagger, ie)
    gf = 1.2 * (xf > flip)
    xd = xf[::-1]
    return x + stagger, y, xf + stagger, yf, gf, xd + stagger, gf[::-1]


KNOWN = M.Cell(iref=9.98e-6, fold=0.6512, peak=1.151, glo=2.012, hlo=-0.004, klo=0.02, tlo=-0.6,
               ghi=2.027, hhi=-0.1, khi=0.27, thi=0.6, round=40e-9, ymin=0.05, clampw=0.02,
               os=-5e-9)


@pytest.mark.parametrize("stagger", [0.0, 60e-9])
def test_fit_cell_recovers_a_known_cell(stagger):
    c, notes = M.fit_cell(KNOWN.iref, *synthetic_cell(KNOWN, KNOWN.iref, stagger), vdd=1.2)
    assert c.fold == pytest.approx(KNOWN.fold, abs=2e-5)
    assert c.peak == pytest.approx(KNOWN.peak, abs=2e-4)
    assert c.glo == pytest.approx(KNOWN.glo, abs=2e-3)
    assert c.ghi == pytest.approx(KNOWN.ghi, abs=5e-3)
    assert c.os == pytest.approx(KNOWN.os, abs=1.5e-9)
    assert c.round == pytest.approx(KNOWN.round, abs=3e-9)
    assert c.ymin == pytest.approx(KNOWN.ymin, abs=2e-3)
    assert notes["hysteresis"] == pytest.approx(0, abs=2.5e-9)
    # the fitted cell gives the known cell's transitions
    p0 = replace(M.ideal_params(), cells=[KNOWN] * 6)
    p1 = replace(M.ideal_params(), cells=[c] * 6)
    assert M.largest_difference(py_transitions(p0), py_transitions(p1)) < 0.03


def test_fit_cell_without_a_flip_fails():
    x, y, xf, yf, gf, xd, gd = synthetic_cell(KNOWN, KNOWN.iref)
    with pytest.raises(MeasurementError):
        M.fit_cell(KNOWN.iref, x, y, xf, yf, 0 * gf, xd, gd, vdd=1.2)
    with pytest.raises(MeasurementError):
        M.fit_cell(KNOWN.iref, x[:100], y[:100], xf, yf, gf, xd, gd, vdd=1.2)  # no clamp


def test_fit_conveyor_known_line_and_garbage():
    iph = np.arange(0, 14e-6, 50e-9)
    g, o, vin, rin, res = M.fit_conveyor(iph, 0.9993 * iph + 1.552e-6, 0.25 - 1500 * iph)
    assert (g, o, vin, rin) == pytest.approx((0.9993, 1.552e-6, 0.25, 1500), rel=1e-6)
    assert res < 1e-15
    with pytest.raises(MeasurementError):
        M.fit_conveyor(iph, 0 * iph + 1.5e-6, 0.25 + 0 * iph)
    with pytest.raises(MeasurementError):
        M.fit_conveyor(iph[:5], iph[:5], iph[:5])


def test_dac_slopes():
    lo, hi = M.dac_slopes(8.56e-6, 10e-6, 11.35e-6)
    assert lo == pytest.approx(0.009) and hi == pytest.approx(0.009)
    with pytest.raises(MeasurementError):
        M.dac_slopes(11.35e-6, 10e-6, 8.56e-6)        # the words swapped
    with pytest.raises(MeasurementError):
        M.dac_slopes(10e-6, 10e-6, 10e-6)             # a DAC that does nothing


def test_largest_difference_both_orders_and_missing():
    a = {k: k * LSB for k in range(1, 64)}
    b = dict(a)
    b[10] += 0.2 * LSB
    b[50] -= 0.3 * LSB
    assert M.largest_difference(a, b) == pytest.approx(0.3)
    assert M.largest_difference(b, a) == pytest.approx(0.3)
    del b[63]
    with pytest.raises(MeasurementError):
        M.largest_difference(a, b)


def test_codes_at_half():
    cols = [[0.0, 1.2, 1.2], [0.0, 0.0, 1.2], [0.0] * 3, [0.0] * 3, [0.0] * 3, [0.1, 0.0, 0.0]]
    assert M.codes_at_half(cols, 1.2) == [0, 63, 32]    # Gray 000000, 100000, 110000
