"""The model yield run's per-copy miss probability (rastergray.mc.miss_probability) on widths
written here: each code's width has a known mean and sigma, so the sum of P_k is known."""
import math
import random

import pytest

from rastergray.mc import miss_probability

LSB = 10e-6 / 64


def run_with(widths):
    """Transitions 1..63 whose code widths (codes 1..62) are the given LSB figures."""
    t, x = {}, LSB
    for k in range(1, 64):
        t[k] = x
        if k < 63:
            x += widths[k - 1] * LSB
    return t


def test_equal_widths_have_no_spread_and_no_misses():
    total, rows = miss_probability([run_with([1.0] * 62), run_with([1.0] * 62)])
    assert total == 0.0
    assert all(abs(m - 1.0) < 1e-9 and sd < 1e-9 for _, m, sd, _ in rows)


def test_one_code_at_one_sigma_from_zero():
    rng = random.Random(3)
    runs = []
    for _ in range(4000):
        w = [1.0] * 62
        w[30] = rng.gauss(0.5, 0.5)         # code 31: mean 0.5, sigma 0.5
        runs.append(run_with(w))
    total, rows = miss_probability(runs)
    k, mean, sigma, p = rows[30]
    assert k == 31
    assert mean == pytest.approx(0.5, abs=0.03) and sigma == pytest.approx(0.5, abs=0.03)
    assert p == pytest.approx(0.5 * math.erfc(1 / math.sqrt(2)), abs=0.01)   # Phi(-1) = 0.159
    assert total == pytest.approx(p, abs=1e-9)


def test_a_missing_transition_fails():
    t = run_with([1.0] * 62)
    del t[40]
    with pytest.raises(ValueError):
        miss_probability([t, run_with([1.0] * 62)])


def test_one_sample_gives_no_sigma():
    with pytest.raises(ValueError):
        miss_probability([run_with([1.0] * 62)])
