"""Loop bench post-processing tests."""

import math
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "loop_post.py"
DECK = "loop_fd_two_stage"

# Differential half circuit
GM1, R1, C1 = 1e-3, 1e3, 397.88735772973837e-15
GM2, R2, C2 = 2e-3, 1e6, 0.2e-12
C_LOAD, C_FEEDBACK, C_INPUT = 0.3e-12, 1.2e-12, 0.9e-12

# Common-mode loop
GM3, R3, C3 = 1e-3, 1e3, 530.5164769729845e-15
GM4, R4, C4 = 1.5e-3, 1e6, 0.5e-12
C_SENSE, C_NODE, C_GATE = 0.24e-12, 0.16e-12, 0.2e-12


def _two_pole(k, w1, w2):
    """Crossover and phase margin of k / ((1 + s/w1)(1 + s/w2))."""
    roots = np.roots([1 / (w1 * w2) ** 2, 1 / w1**2 + 1 / w2**2, 1 - k**2])
    w_c = math.sqrt(float(roots[roots.real > 0].real[0]))
    margin = 180 - math.degrees(math.atan(w_c / w1) + math.atan(w_c / w2))
    return w_c / (2 * math.pi), margin


def _expected(mode, scale=1.0):
    """Closed-form figures of the case deck with its output stages scaled."""
    if mode == "loop":
        beta = C_FEEDBACK / (C_FEEDBACK + C_INPUT)
        c_total = C2 + C_LOAD + C_FEEDBACK * C_INPUT / (C_FEEDBACK + C_INPUT)
        f_c, margin = _two_pole(GM1 * R1 * scale * GM2 * R2 * beta, 1 / (R1 * C1), 1 / (R2 * c_total))
        return {"f_c_mhz": f_c / 1e6, "beta": beta, "ugf_mhz": f_c / beta / 1e6, "pm_deg": margin}
    beta = C_SENSE / (C_SENSE + C_NODE + C_GATE)
    c_total = C4 + C_SENSE * (C_NODE + C_GATE) / (C_SENSE + C_NODE + C_GATE)
    f_c, margin = _two_pole(GM3 * R3 * scale * GM4 * R4 * beta, 1 / (R3 * C3), 1 / (R4 * c_total))
    return {"f_c_mhz": f_c / 1e6, "pm_deg": margin}


def _run_post(mode, folder):
    """Run the post script on folder and return its exit code and figures."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    completed = subprocess.run(
        [sys.executable, str(POST), mode], cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120
    )
    print(completed.stdout + completed.stderr)
    figures = {}
    for line in completed.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return completed.returncode, figures


def _case(simulate, tmp_path, mode, case):
    """Folder holding the case deck's raw file of one case under the bench's name."""
    folder = tmp_path / f"{mode}_{case}"
    folder.mkdir()
    shutil.copy(simulate(DECK) / f"{mode}_{case}.raw", folder / f"{mode}.raw")
    return folder


def _matches(figures, expected):
    if set(figures) != set(expected):
        return False
    for name, value in expected.items():
        tolerance = 0.05 if name == "pm_deg" else 1e-3 * abs(value)
        if abs(figures[name] - value) > tolerance:
            return False
    return True


@pytest.mark.parametrize("mode", ["loop", "cmloop"])
def test_post_closed_form(simulate, tmp_path, mode):
    expected = _expected(mode)
    print(f"{mode} expected: " + ", ".join(f"{name} {value:.6g}" for name, value in expected.items()))
    code, figures = _run_post(mode, _case(simulate, tmp_path, mode, "nominal"))
    assert code == 0
    assert _matches(figures, expected)

    # Show that a doubled output stage moves the figures beyond tolerance
    print(f"{mode} with doubled gain:")
    code, figures = _run_post(mode, _case(simulate, tmp_path, mode, "doubled"))
    assert code != 0 or not _matches(figures, expected)
    assert code != 0 or _matches(figures, _expected(mode, 2.0))

    # Show that a reversed output stage fails
    print(f"{mode} with reversed sign:")
    code, figures = _run_post(mode, _case(simulate, tmp_path, mode, "swapped"))
    assert code != 0
    assert not figures


@pytest.mark.parametrize("mode", ["loop", "cmloop"])
def test_post_missing_raw(tmp_path, mode):
    print(f"{mode} in an empty folder:")
    code, figures = _run_post(mode, tmp_path)
    assert code != 0
    assert not figures
