"""Linearity fit and flip point tests."""

import numpy as np
import pytest

from hutin import linearity
from hutin.measure import MeasureError

# 0.83 V/pC over plus and minus 0.72 pC, with a 2 mV bump at +0.36 pC, which
# the fit itself tilts by a few percent
GAIN = 0.83e12
CHARGE = np.linspace(-0.72e-12, 0.72e-12, 145)


def test_fit_recovers_a_straight_line():
    line = linearity.fit(CHARGE, GAIN * CHARGE + 1e-3)
    assert line.gain == pytest.approx(GAIN, rel=1e-9)
    assert line.offset == pytest.approx(1e-3, abs=1e-9)
    assert abs(line.worst) < 1e-9


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_finds_a_bump_of_either_sign_in_either_order(sign):
    output = GAIN * CHARGE + sign * 2e-3 * np.exp(-(((CHARGE - 0.36e-12) / 0.02e-12) ** 2))
    for order in (slice(None), slice(None, None, -1)):
        line = linearity.fit(CHARGE[order], output[order])
        assert line.worst == pytest.approx(sign * 2e-3, rel=0.06)
        assert line.worst_charge == pytest.approx(0.36e-12, abs=0.011e-12)


def test_fit_catches_a_factor_of_two():
    line = linearity.fit(CHARGE, 2 * GAIN * CHARGE)
    assert line.gain == pytest.approx(2 * GAIN, rel=1e-9)


@pytest.mark.parametrize("charge, output", [
    ([0.0, 1.0], [0.0, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 1.0, float("nan")], [0.0, 1.0, 2.0]),
    ([1.0, 1.0, 1.0], [0.0, 1.0, 2.0]),
    ([], []),
])
def test_fit_refuses_short_or_garbled_records(charge, output):
    with pytest.raises(MeasureError):
        linearity.fit(charge, output)


@pytest.mark.parametrize("reverse", [False, True])
def test_flip_known_answer_in_either_order(reverse):
    output = [0.545, 0.546, 0.547, 0.548, 0.549]
    fired = [0, 0, 1, 1, 1]
    if reverse:
        output, fired = output[::-1], fired[::-1]
    assert linearity.flip(output, fired) == pytest.approx(0.5465)


def test_flip_of_a_negative_threshold():
    assert linearity.flip([-0.302, -0.301, -0.300], [0, 1, 1]) == pytest.approx(-0.3015)


@pytest.mark.parametrize("output, fired", [
    ([0.1, 0.2, 0.3], [0, 0, 0]),
    ([0.1, 0.2, 0.3], [1, 0, 0]),
    ([0.1, 0.2, 0.3, 0.4], [0, 1, 0, 1]),
    ([0.1, 0.2, 0.3], [0, 2, 1]),
    ([0.1, 0.2], [0, 1, 1]),
    ([0.1, float("inf"), 0.3], [0, 1, 1]),
])
def test_flip_refuses_a_sweep_that_does_not_decide(output, fired):
    with pytest.raises(MeasureError):
        linearity.flip(output, fired)
