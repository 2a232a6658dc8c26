"""Characterisation figure tests."""

import math

import numpy as np
import pytest

from hutin import measure
from hutin.measure import MeasureError

# RC pole
R_POLE = 1e3
C_POLE = 1e-9
TAU = R_POLE * C_POLE
F_POLE = 1 / (2 * math.pi * TAU)
STEP_TIME = 1e-6
BOLTZMANN = 1.380649e-23
KELVIN = 300.15

# Divider
GAIN = 0.75
SUPPLY_SLOPE = 0.25
V_INPUT = 0.9
V_SUPPLY = 1.8
OFFSET = -SUPPLY_SLOPE * V_SUPPLY / GAIN

# Two-pole loop
A0 = 1000.0
R1 = 1e3
C1 = 159.15494309189535e-9
R2 = 1e3
C2 = 200e-12
R_IN = 3e3


def _loop_closed_form(freq):
    """Loop gain of the two-pole loop and its crossover and phase margin."""
    w1 = 1 / (R1 * C1)
    w2 = (R2 + R_IN) / (R2 * R_IN * C2)
    k = A0 * R_IN / (R2 + R_IN)
    s = 2j * math.pi * np.asarray(freq)
    loop = k / ((1 + s / w1) * (1 + s / w2))

    # Solve (1 + u/w1^2)(1 + u/w2^2) = k^2 for u = w^2
    roots = np.roots([1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - k**2])
    u = float(roots[roots.real > 0].real[0])
    w_c = math.sqrt(u)
    margin = 180 - math.degrees(math.atan(w_c / w1) + math.atan(w_c / w2))
    return loop, w_c / (2 * math.pi), margin


def _tian(loop_two_pole):
    run1, run2 = loop_two_pole
    return (
        run1.get("frequency"),
        (run1.get("v(x)"), run1.get("i(vi)")),
        (run2.get("v(x)"), run2.get("i(vi)")),
    )


def _changed(function, expected, rel):
    """True when function() raises MeasureError or misses expected by more than rel."""
    try:
        result = function()
    except MeasureError as error:
        print(f"  raises: {error}")
        return True
    print(f"  gives {result}")
    results = np.atleast_1d(np.asarray(result, dtype=float))
    targets = np.atleast_1d(np.asarray(expected, dtype=float))
    return bool(np.any(np.abs(results - targets) > rel * np.abs(targets)))


# Unity-gain offset

def test_unity_gain_offset_divider(divider):
    op, input_sweep = divider[0], divider[1]
    offset = measure.unity_gain_offset(op.get("v(out)")[0], op.get("v(in)")[0])
    expected = GAIN * V_INPUT + SUPPLY_SLOPE * V_SUPPLY - V_INPUT
    print(f"unity_gain_offset = {offset:.6g} V (expected {expected:.6g})")
    assert isinstance(offset, float)
    assert offset == pytest.approx(expected, rel=1e-6)

    # Check the array form over the sweep
    vin = input_sweep.get("v(in)")
    errors = measure.unity_gain_offset(input_sweep.get("v(out)"), vin)
    assert np.allclose(errors, (GAIN - 1) * vin + SUPPLY_SLOPE * V_SUPPLY, rtol=0, atol=1e-9)

    # Show that a sign swap or a doubled input is caught
    vout = op.get("v(out)")[0]
    assert _changed(lambda: measure.unity_gain_offset(-vout, op.get("v(in)")[0]), expected, 1e-3)
    assert _changed(lambda: measure.unity_gain_offset(2 * vout, op.get("v(in)")[0]), expected, 1e-3)
    assert _changed(lambda: measure.unity_gain_offset(op.get("v(in)")[0], vout), expected, 1e-3)


def test_unity_gain_offset_rejects():
    with pytest.raises(MeasureError):
        measure.unity_gain_offset([1.0, 2.0], [1.0])
    with pytest.raises(MeasureError):
        measure.unity_gain_offset(float("nan"), 0.0)
    with pytest.raises(MeasureError):
        measure.unity_gain_offset([], [])
    print("unequal lengths, NaN and empty inputs raise")


# Open-loop gain

def test_open_loop_gain_divider(divider):
    sweep = divider[1]
    vin, vout = sweep.get("v(in)"), sweep.get("v(out)")
    offset, gain = measure.open_loop_gain(vin, vout)
    print(f"offset = {offset:.6g} V (expected {OFFSET:.6g}), gain = {gain:.6g} (expected {GAIN})")
    assert offset == pytest.approx(OFFSET, rel=1e-6)
    assert gain == pytest.approx(GAIN, rel=1e-6)

    # Check a reversed sweep gives the same figures
    assert measure.open_loop_gain(vin[::-1], vout[::-1]) == pytest.approx((offset, gain), rel=1e-9)

    # Show that a doubled or negated input is caught
    expected = (OFFSET, GAIN)
    print("doubled vout:")
    assert _changed(lambda: measure.open_loop_gain(vin, 2 * vout), expected, 1e-3)
    print("negated vout:")
    assert _changed(lambda: measure.open_loop_gain(vin, -vout), expected, 1e-3)
    print("doubled vin:")
    assert _changed(lambda: measure.open_loop_gain(2 * vin, vout), expected, 1e-3)
    print("negated vin:")
    assert _changed(lambda: measure.open_loop_gain(-vin, vout), expected, 1e-3)


def test_open_loop_gain_curved_transfer():
    # Sample a saturating amplifier of gain 2000 and offset 1.3 mV
    vin = np.linspace(-5e-3, 5e-3, 1001)
    vout = 0.9 * np.tanh(2000 * (vin - 1.3e-3) / 0.9)
    offset, gain = measure.open_loop_gain(vin, vout)
    print(f"tanh transfer: offset = {offset:.6g} V, gain = {gain:.6g}")
    assert offset == pytest.approx(1.3e-3, rel=1e-3)
    assert gain == pytest.approx(2000, rel=1e-3)


def test_open_loop_gain_rejects(divider):
    sweep = divider[1]
    vin, vout = sweep.get("v(in)"), sweep.get("v(out)")
    with pytest.raises(MeasureError, match="does not cross zero"):
        measure.open_loop_gain(vin, vout + 2.0)
    with pytest.raises(MeasureError, match="crosses zero 2 times"):
        measure.open_loop_gain(vin, np.abs(vout) - 0.1)
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.open_loop_gain(np.concatenate((vin, vin)), np.concatenate((vout, vout)))
    print("a sweep without exactly one crossing raises")


# Tian's loop gain

def test_tian_loop_gain_two_pole(loop_two_pole):
    freq, run1, run2 = _tian(loop_two_pole)
    loop = measure.tian_loop_gain(*run1, *run2)
    expected, _, _ = _loop_closed_form(freq)
    error = np.max(np.abs(loop / expected - 1))
    print(f"T at {freq[0]:g} Hz = {loop[0]:.6g}, largest relative error {error:.3g}")
    assert error < 1e-6
    assert loop[0].real > 0

    # Show that reversed runs or a negated current is caught
    print("reversed runs:")
    assert _changed(lambda: np.abs(measure.tian_loop_gain(*run2, *run1)), np.abs(expected), 1e-3)
    print("negated ix:")
    assert _changed(
        lambda: np.abs(measure.tian_loop_gain(run1[0], -run1[1], run2[0], -run2[1])),
        np.abs(expected),
        1e-3,
    )
    print("doubled vx of run 1:")
    assert _changed(
        lambda: np.abs(measure.tian_loop_gain(2 * run1[0], run1[1], *run2)), np.abs(expected), 1e-3
    )


def test_tian_loop_gain_rejects():
    with pytest.raises(MeasureError):
        measure.tian_loop_gain([1.0, 2.0], [0.0], [0.0, 0.0], [1.0, 1.0])
    with pytest.raises(MeasureError, match="singular"):
        measure.tian_loop_gain([1.0], [0.0], [0.0], [0.0])
    print("unequal lengths and a singular pair of runs raise")


# Crossover and phase margin

def test_crossover_two_pole(loop_two_pole):
    freq, run1, run2 = _tian(loop_two_pole)
    loop = measure.tian_loop_gain(*run1, *run2)
    _, f_expected, margin_expected = _loop_closed_form(freq)
    f_c, margin = measure.crossover(freq, loop)
    print(f"f_c = {f_c:.6g} Hz (expected {f_expected:.6g}), "
          f"phase margin = {margin:.4f} deg (expected {margin_expected:.4f})")
    assert f_c == pytest.approx(f_expected, rel=1e-3)
    assert margin == pytest.approx(margin_expected, abs=0.05)

    # Show that a doubled, negated or swapped loop is caught
    expected = (f_expected, margin_expected)
    print("doubled T:")
    assert _changed(lambda: measure.crossover(freq, 2 * loop), expected, 1e-3)
    print("negated T:")
    with pytest.raises(MeasureError, match="phase of T"):
        measure.crossover(freq, -loop)
    print("reversed runs:")
    assert _changed(lambda: measure.crossover(freq, measure.tian_loop_gain(*run2, *run1)), expected, 1e-3)
    print("negated ix:")
    assert _changed(
        lambda: measure.crossover(freq, measure.tian_loop_gain(run1[0], -run1[1], run2[0], -run2[1])),
        expected,
        1e-3,
    )


def test_crossover_rc_pole(rc_pole):
    ac = rc_pole[0]
    freq, loop = ac.get("frequency"), ac.get("v(loop)") / ac.get("v(in)")
    f_c, margin = measure.crossover(freq, loop)
    print(f"RC pole times sqrt(2): f_c = {f_c:.6g} Hz (expected {F_POLE:.6g}), margin = {margin:.4f} deg")
    assert f_c == pytest.approx(F_POLE, rel=1e-3)
    assert margin == pytest.approx(135.0, abs=0.05)
    print("doubled T:")
    assert _changed(lambda: measure.crossover(freq, 2 * loop), (F_POLE, 135.0), 1e-3)


def test_crossover_picks_first_crossing():
    freq = np.logspace(0, 6, 601)

    # Build |T| that falls through 1 at 100 Hz and again at 31.6 kHz
    def profile(first_lag, second_lag):
        magnitude = np.interp(np.log10(freq), [0, 3, 4, 5, 6], [2, -1, 1, -1, -2])
        phase = np.interp(np.log10(freq), [0, 1.5, 2.5, 4, 6], [0, -first_lag, -first_lag, -second_lag, -second_lag])
        return 10**magnitude * np.exp(1j * np.radians(phase))

    for first_lag, second_lag in ((30.0, 150.0), (150.0, 30.0)):
        f_c, margin = measure.crossover(freq, profile(first_lag, second_lag))
        print(f"lags {first_lag}/{second_lag} deg: f_c = {f_c:.6g} Hz, margin = {margin:.4g} deg")
        assert f_c == pytest.approx(100.0, rel=1e-6)
        assert margin == pytest.approx(180.0 - first_lag, abs=1e-6)


def test_crossover_rejects():
    freq = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError, match="never falls"):
        measure.crossover(freq, 10 * np.ones_like(freq, dtype=complex))
    with pytest.raises(MeasureError, match="not above 1"):
        measure.crossover(freq, 0.5 / (1 + 1j * freq))
    with pytest.raises(MeasureError, match="phase of T"):
        measure.crossover(freq, -100 / (1 + 1j * freq / 10))
    with pytest.raises(MeasureError, match="not strictly increasing"):
        measure.crossover(freq[::-1], 100 / (1 + 1j * freq))
    print("no crossing, |T| below 1 first, a 180 degree start and a falling sweep raise")


# Feedback factor and unity-gain frequency

def test_feedback_factor_rc_and_divider(rc_pole, divider):
    ac = rc_pole[0]
    beta = measure.feedback_factor(ac.get("frequency"), ac.get("v(out)"), ac.get("v(in)"), F_POLE)
    print(f"RC pole at its pole: beta = {beta:.6g} (expected {1 / math.sqrt(2):.6g})")
    assert beta == pytest.approx(1 / math.sqrt(2), rel=1e-3)

    divider_ac = divider[3]
    freq, fed, out = divider_ac.get("frequency"), divider_ac.get("v(out)"), divider_ac.get("v(in)")
    beta = measure.feedback_factor(freq, fed, out, 12345.0)
    print(f"divider: beta = {beta:.6g} (expected {GAIN})")
    assert beta == pytest.approx(GAIN, rel=1e-6)

    # Show that a doubled or swapped input is caught
    print("doubled v_fed:")
    assert _changed(lambda: measure.feedback_factor(freq, 2 * fed, out, 12345.0), GAIN, 1e-3)
    print("swapped v_fed and v_out:")
    assert _changed(lambda: measure.feedback_factor(freq, out, fed, 12345.0), GAIN, 1e-3)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.feedback_factor(freq, fed, out, 10.0)


def test_unity_gain_frequency(rc_pole, divider):
    ac = rc_pole[0]
    f_c, _ = measure.crossover(ac.get("frequency"), ac.get("v(loop)"))
    divider_ac = divider[3]
    beta = measure.feedback_factor(
        divider_ac.get("frequency"), divider_ac.get("v(out)"), divider_ac.get("v(in)"), 1e5
    )
    f_u = measure.unity_gain_frequency(f_c, beta)
    print(f"f_u = {f_u:.6g} Hz (expected {F_POLE / GAIN:.6g})")
    assert f_u == pytest.approx(F_POLE / GAIN, rel=1e-3)

    print("doubled beta:")
    assert _changed(lambda: measure.unity_gain_frequency(f_c, 2 * beta), F_POLE / GAIN, 1e-3)
    print("negated beta:")
    assert _changed(lambda: measure.unity_gain_frequency(f_c, -beta), F_POLE / GAIN, 1e-3)
    for bad in (0.0, 1.5, float("nan")):
        with pytest.raises(MeasureError):
            measure.unity_gain_frequency(f_c, bad)
    with pytest.raises(MeasureError):
        measure.unity_gain_frequency(-f_c, beta)


# Settling time

def test_settling_time_rc_step(rc_pole):
    transient = rc_pole[1]
    t, v = transient.get("time"), transient.get("v(out)")
    expected = TAU * math.log(200)
    settling = measure.settling_time(t, v, STEP_TIME, 1.0, band=5e-3)
    print(f"settling to 0.5% = {settling * 1e6:.6g} us (expected {expected * 1e6:.6g})")
    assert settling == pytest.approx(expected, rel=1e-3)
    assert measure.settling_time(t, v, STEP_TIME, band=5e-3) == pytest.approx(expected, rel=1e-3)

    # Show that a doubled, negated or reversed step is caught
    print("doubled step:")
    assert _changed(lambda: measure.settling_time(t, 2 * v, STEP_TIME, band=5e-3), expected, 1e-3)
    print("negated step:")
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(t, -v, STEP_TIME, 1.0, band=5e-3)
    print("falling edge:")
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(t, 1.0 - v, STEP_TIME, 1.0, band=5e-3)


def test_settling_time_picks_last_exit():
    t = np.linspace(0, 10, 1001)

    # Ring out of the band twice, the larger excursion first and then last
    for early, late in ((0.5, 0.02), (0.02, 0.5)):
        v = 1.0 + early * np.exp(-((t - 2) / 0.3) ** 2) - late * np.exp(-((t - 6) / 0.3) ** 2)
        settling = measure.settling_time(t, v, 1.0, 1.0, band=0.01)
        expected = 6 + 0.3 * math.sqrt(math.log(late / 0.01)) - 1.0
        print(f"excursions {early}/{late}: settling = {settling:.5g} (expected {expected:.5g})")
        assert settling == pytest.approx(expected, abs=1e-3)


def test_settling_time_rejects():
    t = np.linspace(0, 10, 101)
    v = 1 - np.exp(-t)
    with pytest.raises(MeasureError, match="t_start"):
        measure.settling_time(t, v, 11.0, band=0.01)
    with pytest.raises(MeasureError, match="t_start"):
        measure.settling_time(t, v, -1.0, band=0.01)
    with pytest.raises(MeasureError, match="outside"):
        measure.settling_time(t, v, 0.0, 1.0, band=1e-6)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settling_time(t, v, 9.0, 1.0, band=0.01)
    with pytest.raises(MeasureError, match="band"):
        measure.settling_time(t, v, 0.0, 1.0, band=0.0)
    print("t_start outside, record ending outside, no exit and a zero band raise")


# Integrated noise

def test_integrated_noise_white():
    freq = np.logspace(0, 8, 161)
    density = np.full_like(freq, 10e-9)
    for low, high in ((1e3, 1e6), (1234.5, 56789.0), (1.0, 1e8)):
        rms = measure.integrated_noise(freq, density, low, high)
        expected = 10e-9 * math.sqrt(high - low)
        print(f"white 10 nV/rtHz over {low:g} to {high:g} Hz: {rms:.6g} V (expected {expected:.6g})")
        assert rms == pytest.approx(expected, rel=1e-9)
    print("doubled density:")
    assert _changed(lambda: measure.integrated_noise(freq, 2 * density, 1e3, 1e6), 10e-9 * math.sqrt(999e3), 1e-3)


def test_integrated_noise_rc_thermal(rc_noise):
    spectrum, total = rc_noise
    freq, density = spectrum.get("frequency"), spectrum.get("onoise_spectrum")
    rms = measure.integrated_noise(freq, density, freq[0], freq[-1])
    expected = math.sqrt(BOLTZMANN * KELVIN / C_POLE)
    simulator = total.get("v(onoise_total)")[0]
    print(f"RC thermal noise = {rms:.6g} V, sqrt(kT/C) = {expected:.6g} V, ngspice total = {simulator:.6g} V")
    assert rms == pytest.approx(expected, rel=1e-2)
    assert rms == pytest.approx(simulator, rel=1e-3)

    # Check the density is 4kTR below the pole
    assert density[0] == pytest.approx(math.sqrt(4 * BOLTZMANN * KELVIN * R_POLE), rel=1e-3)
    print("doubled density:")
    assert _changed(lambda: measure.integrated_noise(freq, 2 * density, freq[0], freq[-1]), expected, 1e-2)


def test_integrated_noise_rejects():
    freq = np.logspace(0, 6, 61)
    density = np.full_like(freq, 1e-9)
    with pytest.raises(MeasureError, match="negative"):
        measure.integrated_noise(freq, -density, 10.0, 1e3)
    bad = density.copy()
    bad[5] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        measure.integrated_noise(freq, bad, 10.0, 1e3)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.integrated_noise(freq, density, 0.1, 1e3)
    with pytest.raises(MeasureError, match="outside the record"):
        measure.integrated_noise(freq, density, 10.0, 1e7)
    with pytest.raises(MeasureError, match="not below"):
        measure.integrated_noise(freq, density, 1e3, 10.0)
    with pytest.raises(MeasureError, match="zero"):
        measure.integrated_noise(freq, 0 * density, 10.0, 1e3)
    print("negative, non-finite and zero densities and bad bands raise")


# Supply gain and rejection

def test_supply_gain_divider(divider):
    sweep = divider[2]
    vdd, vout = sweep.get("v(sup)"), sweep.get("v(out)")
    slope = measure.supply_gain(vdd, vout)
    print(f"supply gain = {slope:.6g} (expected {SUPPLY_SLOPE})")
    assert slope == pytest.approx(SUPPLY_SLOPE, rel=1e-6)

    print("doubled vout:")
    assert _changed(lambda: measure.supply_gain(vdd, 2 * vout), SUPPLY_SLOPE, 1e-3)
    print("negated vout:")
    assert _changed(lambda: measure.supply_gain(vdd, -vout), SUPPLY_SLOPE, 1e-3)
    with pytest.raises(MeasureError):
        measure.supply_gain(vdd, np.full_like(vout, 0.3))
    with pytest.raises(MeasureError):
        measure.supply_gain(np.full_like(vdd, 1.8), vout)


def test_supply_rejection_divider(divider):
    _, gain = measure.open_loop_gain(divider[1].get("v(in)"), divider[1].get("v(out)"))
    slope = measure.supply_gain(divider[2].get("v(sup)"), divider[2].get("v(out)"))
    rejection = measure.supply_rejection_db(gain, slope)
    expected = 20 * math.log10(GAIN / SUPPLY_SLOPE)
    print(f"supply rejection = {rejection:.6g} dB (expected {expected:.6g})")
    assert rejection == pytest.approx(expected, abs=1e-4)

    print("swapped arguments:")
    assert _changed(lambda: measure.supply_rejection_db(slope, gain), expected, 1e-3)
    print("doubled supply gain:")
    assert _changed(lambda: measure.supply_rejection_db(gain, 2 * slope), expected, 1e-3)
    with pytest.raises(MeasureError):
        measure.supply_rejection_db(gain, 0.0)


# Gain in dB and common-mode gains

def test_gain_db_divider(divider):
    _, gain = measure.open_loop_gain(divider[1].get("v(in)"), divider[1].get("v(out)"))
    expected = 20 * math.log10(GAIN)
    result = measure.gain_db(gain)
    print(f"gain = {result:.6g} dB (expected {expected:.6g})")
    assert result == pytest.approx(expected, abs=1e-6)
    assert measure.gain_db(-gain) == pytest.approx(expected, abs=1e-6)
    print("doubled gain:")
    assert _changed(lambda: measure.gain_db(2 * gain), expected, 1e-3)
    with pytest.raises(MeasureError):
        measure.gain_db(0.0)
    with pytest.raises(MeasureError):
        measure.gain_db(float("inf"))


def test_common_mode_gain_divider(divider):
    # Take out as outp and in as outn, so out - in = (GAIN - 1) vin and the mean is (GAIN + 1) vin / 2
    sweep = divider[1]
    vin, vout = sweep.get("v(in)"), sweep.get("v(out)")
    expected = (GAIN - 1, (GAIN + 1) / 2)
    result = measure.common_mode_gain(vin, vout, vin)
    print(f"common-mode gains = {result} (expected {expected})")
    assert result == pytest.approx(expected, rel=1e-6)

    # Show that swapped outputs, a doubled output or a swapped sweep is caught
    print("swapped outputs:")
    assert _changed(lambda: measure.common_mode_gain(vin, vin, vout), expected, 1e-3)
    print("doubled outp:")
    assert _changed(lambda: measure.common_mode_gain(vin, 2 * vout, vin), expected, 1e-3)
    print("negated sweep:")
    assert _changed(lambda: measure.common_mode_gain(-vin, vout, vin), expected, 1e-3)
    print("doubled sweep:")
    assert _changed(lambda: measure.common_mode_gain(2 * vin, vout, vin), expected, 1e-3)


def test_common_mode_gain_rejects(divider):
    sweep = divider[1]
    vin, vout = sweep.get("v(in)"), sweep.get("v(out)")
    with pytest.raises(MeasureError, match="conversion is not decided"):
        measure.common_mode_gain(vin, vout, vout)
    with pytest.raises(MeasureError, match="common mode does not move"):
        measure.common_mode_gain(vin, vout, 1.8 - vout)
    with pytest.raises(MeasureError, match="two distinct points"):
        measure.common_mode_gain(np.full_like(vin, 0.4), vout, vin)
    with pytest.raises(MeasureError):
        measure.common_mode_gain(vin[:-1], vout, vin)
    print("equal outputs, a fixed output common mode, a fixed input and unequal lengths raise")


def test_common_mode_rejection_divider(divider):
    sweep = divider[1]
    vin, vout = sweep.get("v(in)"), sweep.get("v(out)")
    _, gain = measure.open_loop_gain(vin, vout)
    to_differential, _ = measure.common_mode_gain(vin, vout, vin)
    rejection = measure.common_mode_rejection_db(gain, to_differential)
    expected = 20 * math.log10(GAIN / (1 - GAIN))
    print(f"common-mode rejection = {rejection:.6g} dB (expected {expected:.6g})")
    assert rejection == pytest.approx(expected, abs=1e-4)

    print("swapped arguments:")
    assert _changed(lambda: measure.common_mode_rejection_db(to_differential, gain), expected, 1e-3)
    print("doubled common-mode gain:")
    assert _changed(lambda: measure.common_mode_rejection_db(gain, 2 * to_differential), expected, 1e-3)
    with pytest.raises(MeasureError):
        measure.common_mode_rejection_db(gain, 0.0)
    with pytest.raises(MeasureError):
        measure.common_mode_rejection_db(0.0, to_differential)


# Worst of a set

def test_worst_divider_sweep(divider):
    vout = divider[1].get("v(out)")
    high, low = GAIN * 1.0 + SUPPLY_SLOPE * V_SUPPLY, GAIN * -1.0 + SUPPLY_SLOPE * V_SUPPLY
    print(f"sweep of {vout.size} points from {vout[0]:.6g} to {vout[-1]:.6g} V")
    assert measure.worst(vout, "max") == (pytest.approx(high, rel=1e-9), vout.size - 1)
    assert measure.worst(vout, "min") == (pytest.approx(low, rel=1e-9), 0)
    assert measure.worst(vout[::-1], "max") == (pytest.approx(high, rel=1e-9), 0)
    assert measure.worst(-vout, "abs") == (pytest.approx(-high, rel=1e-9), vout.size - 1)
    print("doubled values:")
    assert _changed(lambda: measure.worst(2 * vout, "max")[0], high, 1e-3)
    print("negated values:")
    assert _changed(lambda: measure.worst(-vout, "max")[0], high, 1e-3)


@pytest.mark.parametrize(
    "sense, values, expected",
    [
        ("max", [1.0, 3.0], (3.0, 1)),
        ("max", [3.0, 1.0], (3.0, 0)),
        ("min", [1.0, 3.0], (1.0, 0)),
        ("min", [3.0, 1.0], (1.0, 1)),
        ("abs", [2.0, -3.0], (-3.0, 1)),
        ("abs", [-3.0, 2.0], (-3.0, 0)),
        ("abs", [-2.0, 3.0], (3.0, 1)),
        ("abs", [3.0, -2.0], (3.0, 0)),
    ],
)
def test_worst_both_orders(sense, values, expected):
    result = measure.worst(values, sense)
    print(f"worst({values}, {sense!r}) = {result}")
    assert result == expected


def test_worst_rejects():
    with pytest.raises(MeasureError, match="empty"):
        measure.worst([], "max")
    with pytest.raises(MeasureError, match="non-finite"):
        measure.worst([1.0, float("nan")], "abs")
    with pytest.raises(MeasureError, match="sense"):
        measure.worst([1.0], "largest")
    print("empty, non-finite and an unknown sense raise")
