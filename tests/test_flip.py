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
    "fire": 6.56718e-09,
    "supply": 1.8,
}

# Linear neuron of the search tests: output per second of packet width, offset, Cf
GAIN = 0.123e9
OFFSET = -3e-3
CF = 1.2e-12
SUPPLY = 1.8

# Search settings as the bench uses them
MARGIN = 0.064
STEPS = 10
LARGEST_BRACKET = 0.3e-3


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
            "fire": level,
            "supply": SUPPLY,
        }

    return run


def _search(threshold, error, **options):
    first_step = (threshold if abs(threshold) >= 0.15 else threshold + 0.15) / 0.12e9
    return flip.search(threshold, _neuron(threshold, error, **options), first_step, STEPS, MARGIN,
                       LARGEST_BRACKET, report=print)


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
    assert flip.decide(dict(CASE_VALUES, cmp=1.79, fire=1.8)) is True
    print("case log did not fire, high levels fire")


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"cmp": 1.8}, "latch says 1 and the fire bit 0"),
        ({"fire": 1.8}, "latch says 0 and the fire bit 1"),
        ({"cmp": 0.9}, "neither low nor high"),
        ({"fire": 0.5}, "neither low nor high"),
        ({"clkc": 1.37e-07}, "after clkc rose"),
        ({"supply": 0.0}, "supply"),
    ],
)
def test_decide_rejects(changes, message):
    with pytest.raises(MeasureError, match=message):
        flip.decide(dict(CASE_VALUES, **changes))
    print(f"rejected: {message}")


# Bracket and bisection

def test_search_bracket_known_answer():
    low, high = flip.search_bracket(0.3, 2e-9, 0.25, 0.064)
    print(f"bracket {low:.6g} to {high:.6g} s")
    assert low == pytest.approx(2.4e-9 - 0.512e-9, rel=1e-9)
    assert high == pytest.approx(2.4e-9 + 0.512e-9, rel=1e-9)

    # Show that a negative step with a negative output gives the same gain
    low, high = flip.search_bracket(-0.3, -2e-9, -0.25, 0.064)
    assert low == pytest.approx(-2.4e-9 - 0.512e-9, rel=1e-9)
    assert high == pytest.approx(-2.4e-9 + 0.512e-9, rel=1e-9)


@pytest.mark.parametrize("step, strobe", [(2e-9, -0.25), (-2e-9, 0.25), (0.0, 0.25), (2e-9, 0.0)])
def test_search_bracket_rejects_wrong_gain(step, strobe):
    with pytest.raises(MeasureError):
        flip.search_bracket(0.3, step, strobe, 0.064)
    print(f"step {step:g}, strobe {strobe:g} rejected")


def test_bisection_halves_toward_the_flip():
    bisection = flip.Bisection(0.0, 1.0)
    assert bisection.next == 0.5
    bisection.update(0.5, fired=True)
    with pytest.raises(MeasureError, match="every trial in the bracket fired"):
        bisection.check()
    assert (bisection.low, bisection.high) == (0.0, 0.5)
    bisection.update(0.25, fired=False)
    assert (bisection.low, bisection.high) == (0.25, 0.5)
    bisection.check()
    with pytest.raises(MeasureError, match="outside"):
        bisection.update(0.75, fired=True)
    with pytest.raises(MeasureError, match="empty"):
        flip.Bisection(1.0, 1.0)
    print("bisection keeps the quiet end low and the firing end high")


# Whole searches on a linear neuron

@pytest.mark.parametrize("threshold, error", [(0.55, 0.0123), (0.55, -0.0123), (-0.3, 0.0362), (-0.3, -0.0362),
                                              (0.0, 0.0047)])
def test_search_known_error(threshold, error):
    result = _search(threshold, error)
    print(f"threshold {threshold:+.2f} V, comparator error {error * 1e3:+.2f} mV: measured "
          f"{result.error * 1e3:+.4f} mV, bracket {result.bracket * 1e3:.4f} mV")
    assert result.error == pytest.approx(error, abs=0.2e-3)
    assert 0 < result.bracket <= LARGEST_BRACKET
    assert result.charge_error == pytest.approx(error, abs=0.2e-3)
    assert result.threshold == threshold
    assert result.trials == STEPS + 1


def test_search_reports_charge_error_apart():
    result = _search(0.3, 0.015, charge_error=-0.005)
    print(f"strobe error {result.error * 1e3:+.4f} mV, charge error {result.charge_error * 1e3:+.4f} mV")
    assert result.error == pytest.approx(0.015, abs=0.2e-3)
    assert result.charge_error == pytest.approx(0.010, abs=0.2e-3)


@pytest.mark.parametrize("error", [0.08, -0.08])
def test_search_outside_the_bracket_fails(error):
    with pytest.raises(MeasureError, match="does not straddle"):
        _search(0.3, error)
    print(f"an error of {error * 1e3:+.0f} mV leaves the bracket")


def test_search_with_inverted_decision_fails():
    with pytest.raises(MeasureError):
        _search(0.3, 0.01, inverted=True)
    print("a comparator that fires below the threshold is caught")


def test_search_stops_on_a_failed_trial():
    def run(step):
        raise MeasureError("ngspice exited with 1")

    with pytest.raises(MeasureError, match="exited"):
        flip.search(0.3, run, 2e-9, STEPS, MARGIN, LARGEST_BRACKET, report=print)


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
