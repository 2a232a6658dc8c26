"""Flow report tests."""

import os
import pathlib
import subprocess
import sys

import pytest

from hutin import flow
from hutin.flow import ReportError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DRC = CASES / "flow_report_drc.txt"
ROUTE_LOG = CASES / "flow_report_route.log"
CORNER_REPORT = CASES / "flow_report_corners.txt"
FINAL_REPORT = CASES / "flow_report_finish.txt"
BENCH = ROOT / "benches" / "flow.py"
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
STAGE = pathlib.Path("sky130hd") / "hutin_sequencer" / "base"

# Worst slack of each corner in the case report, setup and hold, in ns
CASE_SLACKS = {"slow": (1.3334, 0.2395), "fast": (2.1804, 0.1257)}
CASE_VIOLATIONS = 3


def _text(path):
    return path.read_text()


def _change(text, old, new):
    assert text.count(old) == 1, f"case text holds {old!r} {text.count(old)} times"
    return text.replace(old, new)


def _write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def _corners(text):
    slacks = flow.corner_slacks(text, CORNERS)
    print(f"corner slacks: {slacks}")
    return slacks


# Route violations

def test_route_violations_known_answer():
    count = flow.route_violations(DRC, ROUTE_LOG)
    print(f"route_violations = {count}")
    assert count == CASE_VIOLATIONS


def test_route_clean_report(tmp_path):
    report = _write(tmp_path, "drc.rpt", "")
    log = _write(tmp_path, "route.log", _change(_text(ROUTE_LOG), "Number of violations = 3.", "Number of violations = 0."))
    assert flow.route_violations(report, log) == 0
    print("an empty report with a clean last iteration counts 0")


@pytest.mark.parametrize(
    "report, log, message",
    [
        (lambda text: "", lambda text: text, "lists 0 violations and the route log 3"),
        (lambda text: text, lambda text: text.replace("Number of violations = 3.", "Number of violations = 6."),
         "lists 3 violations and the route log 6"),
        (lambda text: text, lambda text: text.split("[INFO DRT-0195]")[0], "no violation count"),
        (lambda text: text.rsplit("\tbbox", 1)[0], lambda text: text, "cut short"),
        (lambda text: text.replace("\tsrcs: net:net3\n", ""), lambda text: text, "no srcs line"),
        (lambda text: text.replace("on Layer met2", "on Layer"), lambda text: text, "not part of a violation entry"),
        (lambda text: "Viol/Layer        met1\n" + text, lambda text: text, "before any violation"),
        (lambda text: text.replace("violation type: Short\n", ""), lambda text: text, "not part of a violation entry"),
    ],
)
def test_route_violations_rejects(tmp_path, report, log, message):
    drc = _write(tmp_path, "drc.rpt", report(_text(DRC)))
    route = _write(tmp_path, "route.log", log(_text(ROUTE_LOG)))
    with pytest.raises(ReportError, match=message):
        flow.route_violations(drc, route)
    print(f"rejected: {message}")


@pytest.mark.parametrize("missing", ["drc", "log"])
def test_route_violations_missing_file(tmp_path, missing):
    drc = tmp_path / "drc.rpt" if missing == "drc" else DRC
    log = tmp_path / "route.log" if missing == "log" else ROUTE_LOG
    with pytest.raises(ReportError, match="is missing"):
        flow.route_violations(drc, log)
    print(f"rejected a missing {missing}")


# Slack of each corner

def test_corner_slacks_known_answer():
    slacks = _corners(_text(CORNER_REPORT))
    assert slacks == CASE_SLACKS
    setup, hold = flow.worst(slacks)
    assert (setup, hold) == (1.3334, 0.1257)


def test_timing_known_answer():
    slacks, setup, hold = flow.timing(CORNER_REPORT, FINAL_REPORT, CORNERS)
    print(f"setup_slack_ns = {setup}, hold_slack_ns = {hold}")
    assert slacks == CASE_SLACKS
    assert setup == 1.3334
    assert hold == 0.1257


def test_negative_slack_keeps_its_sign():
    text = _change(_text(CORNER_REPORT), "1.3334   slack (MET)", "-1.3334   slack (VIOLATED)")
    setup, _ = flow.worst(_corners(text))
    assert setup == -1.3334


def test_negative_slack_through_both_reports(tmp_path):
    corners = _write(tmp_path, "corners.rpt", _change(_text(CORNER_REPORT), "0.1257   slack (MET)", "-0.1257   slack (VIOLATED)"))
    final = _write(tmp_path, "finish.rpt", _change(_text(FINAL_REPORT), "0.13   slack (MET)", "-0.13   slack (VIOLATED)"))
    _, setup, hold = flow.timing(corners, final, CORNERS)
    print(f"setup {setup}, hold {hold}")
    assert (setup, hold) == (1.3334, -0.1257)


def test_violation_rounded_to_zero_stays_negative():
    text = _change(_text(CORNER_REPORT), "0.1257   slack (MET)", "-0.0000   slack (VIOLATED)")
    _, hold = flow.worst(_corners(text))
    assert -0.0001 < hold < 0


@pytest.mark.parametrize(
    "old, new, corner, side, worst",
    [
        ("2.1804   slack (MET)", "0.9021   slack (MET)", "fast", 0, 0.9021),
        ("1.8617   slack (MET)", "1.0007   slack (MET)", "slow", 0, 1.0007),
        ("0.2395   slack (MET)", "0.0512   slack (MET)", "slow", 1, 0.0512),
        ("0.2207   slack (MET)", "0.0300   slack (MET)", "fast", 1, 0.0300),
    ],
)
def test_worst_corner_in_either_order(old, new, corner, side, worst):
    slacks = _corners(_change(_text(CORNER_REPORT), old, new))
    assert slacks[corner][side] == worst
    assert flow.worst(slacks)[side] == worst
    print(f"worst {'setup' if side == 0 else 'hold'} slack {worst} taken from the {corner} corner")


def test_worst_of_reordered_corners():
    slacks = {"fast": CASE_SLACKS["fast"], "slow": CASE_SLACKS["slow"]}
    assert flow.worst(slacks) == (1.3334, 0.1257)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: _change(text, "1.3334   slack (MET)", "-1.3334   slack (MET)"), "negative slack marked MET"),
        (lambda text: _change(text, "1.3334   slack (MET)", "1.3334   slack (VIOLATED)"), "positive slack marked VIOLATED"),
        (lambda text: _change(text, "1.3334   slack (MET)", "1.33x4   slack (MET)"), "unparsed slack line"),
        (lambda text: _change(text, "1.3334   slack (MET)", "slack (MET)"), "unparsed slack line"),
        (lambda text: text.rsplit("0.2207   slack (MET)", 1)[0], "cut short"),
        (lambda text: text.split("finish corner fast report_checks -path_delay min")[0], "no section"),
        (lambda text: text.split("==========")[0], "no section"),
        (lambda text: "", "no section"),
        (lambda text: text.replace("Corner: slow", "Corner: fast", 1), "a path of corner fast in the section of corner slow"),
        (lambda text: text + text, "appears twice"),
    ],
)
def test_corner_slacks_rejects(change, message):
    with pytest.raises(ReportError, match=message):
        flow.corner_slacks(change(_text(CORNER_REPORT)), CORNERS)
    print(f"rejected: {message}")


def test_section_without_paths_rejects():
    text = _text(CORNER_REPORT)
    head, tail = text.split("finish corner fast report_checks -path_delay max\n")
    rule, body = tail.split("\n", 1)
    rest = body[body.index("=========="):]
    text = head + "finish corner fast report_checks -path_delay max\n" + rule + "\nNo paths found.\n\n" + rest
    with pytest.raises(ReportError, match="no slack line"):
        flow.corner_slacks(text, CORNERS)
    print("rejected a corner with no constrained path")


def test_unknown_corner_rejects():
    with pytest.raises(ReportError, match="no section 'finish corner nokit"):
        flow.corner_slacks(_text(CORNER_REPORT), ("slow", "nokit"))
    print("rejected a corner the report lacks")


@pytest.mark.parametrize(
    "corners, final, message",
    [
        (lambda text: text, lambda text: _change(text, " " * 34 + "1.33   slack (MET)", " " * 34 + "1.93   slack (MET)"),
         "worst setup slack 1.3334 ns over the corners, 1.86 ns"),
        (lambda text: text, lambda text: _change(text, "0.13   slack (MET)", "0.31   slack (MET)"),
         "worst hold slack 0.1257 ns over the corners, 0.22 ns"),
        (lambda text: text, lambda text: text.split("finish report_checks -path_delay max\n")[0], "no section"),
        (lambda text: text, lambda text: "", "no section"),
    ],
)
def test_timing_rejects(tmp_path, corners, final, message):
    corner_path = _write(tmp_path, "corners.rpt", corners(_text(CORNER_REPORT)))
    final_path = _write(tmp_path, "finish.rpt", final(_text(FINAL_REPORT)))
    with pytest.raises(ReportError, match=message):
        flow.timing(corner_path, final_path, CORNERS)
    print(f"rejected: {message}")


@pytest.mark.parametrize("missing", ["corners", "final"])
def test_timing_missing_file(tmp_path, missing):
    corners = tmp_path / "corners.rpt" if missing == "corners" else CORNER_REPORT
    final = tmp_path / "finish.rpt" if missing == "final" else FINAL_REPORT
    with pytest.raises(ReportError, match="is missing"):
        flow.timing(corners, final, CORNERS)
    print(f"rejected a missing {missing} report")


def test_unreadable_report_rejects(tmp_path):
    path = tmp_path / "corners.rpt"
    path.write_bytes(b"\xff\xfe\x00garbled")
    with pytest.raises(ReportError, match="can't be read"):
        flow.timing(path, FINAL_REPORT, CORNERS)
    print("rejected an unreadable report")


# Bench script

def _work(tmp_path, skip=None):
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    files = {
        "drc": (DRC, reports / "5_route_drc.rpt"),
        "route": (ROUTE_LOG, logs / "5_2_route.log"),
        "corners": (CORNER_REPORT, reports / "6_finish_corners.rpt"),
        "final": (FINAL_REPORT, reports / "6_finish.rpt"),
    }
    for name, (source, target) in files.items():
        if name != skip:
            target.write_text(source.read_text())
    return tmp_path


def _run_bench(work):
    completed = subprocess.run([sys.executable, str(BENCH), str(work)], capture_output=True, text=True, cwd=ROOT)
    print(completed.stdout + completed.stderr)
    return completed


def test_bench_prints_figures(tmp_path):
    completed = _run_bench(_work(tmp_path))
    assert completed.returncode == 0
    figures = [line for line in completed.stdout.splitlines() if " = " in line]
    assert figures == ["route_violations = 3", "setup_slack_ns = 1.3334", "hold_slack_ns = 0.1257"]


@pytest.mark.parametrize("skip", ["drc", "route", "corners", "final"])
def test_bench_fails_without_a_report(tmp_path, skip):
    completed = _run_bench(_work(tmp_path, skip))
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert "is missing" in completed.stderr


def test_script_fails_when_the_flow_fails(tmp_path):
    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("finish:\n\t@echo the flow stops here\n\t@exit 2\n")
    environment = dict(os.environ, FLOW_HOME=str(flow_home), PDK_ROOT=str(tmp_path), SIGNOFF_DIR=str(tmp_path / "run"))
    completed = subprocess.run(["bash", str(SCRIPT)], capture_output=True, text=True, cwd=ROOT, env=environment)
    print(completed.stdout + completed.stderr)
    assert completed.returncode != 0
    assert " = " not in completed.stdout
    assert (tmp_path / "run" / "flow" / "make.log").is_file()
