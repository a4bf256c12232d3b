"""Short tests of the product measurement: Gray decoding, transitions, DNL/INL, hysteresis, codes in
order, a failed trim's figures, the phase check and the settling time. Every transfer here is synthetic,
written in the test from a list of transitions, so its answer is known."""
import pytest

from rastergray.benches import ramp_figures, settle_time
from rastergray.linearity import (LSB, MeasurementError, Sweep, analyse, binary_to_gray,
                                  codes_from_voltages, gray_to_binary)
from rastergray.phases import PhaseError, check_phases, phase_line

STEP = LSB / 32
TOP = 2256  # grid points of the sweep, 0 .. 70.5 LSB


def ideal_t(shift=None):
    """Transitions k -> input: k LSB, placed halfway between grid points so that the midpoint read
    of the sweep is exact; shift: {k: delta in LSB} moves single transitions."""
    t = {k: (k * 32 + 0.5) * STEP for k in range(1, 64)}
    for k, d in (shift or {}).items():
        t[k] += d * LSB
    return t


def sweep_of(t, up=True, top=TOP, skip=()):
    """A sweep of an ideal quantiser with transitions t (a code k in skip never appears)."""
    grid = [i * STEP for i in range(top + 1)]
    if not up:
        grid = grid[::-1]
    codes = []
    for x in grid:
        c = sum(1 for k in range(1, 64) if x >= t[k])
        while c in skip:
            c += 1 if up else -1
        codes.append(c)
    return Sweep(grid, codes)


def two_way(t_up, t_down=None, **kw):
    return analyse(sweep_of(t_up, True, **kw), sweep_of(t_down or t_up, False, **kw))


# --- Gray decoding --------------------------------------------------------------------------------
def test_gray_known_answers():
    assert gray_to_binary([1, 1, 0, 0, 0, 0]) == 32
    assert gray_to_binary([0, 0, 0, 0, 0, 1]) == 1
    assert gray_to_binary([0, 0, 0, 0, 1, 1]) == 2
    assert gray_to_binary([1, 0, 0, 0, 0, 0]) == 63
    assert [gray_to_binary(binary_to_gray(c)) for c in range(64)] == list(range(64))


@pytest.mark.parametrize("bad", [[1, 0, 1], [0, 0, 0, 0, 0, 2], [0, 0, 0, 0, 0, 0, 0]])
def test_gray_garbled_fails(bad):
    with pytest.raises(MeasurementError):
        gray_to_binary(bad)


def test_voltages_to_codes():
    vdd = 1.2
    cols = [[b * vdd for b in binary_to_gray(c)] for c in (0, 5, 32)]
    cols = [list(x) for x in zip(*cols)]
    assert codes_from_voltages(cols, vdd) == [0, 5, 32]
    cols[3][1] = 0.6  # no logic level
    with pytest.raises(MeasurementError):
        codes_from_voltages(cols, vdd)
    with pytest.raises(MeasurementError):
        codes_from_voltages(cols[:5], vdd)


# --- transfer -------------------------------------------------------------------------------------
def test_ideal_transfer():
    r = two_way(ideal_t())
    assert r.codes_in_order == 64 and r.no_missing == 1
    assert r.dnl_max_lsb < 1e-9 and r.inl_max_lsb < 1e-9 and r.hysteresis_max_lsb < 1e-9
    assert abs(r.t_up[32] - 32 * LSB) < STEP   # transition 32 at 32 LSB


def test_known_dnl_catches_factor_and_sign():
    # code 20 made 1.5 LSB wide: every transition from 21 up moves by 0.5 LSB
    t = ideal_t({k: 0.5 for k in range(21, 64)})
    r = two_way(t)
    lsb = 62.5 / 62
    assert r.dnl_max_lsb == pytest.approx(1.5 / lsb - 1, abs=0.01)   # 0.488, not 0.24 or 0.98
    # INL (endpoint): the worst is at transition 21, +0.5 - 20 * (lsb - 1) ~ 0.34
    assert r.inl_max_lsb == pytest.approx(abs((t[21] - t[1]) / (lsb * LSB) - 20), abs=0.01)
    # a narrow code gives the same size of DNL, of the other sign
    r2 = two_way(ideal_t({k: -0.5 for k in range(21, 64)}))
    assert r2.dnl_max_lsb == pytest.approx(abs(0.5 / (61.5 / 62) - 1), abs=0.01)


@pytest.mark.parametrize("first", ["up", "down"])
def test_worse_direction_both_orders(first):
    wide = ideal_t({k: 0.5 for k in range(21, 64)})        # DNL 0.49
    small = ideal_t({k: 0.2 for k in range(41, 64)})       # DNL 0.2
    r = two_way(wide, small) if first == "up" else two_way(small, wide)
    assert r.dnl_max_lsb == pytest.approx(1.5 / (62.5 / 62) - 1, abs=0.01)


@pytest.mark.parametrize("h", [0.25, 0.6])
def test_known_hysteresis_read_back(h):
    """R1: the up sweep trips h/2 late and the down sweep h/2 early; read back within 0.02 LSB."""
    half = round(h / 2 * 32) / 32   # on the grid, so the midpoints stay exact
    up = {k: v + half * LSB for k, v in ideal_t().items()}
    dn = {k: v - half * LSB for k, v in ideal_t().items()}
    r = two_way(up, dn)
    assert abs(r.hysteresis_max_lsb - 2 * half) <= 0.02
    # the worse of unequal hystereses, in both orders
    up2 = dict(up)
    up2[40] += 0.3 * LSB
    assert two_way(up2, dn).hysteresis_max_lsb == pytest.approx(2 * half + 0.3, abs=0.02)
    dn2 = dict(dn)
    dn2[40] -= 0.3 * LSB
    assert two_way(up, dn2).hysteresis_max_lsb == pytest.approx(2 * half + 0.3, abs=0.02)


def test_missing_code():
    r = two_way(ideal_t(), skip=(30,))
    assert r.no_missing == 0
    assert r.codes_in_order == 63          # every code but 30, each in order
    assert r.dnl_max_lsb == pytest.approx(1.0, abs=0.03)


def test_code_63_seen_one_way_only():
    """R5: the down sweep starts below transition 63, so 63 is seen on the up sweep alone."""
    t = ideal_t()
    up = sweep_of(t, True)
    top = int(t[63] / STEP)  # grid point just under T63
    down = sweep_of(t, False, top=top)
    r = analyse(up, down)
    assert r.no_missing == 0 and r.codes_in_order == 63  # 63 counts only when seen both ways
    assert r.dnl_max_lsb is None


def test_out_of_order_codes():
    s = sweep_of(ideal_t())
    codes = list(s.codes)
    i = codes.index(10)
    codes[i] = 12           # a flicker to 12 inside code 10
    r = analyse(Sweep(s.inputs, codes), sweep_of(ideal_t(), False))
    assert r.codes_in_order == 62 and r.no_missing == 1   # 10 and 12 come twice


@pytest.mark.parametrize("inputs,codes", [
    ([0.0, 1e-7, 0.5e-7], [0, 1, 2]),      # not monotonic
    ([0.0, 1e-7], [0, 64]),                # code out of range
    ([0.0], [0]),                          # one point
    ([0.0, 1e-7, 2e-7], [0, 1]),           # lengths differ
])
def test_garbled_sweep_fails(inputs, codes):
    with pytest.raises(MeasurementError):
        Sweep(inputs, codes)


def test_analyse_wants_up_then_down():
    s = sweep_of(ideal_t())
    with pytest.raises(MeasurementError):
        analyse(s, s)


# --- trim (R2, R5): the production trim's own tests are in tests/test_trim.py ----------------------

def test_failed_trim_prints_zero_codes():
    r = two_way(ideal_t())
    assert ramp_figures(r, True)["codes_in_order"] == 64
    f = ramp_figures(r, False)
    assert f["codes_in_order"] == 0 and f["no_missing"] == 0


# --- phases (R6) -----------------------------------------------------------------------------------
def test_phases_right():
    lines = [phase_line("trim", 27, 1.2), "x = 1", phase_line("measure", -20, 1.08)]
    assert check_phases(lines, -20, 1.08)


@pytest.mark.parametrize("lines", [
    [phase_line("trim", -20, 1.2), phase_line("measure", -20, 1.08)],     # trim at the corner
    [phase_line("trim", 27, 1.2), phase_line("measure", 27, 1.08)],       # measured at 27 C
    [phase_line("trim", 27, 1.08), phase_line("measure", -20, 1.08)],     # trim at 1.08 V
    [phase_line("trim", 27, 1.2)],                                        # no measurement phase
    [phase_line("trim", 27, 1.2), "phase measure: temper minus twenty"],   # garbled
])
def test_phases_wrong_fail(lines):
    with pytest.raises(PhaseError):
        check_phases(lines, -20, 1.08)


# --- settling (R5) ----------------------------------------------------------------------------
def trace(words, dt=10e-9, vdd=1.2):
    time = [i * dt for i in range(len(words))]
    cols = [[w[j] * vdd for w in words] for j in range(6)]
    return time, cols


def test_settle_known():
    w32, w31, w33 = binary_to_gray(32), binary_to_gray(31), binary_to_gray(33)
    words = [binary_to_gray(0)] * 20 + [w31] * 10 + [w33] * 5 + [w32] * 300
    time, cols = trace(words)
    assert settle_time(time, cols, 1.2, 200e-9) == pytest.approx(150e-9)


def test_settle_wrong_final_word_gives_window():
    words = [binary_to_gray(0)] * 20 + [binary_to_gray(31)] * 300
    time, cols = trace(words)
    assert settle_time(time, cols, 1.2, 200e-9) == pytest.approx(time[-1] - 200e-9)
