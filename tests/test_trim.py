"""The production tester's trim (rastergray.trim.production_trim) on converters written here, each with
its transition 63 placed by hand, so the answer is known: a good trim, a DAC with a broken step,
a converter that never reaches code 63, and words at each end of the range."""
import pytest

from rastergray.linearity import LSB
from rastergray.trim import I_HI, I_LO, TARGET, UNIT, WORD_MAX, WORD_MIN, production_trim


def converter(t63):
    """read_codes for a converter whose transition 63 at word w is t63(w): code 63 at and above it,
    62 below (the tester's two currents lie within a code of full scale)."""
    return lambda w: tuple(63 if i >= t63(w) else 62 for i in (I_LO, I_HI))


def test_known_word():
    """T63 at word 20 lies 0.1 LSB above 63 LSB; its neighbours lie 0.58 LSB either side."""
    r = production_trim(converter(lambda w: TARGET + (w - 20) * 0.58 * LSB + 0.1 * LSB))
    assert r.ok and r.word == 20
    assert len(r.reads) <= 6 and r.forced_currents == 2 * len(r.reads)


@pytest.mark.parametrize("gain", [0.93, 0.97, 1.0, 1.04, 1.08])
def test_linear_dac(gain):
    """A reference off by a gain: the word found puts T63 within the window."""
    t63 = lambda w: TARGET / gain * (1 + (w - 16) * UNIT)
    r = production_trim(converter(t63))
    assert r.ok and I_LO < t63(r.word) <= I_HI
    assert abs(r.word - (16 + (gain - 1) / UNIT)) <= 1


def test_broken_dac_step_fails():
    """The DAC jumps 1 LSB between words 19 and 20, across the target: no word lands inside."""
    r = production_trim(converter(lambda w: TARGET + (w - 20) * 0.58 * LSB + (0.5 * LSB if w >= 20 else -0.5 * LSB + 0.58 * LSB)))
    assert not r.ok and r.word == 19 and "DAC step" in r.reason


def test_transition_never_found_fails():
    """A converter stuck below code 63 reads 62 at both currents at every word."""
    r = production_trim(lambda w: (62, 62))
    assert not r.ok and "not found" in r.reason


@pytest.mark.parametrize("end,t0", [(WORD_MAX, TARGET - 31 * 0.58 * LSB), (WORD_MIN, TARGET)])
def test_word_at_range_end_fails(end, t0):
    """T63 lands inside the window only at word 31, or only at word 0."""
    r = production_trim(converter(lambda w: t0 + w * 0.58 * LSB))
    assert not r.ok and r.word == end and "range end" in r.reason


@pytest.mark.parametrize("offset", [-0.34, -0.1, 0.0, 0.2, 0.34])
def test_widest_step_met_still_trims(offset):
    """A DAC step of 0.68 LSB (the widest met in slow-process samples) leaves a word inside the
    0.7 LSB window wherever the target falls between two words."""
    r = production_trim(converter(lambda w: TARGET + (w - 20) * 0.68 * LSB + offset * LSB))
    assert r.ok and abs(r.word - 20) <= 1
