"""Short tests of the static sweep's two passes (rastergray.adc.Converter.sweep) on a synthetic
converter: a quantiser with known transitions and a known hysteresis stands in for ngspice, so the
answer is known. Also the corner table read from the locked limits."""
import pytest

from rastergray import deck
from rastergray.adc import COARSE, FINE, Converter
from rastergray.benches import ramp_figures, word_at_end
from rastergray.linearity import LSB, MeasurementError, analyse, binary_to_gray, transitions
from rastergray.phases import PhaseError, check_phases, phase_line


class FakeConverter(Converter):
    """Converter whose analyses are a quantiser: T_k = (k + offset_k) LSB on the way up and
    hysteresis h LSB lower on the way down; each analysis follows its path from its first point."""

    def __init__(self, h=0.0, shift=None, index_source=True, lie=0):
        self.index_source = index_source
        self.stepped, self.points, self.log = [], 0, lambda *_: None
        self.t = {k: (k + 0.3 + (shift or {}).get(k, 0.0)) * LSB for k in range(1, 64)}
        self.h = h * LSB
        self.calls = []
        self.lie = lie          # refined analyses that show a code change across a jump

    def _path(self, inputs, what, locate):
        self.calls.append((what, len(inputs)))
        self.points += len(inputs)
        up = inputs[-1] > inputs[0]
        codes = []
        for x in inputs:
            codes.append(sum(1 for k in range(1, 64)
                             if x >= (self.t[k] if up else self.t[k] - self.h)))
        if self.lie and len(self.calls) > 1:
            self.lie -= 1
            step = abs(inputs[1] - inputs[0]) if len(inputs) > 1 else 0
            jumps = [b for b in range(1, len(inputs))
                     if abs(inputs[b] - inputs[b - 1]) > 1.5 * FINE and b + 1 < len(inputs)]
            if jumps:
                b = jumps[len(jumps) // 2]
                codes[b] = min(codes[b] + 1, 63)
        return codes


def test_transitions_on_the_fine_grid_both_ways():
    c = FakeConverter(h=0.1)
    top = 282 * COARSE
    up, down = c.sweep(0.0, top), c.sweep(top, 0.0)
    res = analyse(up, down)
    assert res.codes_in_order == 64
    for k in range(1, 64):
        assert abs(res.t_up[k] - c.t[k]) <= FINE / 2 + 1e-15
        assert abs(res.t_down[k] - (c.t[k] - c.h)) <= FINE / 2 + 1e-15
    assert abs(res.hysteresis_max_lsb - 0.1) <= 1 / 32 + 1e-9
    # two analyses a direction: coarse, 283 points; refined, 9 a code change and both ends
    assert [n for _, n in c.calls] == [283, 2 + 9 * 63] * 2
    assert c.points == 2 * (283 + 569)   # 1704: "about 1,600" (R21)


def test_a_change_outside_the_refined_intervals_is_refined_again():
    good = transitions(FakeConverter().sweep(0.0, 282 * COARSE))
    c = FakeConverter(lie=1)   # the first refined pass shows a code change across a jump
    got = transitions(c.sweep(0.0, 282 * COARSE))
    assert len(c.calls) == 3 and c.calls[2][1] > c.calls[1][1]
    assert got == good


def test_a_change_that_keeps_escaping_fails():
    c = FakeConverter(lie=10)
    with pytest.raises(MeasurementError):
        c.sweep(0.0, 282 * COARSE)


def test_only_one_transition_refined():
    c = FakeConverter()
    sw = c.sweep(8.5e-6, 11.5e-6, only={63})
    assert abs(transitions(sw)[63] - c.t[63]) <= FINE / 2 + 1e-15
    assert c.calls[1][1] == 2 + 9        # both ends, and T63's interval in fine steps


def test_windows_without_the_index_source():
    c = FakeConverter(index_source=False)
    sw = c.sweep(0.0, 6e-6, locate=True, only={32, 33})
    t = transitions(sw)
    for k in (32, 33):
        assert abs(t[k] - c.t[k]) <= FINE / 2 + 1e-15
    assert abs(t[31] - c.t[31]) <= COARSE   # not refined: read on the coarse grid


def test_too_short_a_sweep_fails():
    with pytest.raises(MeasurementError):
        FakeConverter().sweep(1e-6, 1e-6 + COARSE / 3)


# --- figures of the ramp and the power-up test -----------------------------------------------
def test_stepped_points_void_the_ramp():
    c = FakeConverter()
    res = analyse(c.sweep(0.0, 282 * COARSE), c.sweep(282 * COARSE, 0.0))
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
