"""Flip search tests."""

import os
import pathlib
import subprocess
import sys

import pytest

from hutin import flip
from hutin.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "flip_trial.log"
BENCH = ROOT / "benches" / "flip.py"

# Values of the case log's flip_trial line
CASE_VALUES = {
    "strobe": 0.461217,
    "decide": 0.461136,
    "late": 0.456802,
    "common": 0.907327,
    "threshold": 0.55,
    "charge": 5.61492e-13,
    "cf": 1.2159e-12,
    "sampled": 1.374e-07,
    "clkc": 1.37993e-07,
    "cmp": 1.20912e-06,
    "supply": 1.8,
}

# Linear neuron of the search tests: output per second of packet width, offset, Cf
GAIN = 0.123e9
OFFSET = -3e-3
CF = 1.2e-12
SUPPLY = 1.8

# Search settings as the bench uses them
HALF_WIDTH = 0.3e-3
LARGEST_BRACKET = 1e-3
MOST_TRIALS = 16


def _case_text():
    return CASE.read_text()


def _line(values):
    return "flip_trial " + " ".join(f"{name} {value!r}" for name, value in values.items()) + "\n"


def _neuron(threshold, error, charge_error=0.0, inverted=False):
    """Trial function of a linear neuron whose comparator fires error volts above the threshold."""

    def run(step):
        strobe = GAIN * step + OFFSET
        fired = strobe - threshold > error
        if inverted:
            fired = not fired
        level = SUPPLY if fired else 0.0
        return {
            "strobe": strobe,
            "decide": strobe + 1e-4,
            "late": strobe - 4e-3,
            "common": 0.907,
            "threshold": threshold,
            "charge": (strobe + charge_error) * CF,
            "cf": CF,
            "sampled": 137.4e-9,
            "clkc": 137.99e-9,
            "cmp": level,
            "supply": SUPPLY,
        }

    return run


def _search(threshold, error, **options):
    first_step = (threshold if abs(threshold) >= 0.15 else threshold + 0.15) / 0.12e9
    return flip.search(threshold, _neuron(threshold, error, **options), first_step, HALF_WIDTH, LARGEST_BRACKET,
                       MOST_TRIALS, report=print)


# Trial lines

def test_parse_case_log():
    values = flip.parse_trial(_case_text())
    print(f"case log: {values}")
    assert values == CASE_VALUES


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace(" cf 1.2159E-12", ""), "lacks cf"),
        (lambda text: text.replace("strobe 0.461217", "strobe nan"), "not finite"),
        (lambda text: text.replace("strobe 0.461217", "strobe 0.46x"), "not a number"),
        (lambda text: text.replace("strobe 0.461217", "strobe $&strobe"), "not a number"),
        (lambda text: text.replace(" supply 1.8", " supply"), "garbled"),
        (lambda text: text.replace(" supply 1.8", " supply 1.8 supply 1.8"), "repeats"),
        (lambda text: text.replace(" supply 1.8", " voltage 1.8"), "unknown field"),
        (lambda text: text + _line(CASE_VALUES), "2 flip_trial lines"),
        (lambda text: text.split("flip_trial")[0], "no flip_trial line"),
        (lambda text: "", "no flip_trial line"),
        (lambda text: "Error: no such vector clkc_rise\n" + text, "simulation failed"),
        (lambda text: text.replace("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows"),
         "simulation failed"),
        (lambda text: text + "meas tran clkc_rise when v(xdut.clkc)=0.9 rise=3 failed!\n", "simulation failed"),
    ],
)
def test_parse_rejects(change, message):
    with pytest.raises(MeasureError, match=message):
        flip.parse_trial(change(_case_text()))
    print(f"rejected: {message}")


# Decisions

def test_decide_reads_case_log_as_quiet():
    assert flip.decide(CASE_VALUES) is False
    assert flip.decide(dict(CASE_VALUES, cmp=1.79)) is True
    print("case log did not fire, a high latch fires")


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"cmp": 0.9}, "neither low nor high"),
        ({"cmp": 0.5}, "neither low nor high"),
        ({"clkc": 1.37e-07}, "after clkc rose"),
        ({"supply": 0.0}, "supply"),
    ],
)
def test_decide_rejects(changes, message):
    with pytest.raises(MeasureError, match=message):
        flip.decide(dict(CASE_VALUES, **changes))
    print(f"rejected: {message}")


# Trial placement

def test_newton_step_known_answer():
    step = flip.newton_step(0.3, 2e-9, 0.25)
    print(f"second trial at {step:.6g} s")
    assert step == pytest.approx(2.4e-9, rel=1e-9)

    # Show that a negative step with a negative output gives the same gain
    assert flip.newton_step(-0.3, -2e-9, -0.25) == pytest.approx(-2.4e-9, rel=1e-9)


@pytest.mark.parametrize("step, strobe", [(2e-9, -0.25), (-2e-9, 0.25), (0.0, 0.25), (2e-9, 0.0)])
def test_newton_step_rejects_wrong_gain(step, strobe):
    with pytest.raises(MeasureError):
        flip.newton_step(0.3, step, strobe)
    print(f"step {step:g}, strobe {strobe:g} rejected")


def _placed(step, strobe, fired=False):
    return flip.Record(step, dict(CASE_VALUES, strobe=strobe), fired)


def test_secant_step_known_answer_both_orders():
    records = [_placed(1.0, 0.10), _placed(3.0, 0.30), _placed(9.0, 0.95)]
    for ordered in (records, records[::-1]):
        step = flip.secant_step(ordered, 0.25)
        print(f"target 0.25 V at step {step:.6g}")
        assert step == pytest.approx(2.5, rel=1e-9)

    # Show that the two trials nearest the target set the line
    assert flip.secant_step(records, 0.9) == pytest.approx(3.0 + (0.9 - 0.30) * 6.0 / 0.65, rel=1e-9)


def test_secant_step_rejects():
    with pytest.raises(MeasureError, match="two trials of different charge"):
        flip.secant_step([_placed(1.0, 0.1), _placed(1.0, 0.1)], 0.2)
    with pytest.raises(MeasureError, match="not a positive one"):
        flip.secant_step([_placed(1.0, 0.3), _placed(3.0, 0.1)], 0.2)
    print("one charge and a falling output rejected")


def test_next_target_straddles_the_threshold_first():
    fired_above = [_placed(1.0, 0.2, False), _placed(2.0, 0.3010, True)]
    assert flip.next_target(0.3, fired_above, 1e-4, 3e-4) == pytest.approx(0.2999, abs=1e-12)
    quiet_below = [_placed(1.0, 0.2, False), _placed(2.0, 0.2990, False)]
    assert flip.next_target(0.3, quiet_below, 1e-4, 3e-4) == pytest.approx(0.3001, abs=1e-12)
    print("the first trial after the Newton step lies 0.1 mV beyond the threshold")


def test_next_target_grows_then_splits():
    records = [_placed(1.0, 0.2, False), _placed(2.0, 0.2990, False), _placed(3.0, 0.3001, False)]
    assert flip.next_target(0.3, records, 1e-4, 3e-4) == pytest.approx(0.3001 + 8e-4, abs=1e-12)
    records.append(_placed(4.0, 0.3009, True))
    target = flip.next_target(0.3, records, 1e-4, 3e-4)
    print(f"bracket 0.3001 to 0.3009 V split at {target:.6f} V")
    assert target == pytest.approx(0.3005, abs=1e-12)
    records.append(_placed(3.5, 0.3005, True))
    assert flip.next_target(0.3, records, 1e-4, 3e-4) == pytest.approx(0.3003, abs=1e-12)
    records.append(_placed(3.3, 0.3003, True))
    assert flip.next_target(0.3, records, 1e-4, 3e-4) is None


def test_next_target_prefers_the_threshold_side():
    records = [_placed(1.0, 0.2999, False), _placed(2.0, 0.3030, True)]
    target = flip.next_target(0.3, records, 1e-4, 3e-4)
    print(f"bracket 0.2999 to 0.3030 V, next at {target:.6f} V")
    assert target == pytest.approx(0.3001, abs=1e-12)


# Whole searches on a linear neuron

@pytest.mark.parametrize("threshold, error", [(0.55, 0.0123), (0.55, -0.0123), (-0.3, 0.0362), (-0.3, -0.0362),
                                              (0.0, 0.0047)])
def test_search_known_error(threshold, error):
    result = _search(threshold, error)
    print(f"threshold {threshold:+.2f} V, comparator error {error * 1e3:+.2f} mV: measured "
          f"{result.error * 1e3:+.4f} mV, bracket {result.bracket * 1e3:.4f} mV")
    assert result.error == pytest.approx(error, abs=0.5e-3)
    assert 0 < result.bracket <= LARGEST_BRACKET
    assert result.charge_error == pytest.approx(error, abs=0.5e-3)
    assert result.threshold == threshold
    assert result.trials <= MOST_TRIALS


@pytest.mark.parametrize("error, most", [(0.0, 4), (0.0002, 4), (-0.00025, 4), (0.0008, 6), (-0.0012, 6)])
def test_search_near_the_threshold_is_short(error, most):
    result = _search(0.3, error)
    print(f"comparator error {error * 1e3:+.3f} mV found in {result.trials} trials")
    assert result.error == pytest.approx(error, abs=0.5e-3)
    assert result.trials <= most


def test_search_reports_charge_error_apart():
    result = _search(0.3, 0.015, charge_error=-0.005)
    print(f"strobe error {result.error * 1e3:+.4f} mV, charge error {result.charge_error * 1e3:+.4f} mV")
    assert result.error == pytest.approx(0.015, abs=0.5e-3)
    assert result.charge_error == pytest.approx(0.010, abs=0.5e-3)


@pytest.mark.parametrize("error", [0.08, -0.08])
def test_search_measures_a_large_error(error):
    result = _search(0.3, error)
    print(f"an error of {error * 1e3:+.0f} mV measured as {result.error * 1e3:+.3f} mV in {result.trials} trials")
    assert result.error == pytest.approx(error, abs=0.5e-3)


@pytest.mark.parametrize("error", [0.4, -0.4])
def test_search_beyond_its_trials_fails(error):
    with pytest.raises(MeasureError, match="no bracket"):
        _search(0.3, error)
    print(f"an error of {error * 1e3:+.0f} mV is not bracketed within {MOST_TRIALS} trials")


def test_search_with_inverted_decision_fails():
    with pytest.raises(MeasureError):
        _search(0.3, 0.01, inverted=True)
    print("a comparator that fires below the threshold is caught")


def test_search_stops_on_a_failed_trial():
    def run(step):
        raise MeasureError("ngspice exited with 1")

    with pytest.raises(MeasureError, match="exited"):
        flip.search(0.3, run, 2e-9, HALF_WIDTH, LARGEST_BRACKET, MOST_TRIALS, report=print)


# Flip error from trial records

def _record(step, strobe, fired, threshold=0.3):
    values = dict(CASE_VALUES, strobe=strobe, threshold=threshold, charge=strobe * CF, cf=CF)
    return flip.Record(step, values, fired)


def test_flip_error_picks_the_inner_ends_in_any_order():
    records = [
        _record(1.0, 0.200, False),
        _record(3.0, 0.400, True),
        _record(2.0, 0.3101, False),
        _record(2.5, 0.350, True),
        _record(2.1, 0.3103, True),
        _record(1.5, 0.250, False),
    ]
    for ordered in (records, records[::-1]):
        result = flip.flip_error(ordered, 1e-3)
        print(f"error {result.error * 1e3:+.4f} mV, bracket {result.bracket * 1e3:.4f} mV")
        assert result.error == pytest.approx(0.0102, abs=1e-9)
        assert result.bracket == pytest.approx(0.2e-3, abs=1e-9)


def test_flip_error_rejects():
    good = [_record(2.0, 0.3101, False), _record(2.1, 0.3103, True)]
    assert flip.flip_error(good, 1e-3).error == pytest.approx(0.0102, abs=1e-9)
    cases = [
        ([_record(2.0, 0.3101, False)], "no trial fired"),
        ([_record(2.1, 0.3103, True)], "every trial fired"),
        ([_record(2.0, 0.3101, True), _record(2.1, 0.3103, False)], "did not"),
        ([_record(2.0, 0.3105, False), _record(2.1, 0.3103, True)], "did not"),
        ([_record(2.0, 0.3101, False), _record(2.1, 0.3103, True, threshold=0.31)], "threshold moved"),
        ([_record(2.0, 0.3101, False), _record(2.1, 0.3113, True)], "bracket is 1.200 mV"),
    ]
    for records, message in cases:
        with pytest.raises(MeasureError, match=message):
            flip.flip_error(records, 1e-3)
        print(f"rejected: {message}")


# Worst of the thresholds

@pytest.mark.parametrize(
    "errors, expected",
    [
        ([0.015, -0.036], (-0.036, 1)),
        ([-0.036, 0.015], (-0.036, 0)),
        ([-0.015, 0.036], (0.036, 1)),
        ([0.036, -0.015], (0.036, 0)),
        ([0.001, 0.002, -0.0005], (0.002, 1)),
    ],
)
def test_worst_error_both_orders(errors, expected):
    result = flip.worst_error(errors)
    print(f"worst of {errors}: {result}")
    assert result == expected


def test_worst_error_rejects():
    with pytest.raises(MeasureError):
        flip.worst_error([])
    with pytest.raises(MeasureError):
        flip.worst_error([0.01, float("nan")])


# Bench

def test_bench_without_signoff_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment, capture_output=True,
                               text=True, timeout=60)
    print(completed.stdout + completed.stderr)
    assert completed.returncode != 0
    assert "flip_error_mv" not in completed.stdout


def test_bench_missing_header_fails(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"), PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    completed = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment, capture_output=True,
                               text=True, timeout=60)
    print(completed.stdout + completed.stderr)
    assert completed.returncode != 0
    assert "header.spice is missing" in completed.stderr
    assert "flip_error_mv" not in completed.stdout


# Lines through trials

def test_line_fit_known_answer_in_any_order():
    xs = [1.0, 2.0, 4.0]
    ys = [0.5 + 2.0 * x for x in xs]
    for order in ((0, 1, 2), (2, 0, 1)):
        slope, intercept = flip.line_fit([xs[k] for k in order], [ys[k] for k in order])
        print(f"slope {slope:.6g}, intercept {intercept:.6g}")
        assert slope == pytest.approx(2.0, rel=1e-12)
        assert intercept == pytest.approx(0.5, rel=1e-12)


@pytest.mark.parametrize("xs, ys, message", [
    ([1.0], [2.0], "two different"),
    ([1.0, 1.0], [2.0, 3.0], "two different"),
    ([1.0, 2.0], [2.0], "ordinates"),
    ([1.0, float("nan")], [2.0, 3.0], "not finite"),
])
def test_line_fit_rejects(xs, ys, message):
    with pytest.raises(MeasureError, match=message):
        flip.line_fit(xs, ys)


def test_charge_referred_error_known_answer():
    # Output 0.47 V/pC through an offset of +4 mV, flip at 1.2 pC against a 0.57 V threshold
    charges = [1.0e-12, 1.1e-12, 1.3e-12]
    strobes = [0.004 + 0.47e12 * charge for charge in charges]
    error, gain = flip.charge_referred_error(charges, strobes, 1.2e-12, 0.57)
    print(f"error {error * 1e3:+.4f} mV at {gain * 1e-12:.4f} V/pC")
    assert gain == pytest.approx(0.47e12, rel=1e-9)
    assert error == pytest.approx(0.47 * 1.2 - 0.57, abs=1e-9)

    # Show that a doubled gain and a swapped threshold sign are seen
    doubled, _ = flip.charge_referred_error(charges, [2 * value for value in strobes], 1.2e-12, 0.57)
    assert doubled == pytest.approx(2 * 0.47 * 1.2 - 0.57, abs=1e-6)
    swapped, _ = flip.charge_referred_error(charges, strobes, 1.2e-12, -0.57)
    assert swapped == pytest.approx(0.47 * 1.2 + 0.57, abs=1e-9)


def test_charge_referred_error_rejects_a_falling_output():
    with pytest.raises(MeasureError, match="falls"):
        flip.charge_referred_error([1e-12, 2e-12], [0.5, 0.3], 1.5e-12, 0.4)
