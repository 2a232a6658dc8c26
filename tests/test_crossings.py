"""Crossing runs: summary parsing and judging."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(crossings)

AT_MOST_20 = {"row": "settling_ns", "min": None, "max": 20, "unit": "ns", "about": "settling"}
AT_LEAST_120 = {"row": "ota_ugf_mhz", "min": 120, "max": None, "unit": "MHz", "about": "ugf"}


def test_summary_line_is_read():
    text = "noise\nsettle ss_cold: step_positive_v=0.436, settle_ns=11.2, settle_negative_ns=9.5..10.25\n"
    figures, reason = crossings.parse_summary(text, "settle", "ss_cold")
    print("figures:", figures)
    assert reason is None
    assert figures["settle_ns"] == (11.2, 11.2)
    assert figures["settle_negative_ns"] == (9.5, 10.25)


def test_other_corner_is_not_taken():
    figures, reason = crossings.parse_summary("settle tt: settle_ns=9.3\n", "settle", "ss_cold")
    assert figures is None
    assert "no result line" in reason


def test_garbled_summary_fails():
    figures, reason = crossings.parse_summary("loop sf_hot: ugf_mhz=abc, pm_deg=91\n", "loop", "sf_hot")
    assert figures is None
    assert "ugf_mhz=abc" in reason


@pytest.mark.parametrize("bound, values, expected", [(AT_MOST_20, (9.0, 21.0), 21.0), (AT_LEAST_120, (119.0, 300.0), 119.0)])
def test_worst_takes_the_end_nearest_the_bound(bound, values, expected):
    value, holds = crossings.worst(values, bound)
    assert value == expected
    assert not holds


def test_a_figure_inside_its_bound_holds():
    assert crossings.worst((10.0, 19.9), AT_MOST_20) == (19.9, True)
    assert crossings.worst((120.0, 200.0), AT_LEAST_120) == (120.0, True)


def test_missing_figure_and_failed_run_are_misses():
    problems = []
    results = {("settle", "tt"): {"figures": {"step_positive_v": (0.4, 0.4)}}, ("loop", "tt"): {"figures": None}}
    assert crossings.cell_text(results, "settle", "tt", "settle.settle_ns", AT_MOST_20, problems) == "not printed"
    assert crossings.cell_text(results, "loop", "tt", "loop.ugf_mhz", AT_LEAST_120, problems) == "failed"
    assert problems == ["settle at tt printed no settle_ns."]


def test_a_miss_is_marked():
    problems = []
    results = {("settle", "fs_hot"): {"figures": {"settle_ns": (40.0, 40.0)}}}
    text = crossings.cell_text(results, "settle", "fs_hot", "settle.settle_ns", AT_MOST_20, problems)
    assert text == "**40 missed**"
    assert len(problems) == 1
