"""The node table's arithmetic (rastergray.nodetable): the cascade's settling to 1.6 %, the fold
crossing, a node's share of a device's capacitance, and the checks on operating-point values."""
import math

import pytest

from rastergray.nodetable import (NodeTableError, cascade_settling, checked, fold_crossing,
                                  node_capacitance)


def test_one_pole_settles_in_4_14_tau():
    # 1 - exp(-t / tau) = 0.984: t = ln(62.5) tau = 4.135 tau
    assert cascade_settling([1.0]) == pytest.approx(math.log(62.5), rel=1e-6)
    assert cascade_settling([37e-9]) == pytest.approx(4.1352 * 37e-9, rel=1e-4)


def test_two_equal_poles_settle_in_6_09_tau():
    # 1 - (1 + x) exp(-x) = 0.984 has the root x = 6.0945 (x = t / tau)
    x = 6.094484
    assert (1 + x) * math.exp(-x) == pytest.approx(0.016, rel=1e-5)
    assert cascade_settling([2e-9, 2e-9]) == pytest.approx(x * 2e-9, rel=1e-5)


def test_eighteen_equal_poles_take_about_1_6_times_their_sum():
    # the architecture's rule of thumb (Speed, R17)
    t = cascade_settling([10e-9] * 18)
    assert 1.5 < t / 180e-9 < 1.65


def test_order_does_not_matter_and_a_fast_pole_adds_little():
    assert cascade_settling([1.0, 5.0, 0.3]) == pytest.approx(cascade_settling([0.3, 1.0, 5.0]), rel=1e-6)
    assert cascade_settling([1.0, 1e-4]) == pytest.approx(math.log(62.5) + 1e-4, rel=1e-4)


def test_distinct_poles_against_partial_fractions():
    # two poles a != b: 1 - y = (a exp(-t/a) - b exp(-t/b)) / (a - b)
    a, b = 3.0, 1.0
    t = cascade_settling([a, b])
    assert (a * math.exp(-t / a) - b * math.exp(-t / b)) / (a - b) == pytest.approx(0.016, rel=1e-5)


@pytest.mark.parametrize("taus", [[], [1.0, float("nan")], [1.0, -2.0], [0.0], [1.0, float("inf")]])
def test_bad_taus_raise(taus):
    with pytest.raises(NodeTableError):
        cascade_settling(taus)


def test_fold_crossing():
    # 40 fC over 156.25 nA: 256 ns (the architecture's Q_A budget)
    assert fold_crossing(0.2e-12, 0.2) == pytest.approx(256e-9, rel=1e-9)
    with pytest.raises(NodeTableError):
        fold_crossing(0.0, 0.2)
    with pytest.raises(NodeTableError):
        fold_crossing(0.2e-12, float("nan"))


def test_diode_capacitance_takes_the_block_of_both_terminals():
    dev = {f"c{i}{j}": 0.0 for i in "dgsb" for j in "dgsb"}
    dev.update(cdd=1e-15, cgg=2e-15, cdg=0.5e-15, cgd=0.3e-15, cgs=1.2e-15, cjd=0.1e-15, cjs=0.4e-15,
               cgdol=0.05e-15, cgsol=0.07e-15)
    # a gate alone: cgg plus both overlaps
    assert node_capacitance(dev, ["g"]) == pytest.approx(2.12e-15)
    # a diode: cdd + cgg - cdg - cgd, the drain junction and the gate-source overlap (the
    # gate-drain overlap has both ends on the node)
    assert node_capacitance(dev, ["d", "g"]) == pytest.approx(2.37e-15)
    # a source: css, its junction and the gate-source overlap
    assert node_capacitance(dev, ["s"]) == pytest.approx(0.47e-15)


@pytest.mark.parametrize("value", [None, "", "1.2.3", "nan", float("inf"), "garbled"])
def test_garbled_op_value_raises(value):
    with pytest.raises(NodeTableError):
        checked(value, "gm")


def test_missing_op_value_raises():
    dev = {"cgg": 1e-15, "cjd": 0.0, "cjs": 0.0, "cgdol": 0.0, "cgsol": 0.0}
    with pytest.raises(NodeTableError):
        node_capacitance(dev, ["d", "g"])
    dev = {f"c{i}{j}": 0.0 for i in "dgsb" for j in "dgsb"}
    with pytest.raises(NodeTableError):      # no junction values
        node_capacitance(dev, ["s"])
    dev.update(cjd=0.0, cjs=0.0, cgdol=0.0, cgsol=0.0, cgg="nan")
    with pytest.raises(NodeTableError):
        node_capacitance(dev, ["g"])
