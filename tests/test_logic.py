"""Logic bench tests."""

import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

from hutin import logic

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
KNOWN = CASES / "logic_known.log"
TWO = CASES / "logic_two.log"

# Files that the command bench reads, copied for the edited runs
PARTS = (
    "benches/logic.py",
    "benches/logic_tb.sv",
    "model/hutin.sv",
    "rtl/sequencer.sv",
    *sorted(path.relative_to(ROOT).as_posix() for path in (ROOT / "hutin").glob("*.py")),
)

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_bench(root, folder, path=None):
    """Run the command bench of a project tree and return its exit code, output and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if path is not None:
        environment["PATH"] = path
    print(f"running {root / 'benches/logic.py'} in {folder}", flush=True)
    completed = subprocess.run([sys.executable, str(root / "benches" / "logic.py")], cwd=root, env=environment,
                               capture_output=True, text=True)
    figures = dict(FIGURE.findall(completed.stdout + completed.stderr))
    return completed, figures


def copy_project(tmp_path, edit=None, leave_out=()):
    """Copy the bench's files, with one file's text edited by edit(path, text)."""
    root = tmp_path / "project"
    for part in PARTS:
        if part in leave_out:
            continue
        target = root / part
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, target)
        if edit is not None:
            text = target.read_text()
            edited = edit(part, text)
            if edited != text:
                print(f"edited {part}", flush=True)
                target.write_text(edited)
    return root


def test_known_answer():
    result = logic.read(KNOWN)
    assert result == logic.Result(checks=452, failures=3, unknown_outputs=0)


def test_count_of_two_read_exactly():
    result = logic.read(TWO)
    assert result.failures == 2
    assert result.unknown_outputs == 2


@pytest.mark.parametrize("keep", [0.5, 0.9])
def test_truncated_log_refused(keep):
    lines = KNOWN.read_text().splitlines(keepends=True)
    text = "".join(lines[: int(len(lines) * keep)])
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.parse(text)


def test_log_without_marker_refused():
    text = KNOWN.read_text().replace(logic.MARKER + "\n", "")
    with pytest.raises(logic.LogicError, match="did not finish"):
        logic.parse(text)


def test_missing_log_refused(tmp_path):
    with pytest.raises(logic.LogicError, match="missing"):
        logic.read(tmp_path / "logic_tb.log")


def test_empty_log_refused():
    with pytest.raises(logic.LogicError, match="empty"):
        logic.parse("\n\n")


@pytest.mark.parametrize("garbled", [
    "failures = 3x",
    "failures = three",
    "failures = -3",
    "failures = 3 4",
    "failures: 3",
    "failures =",
])
def test_garbled_line_refused(garbled):
    text = KNOWN.read_text().replace("failures = 3\n", garbled + "\n")
    with pytest.raises(logic.LogicError, match="garbled"):
        logic.parse(text)


def test_lost_fail_line_refused():
    text = KNOWN.read_text().replace("FAIL at 186.050 ns: frame 3 fire is 0, expected 1\n", "")
    with pytest.raises(logic.LogicError, match="FAIL lines"):
        logic.parse(text)


def test_figure_printed_twice_refused():
    text = KNOWN.read_text().replace("unknown_outputs = 0\n", "unknown_outputs = 0\nunknown_outputs = 0\n")
    with pytest.raises(logic.LogicError, match="twice"):
        logic.parse(text)


def test_fatal_run_refused():
    text = KNOWN.read_text().replace("checks = 452\n", "FATAL: logic_tb.sv:159: logic_tb: error: no end after 1000 clock cycles\nchecks = 452\n")
    with pytest.raises(logic.LogicError, match="stopped"):
        logic.parse(text)


def test_icarus_bench(tmp_path):
    completed, figures = run_bench(ROOT, tmp_path)
    print(completed.stdout[-2000:], flush=True)
    assert completed.returncode == 0, completed.stdout[-3000:] + completed.stderr
    assert figures.get("failures") == "0"
    assert figures.get("unknown_outputs") == "0"


def test_reset_test_sees_unknown_outputs(tmp_path):
    # Take the reset branch out of the three blocks that init resets
    def drop_reset(part, text):
        if part != "rtl/sequencer.sv":
            return text
        dropped, blocks = re.subn(r"or posedge init\)\n(\s+)if \(init\)", r")\n\1if (1'b0)", text)
        assert blocks == 3, f"{blocks} reset branches found"
        return dropped

    root = copy_project(tmp_path, drop_reset)
    completed, figures = run_bench(root, tmp_path / "run")
    assert completed.returncode == 0, completed.stdout[-3000:] + completed.stderr
    print(f"unknown_outputs = {figures['unknown_outputs']}, failures = {figures['failures']}", flush=True)
    assert int(figures["unknown_outputs"]) > 0
    assert int(figures["failures"]) > 0


def test_cycle_budget_gives_no_figures(tmp_path):
    def shorten(part, text):
        return text.replace("MAX_CYCLES = 1000;", "MAX_CYCLES = 100;") if part == "benches/logic_tb.sv" else text

    root = copy_project(tmp_path, shorten)
    assert "MAX_CYCLES = 100;" in (root / "benches/logic_tb.sv").read_text()
    completed, figures = run_bench(root, tmp_path / "run")
    assert completed.returncode != 0
    assert not figures
    assert "failures =" not in completed.stdout + completed.stderr
    assert "no end after 100 clock cycles" in completed.stdout
    assert "no figures" in completed.stderr


def test_missing_tool_gives_no_figures(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    completed, figures = run_bench(ROOT, tmp_path / "run", path=str(empty))
    assert completed.returncode != 0
    assert "iverilog is not on PATH" in completed.stderr
    assert not figures


def test_missing_model_gives_no_figures(tmp_path):
    root = copy_project(tmp_path, leave_out=("model/hutin.sv",))
    completed, figures = run_bench(root, tmp_path / "run")
    assert completed.returncode != 0
    assert "hutin.sv is missing" in completed.stderr
    assert not figures


def test_compiler_warning_gives_no_figures(tmp_path):
    def widen(part, text):
        return text.replace(".cmp    (cmp)", ".cmp    ({cmp, cmp})", 1) if part == "benches/logic_tb.sv" else text

    root = copy_project(tmp_path, widen)
    assert "({cmp, cmp})" in (root / "benches/logic_tb.sv").read_text()
    completed, figures = run_bench(root, tmp_path / "run")
    assert completed.returncode != 0
    assert "iverilog warned" in completed.stderr
    assert not figures
