"""Gain and common-mode gain post script tests."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "gain_post.py"
DECK = "gain_fd_ideal"
POST_TIMEOUT = 120

# Ideal amplifier of the case deck
A0 = 500.0
VOS = 2e-3
ACD = 0.01
ACC = 0.05


def _expected(mode, a0=A0):
    """Closed-form figures of the case deck with gain a0."""
    gain_db = 20 * math.log10(a0)
    offset_mv = 1e3 * VOS * a0 / (1 + a0)
    if mode == "gain":
        return {"offset_mv": offset_mv, "sweep_offset_mv": 1e3 * VOS, "open_loop_gain": a0, "open_loop_gain_db": gain_db}
    return {
        "offset_mv": offset_mv,
        "differential_gain_db": gain_db,
        "cm_gain": ACD,
        "cm_gain_db": 20 * math.log10(ACD),
        "cm_to_cm_gain": ACC,
        "cm_to_cm_gain_db": 20 * math.log10(ACC),
        "cmrr_db": 20 * math.log10(a0 / ACD),
    }


def _run_post(mode, folder):
    """Run the post script on folder and return its exit code, figures and error text."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    completed = subprocess.run(
        [sys.executable, str(POST), mode], cwd=ROOT, env=environment, capture_output=True, text=True,
        timeout=POST_TIMEOUT,
    )
    print(completed.stdout + completed.stderr)
    figures = {}
    for line in completed.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return completed.returncode, figures, completed.stderr


def _case(simulate, tmp_path, mode, case):
    """Folder holding one case's raw file under the bench's name."""
    folder = tmp_path / f"{mode}_{case}"
    folder.mkdir()
    shutil.copy(simulate(DECK) / f"{mode}_{case}.raw", folder / f"{mode}.raw")
    return folder


def _matches(figures, expected):
    if set(figures) != set(expected):
        return False
    return all(abs(figures[name] - value) <= 1e-4 * abs(value) for name, value in expected.items())


@pytest.mark.parametrize("mode", ["gain", "cmgain"])
def test_post_closed_form(simulate, tmp_path, mode):
    expected = _expected(mode)
    print(f"{mode} expected: " + ", ".join(f"{name} {value:.6g}" for name, value in expected.items()))
    code, figures, _ = _run_post(mode, _case(simulate, tmp_path, mode, "nominal"))
    assert code == 0
    assert _matches(figures, expected)

    # Show that a doubled gain moves the figures beyond tolerance
    print(f"{mode} with doubled gain:")
    code, figures, _ = _run_post(mode, _case(simulate, tmp_path, mode, "doubled"))
    assert code == 0
    assert not _matches(figures, expected)
    assert _matches(figures, _expected(mode, 2 * A0))


@pytest.mark.parametrize("mode", ["gain", "cmgain"])
def test_post_swapped_sign_fails(simulate, tmp_path, mode):
    code, figures, error = _run_post(mode, _case(simulate, tmp_path, mode, "swapped"))
    assert code != 0
    assert not figures
    assert "negative" in error


@pytest.mark.parametrize("mode", ["gain", "cmgain"])
def test_post_output_common_mode_off_fails(simulate, tmp_path, mode):
    code, figures, error = _run_post(mode, _case(simulate, tmp_path, mode, "shifted"))
    assert code != 0
    assert not figures
    assert "common mode" in error


@pytest.mark.parametrize("mode", ["gain", "cmgain"])
def test_post_missing_raw(tmp_path, mode):
    code, figures, error = _run_post(mode, tmp_path)
    assert code != 0
    assert not figures
    assert "cannot read" in error


@pytest.mark.parametrize("mode", ["gain", "cmgain"])
def test_post_truncated_raw(simulate, tmp_path, mode):
    folder = _case(simulate, tmp_path, mode, "nominal")
    path = folder / f"{mode}.raw"
    data = path.read_bytes()
    path.write_bytes(data[:-8])
    code, figures, error = _run_post(mode, folder)
    assert code != 0
    assert not figures
    assert "truncated" in error


@pytest.mark.parametrize("mode, other", [("gain", "cmgain"), ("cmgain", "gain")])
def test_post_wrong_sweep_count_fails(simulate, tmp_path, mode, other):
    # Give each post the other bench's file, with one sweep too many or too few
    folder = tmp_path / mode
    folder.mkdir()
    shutil.copy(simulate(DECK) / f"{other}_nominal.raw", folder / f"{mode}.raw")
    code, figures, error = _run_post(mode, folder)
    assert code != 0
    assert not figures
    assert "the raw file holds" in error
