"""Settling figure of the settle bench, from RC steps of known time constant."""

import math
import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "settle_steps.spice"
POST = ROOT / "benches" / "settle_post.py"
SETTLE_TAUS = math.log(200)


def simulate(folder, **params):
    """Run the case deck with some parameters changed, in its own folder."""
    text = CASE.read_text()
    for name, value in params.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        assert count == 1, name
    (folder / "case.spice").write_text(text)
    print(f"simulating {params or 'the nominal case'} in {folder}")
    subprocess.run(["ngspice", "-b", "case.spice"], cwd=folder, check=True,
                   capture_output=True, text=True, timeout=600)
    return folder


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    completed = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                               env=environment, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", completed.stdout, re.M))
    return completed, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("tau_p, tau_n", [(1.0, 1.5), (1.5, 1.0)])
def test_worst_step_in_both_orders(tmp_path, tau_p, tau_n):
    completed, figures = run_post(simulate(tmp_path, tau_p=f"{tau_p}n", tau_n=f"{tau_n}n"))
    assert completed.returncode == 0, completed.stderr
    assert figures["settle_positive_ns"] == pytest.approx(tau_p * SETTLE_TAUS, rel=0.01)
    assert figures["settle_negative_ns"] == pytest.approx(tau_n * SETTLE_TAUS, rel=0.01)
    assert figures["settle_ns"] == pytest.approx(1.5 * SETTLE_TAUS, rel=0.01)


def test_doubled_time_constant_is_seen(tmp_path):
    completed, figures = run_post(simulate(tmp_path, tau_p="2n", tau_n="1n"))
    assert completed.returncode == 0, completed.stderr
    assert figures["settle_ns"] == pytest.approx(2 * SETTLE_TAUS, rel=0.01)


def test_swapped_sign_fails(tmp_path):
    completed, _ = run_post(simulate(tmp_path, step_p="-0.4"))
    assert completed.returncode != 0
    assert "positive step" in completed.stderr


def test_missing_raw_fails(tmp_path):
    completed, figures = run_post(tmp_path)
    assert completed.returncode != 0
    assert "settle_ns" not in figures


def test_garbled_raw_fails(tmp_path):
    (tmp_path / "settle.raw").write_text("Title: garbled\nNo. Variables: x\n")
    completed, figures = run_post(tmp_path)
    assert completed.returncode != 0
    assert "settle_ns" not in figures


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, str(POST)], capture_output=True, text=True,
                               env=environment, timeout=60)
    assert completed.returncode != 0
