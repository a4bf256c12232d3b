"""Short tests of the static sweep (rastergray.adc.Converter.sweep) on a synthetic converter: a
quantiser with known transitions and a known hysteresis stands in for ngspice, so the answer is
known. Also the corner table read from the locked limits."""
import pytest

import numpy as np

from rastergray import deck
from rastergray.adc import FINE, Converter
from rastergray.sweep import Analysis, Record
from rastergray.benches import SWEEP_TOP, ramp_figures, word_at_end
from rastergray.linearity import LSB, MeasurementError, analyse, binary_to_gray, transitions
from rastergray.phases import PhaseError, check_phases, phase_line


class FakeConverter(Converter):
    """Converter whose analyses are a quantiser: T_k = (k + offset_k) LSB on the way up and
    hysteresis h LSB lower on the way down; each analysis follows its path from its first point."""

    def __init__(self, h=0.0, shift=None):
        self.record, self.log = Record(), lambda *_: None
        self.t = {k: (k + 0.3 + (shift or {}).get(k, 0.0)) * LSB for k in range(1, 64)}
        self.h = h * LSB
        self.calls = []

    def _dc(self, grid, first, what, stop=None):
        inputs = grid[first:] if stop is None else grid[first:stop + 1]
        self.calls.append((what, len(inputs)))
        self.record.points += len(inputs)
        up = inputs[-1] > inputs[0]
        codes = [sum(1 for k in range(1, 64) if x >= (self.t[k] if up else self.t[k] - self.h))
                 for x in inputs]
        return Analysis(first, codes, set(), ["v"], np.zeros((len(inputs), 1)))


def test_transitions_on_the_fine_grid_both_ways():
    c = FakeConverter(h=0.1)
    up, down = c.sweep(0.0, SWEEP_TOP), c.sweep(SWEEP_TOP, 0.0)
    res = analyse(up, down)
    assert res.codes_in_order == 64
    for k in range(1, 64):
        assert abs(res.t_up[k] - c.t[k]) <= FINE / 2 + 1e-15
        assert abs(res.t_down[k] - (c.t[k] - c.h)) <= FINE / 2 + 1e-15
    assert abs(res.hysteresis_max_lsb - 0.1) <= 1 / 32 + 1e-9
    # one analysis a direction, every point 1/32 LSB from the one before
    assert [n for _, n in c.calls] == [2257, 2257]
    assert c.record.points == 2 * 2257 and not c.record.windows


def test_the_grid_is_uniform_and_ends_at_stop():
    c = FakeConverter()
    sw = c.sweep(8.5e-6, 11.5e-6)
    xs = sw.inputs
    assert abs(xs[0] - 8.5e-6) < 1e-15 and abs(xs[-1] - 11.5e-6) <= FINE / 2
    assert all(abs((b - a) - FINE) < 1e-15 for a, b in zip(xs, xs[1:]))


def test_too_short_a_sweep_fails():
    with pytest.raises(MeasurementError):
        FakeConverter().sweep(1e-6, 1e-6 + FINE / 3)


# --- figures of the ramp and the power-up test -----------------------------------------------
def test_stepped_points_void_the_ramp():
    c = FakeConverter()
    res = analyse(c.sweep(0.0, SWEEP_TOP), c.sweep(SWEEP_TOP, 0.0))
    assert ramp_figures(res, True, 0)["codes_in_order"] == 64
    fig = ramp_figures(res, True, 2)
    assert fig["codes_in_order"] == 0 and fig["no_missing"] == 0 and fig["stepped_points"] == 2


def test_word_at_end_reads_the_last_sample():
    vdd = 1.2
    cols = [[b0 * vdd, b1 * vdd] for b0, b1 in zip(binary_to_gray(5), binary_to_gray(21))]
    assert word_at_end(cols, vdd) == 21
    cols[0][-1] = 0.6
    with pytest.raises(MeasurementError):
        word_at_end(cols, vdd)


def test_fixed_word_bench_phases():
    lines = [phase_line("measure", -20.0, 1.08)]
    assert check_phases(lines, -20.0, 1.08, trimmed=False)
    with pytest.raises(PhaseError):
        check_phases(lines, -20.0, 1.08, trimmed=True)
    with pytest.raises(PhaseError):
        check_phases(lines + [phase_line("trim", 27.0, 1.2)], -20.0, 1.08, trimmed=False)
    with pytest.raises(PhaseError):
        check_phases([phase_line("measure", 27.0, 1.08)], -20.0, 1.08, trimmed=False)


# --- the corner table -------------------------------------------------------------------------
def test_corners_from_the_locked_limits():
    assert deck.CORNERS["ss_cold"] == ("ss", 1.08, -20.0, "wcs")
    assert deck.CORNERS["tt"] == ("tt", 1.2, 27.0, "typ")
    assert set(deck.CORNERS) == {"tt", "ss_cold", "ss_hot", "ff_hot"}


@pytest.mark.parametrize("text", [
    'kind = "models"\n',                                                       # no corner
    '[[corner]]\nname = "a"\nprocess = "tt"\nvdd = 1.2\n',                    # no temp
    '[[corner]]\nname = "a"\nprocess = "ss"\nvdd = 1.0\ntemp = 0\nres = "wcs"\ncap = "bcs"\n',
    '[[corner]\nname = "a"\n',                                                # garbled
])
def test_bad_corner_table_fails(tmp_path, text):
    p = tmp_path / "limits.toml"
    p.write_text(text)
    with pytest.raises(Exception):
        deck.read_corners(str(p))


def test_missing_corner_table_fails(tmp_path):
    with pytest.raises(OSError):
        deck.read_corners(str(tmp_path / "none.toml"))


def test_ramp_prints_its_windows():
    """The ramp's record of the static sweeps: one line a window and a summary with the counts."""
    from types import SimpleNamespace

    from rastergray.benches import say_windows
    from rastergray.sweep import Window
    lines = []
    rec = Record(points=4669)
    rec.windows = [Window("sweep up", 3.25e-6, [3.25e-6], 3.23e-6, 3.27e-6, 8, 36, 10.3),
                   Window("sweep down", 7.03e-6, [7.03e-6, 7.02e-6], 7.05e-6, 7.01e-6, 9, 50, 15.2,
                          restarted=True)]
    b = SimpleNamespace(conv=SimpleNamespace(record=rec), say=lines.append)
    say_windows(b)
    assert len(lines) == 3
    assert "failed at 3.25000 uA" in lines[0] and "8 stairs, 36 holds, 10.3 s" in lines[0]
    assert "7.03000, 7.02000 uA" in lines[1] and "DC resumed from a new analysis" in lines[1]
    assert lines[2] == "static sweeps: 4669 DC points, 2 windows, 17 stairs, 25.5 s in windows"
