"""Noise and supply rejection post script tests."""

import dataclasses
import importlib.util
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest

from hutin import raw
from hutin.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "noise_post.py"
POST_TIMEOUT = 120

BOLTZMANN = 1.380649e-23
KELVIN = 333.15
TOLERANCE = 1e-3

# Ideal integrator, comparator stage and window of the noise case
CF = 1e-12
R_LEAK = 1e9
R_FILTER = 1e3
C_FILTER = 1e-12
R_STAGE = 2e3
GATE_SHARE = 0.8
SAMPLING_CAP = 0.5e-12

# Clock through 0.9 V at 1.05 ns, latch mean through 1.75 V at 1.2 ns plus 50 mV at 2.25 V/ns
WINDOW = 1.2e-9 + 0.05 / 2.25e9 - 1.05e-9
F_LOW = 1 / (2 * math.pi * 40e-9)
F_HIGH = 10e9
F_START = 100e3

# Supply case
SUPPLY_GAIN = 3e-3

NOISE = "Noise Spectral Density Curves"
SWEEP = "DC transfer characteristic"


def _load_post():
    spec = importlib.util.spec_from_file_location("noise_post", POST)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


post = _load_post()


def _lorentzian_power(r, c, f_low, f_high):
    """Integral of 4kTR / (1 + (f/fc)^2) over [f_low, f_high]."""
    corner = 1 / (2 * math.pi * r * c)
    return 4 * BOLTZMANN * KELVIN * r * corner * (math.atan(f_high / corner) - math.atan(f_low / corner))


def _integrator_noise(f_low, f_high):
    """Differential noise of both ideal sides over the band, in volts rms."""
    side = _lorentzian_power(R_LEAK, CF, f_low, f_high) + _lorentzian_power(R_FILTER, C_FILTER, f_low, f_high)
    return math.sqrt(2 * side)


def _expected():
    integrator = _integrator_noise(F_LOW, F_HIGH)
    reset = math.sqrt(2 * BOLTZMANN * KELVIN / CF)
    comparator = math.sqrt(4 * BOLTZMANN * KELVIN * R_STAGE * (1 / (2 * WINDOW) - F_LOW))
    sampling = math.sqrt(2 * BOLTZMANN * KELVIN / (GATE_SHARE * SAMPLING_CAP))
    return {
        "cf_pf": CF * 1e12,
        "evaluation_window_ps": WINDOW * 1e12,
        "gate_share": GATE_SHARE,
        "sampling_cap_pf": SAMPLING_CAP * 1e12,
        "integrator_noise_mvrms": integrator * 1e3,
        "integrator_noise_below_band_mvrms": _integrator_noise(F_START, F_LOW) * 1e3,
        "reset_ktc_mvrms": reset * 1e3,
        "comparator_noise_mvrms": comparator * 1e3,
        "sampling_ktc_mvrms": sampling * 1e3,
        "output_noise_mvrms": math.sqrt(integrator**2 + reset**2 + comparator**2 + sampling**2) * 1e3,
    }


def _run(mode, folder, environment=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder)) if environment is None else environment
    print(f"running noise_post.py {mode} on {folder}")
    completed = subprocess.run(
        [sys.executable, str(POST), mode],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=POST_TIMEOUT,
    )
    print(completed.stdout + completed.stderr)
    return completed


def _figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return figures


def _replace(plots, plot_name, names, change):
    """Copy of the plots with change applied to those vectors of the plots called plot_name."""
    copies = []
    for plot in plots:
        vectors = dict(plot.vectors)
        for name in names:
            if plot.name == plot_name and name in vectors:
                vectors[name] = change(vectors[name])
        copies.append(dataclasses.replace(plot, vectors=vectors))
    return copies


@pytest.fixture(scope="module")
def noise_case(simulate):
    return simulate("noise_ideal")


@pytest.fixture(scope="module")
def supply_case(simulate):
    return simulate("noise_supply")


@pytest.fixture(scope="module")
def noise_plots(noise_case):
    return raw.read(noise_case / "noise.raw")


def test_noise_known_answer(noise_case):
    completed = _run("noise", noise_case)
    assert completed.returncode == 0
    figures = _figures(completed.stdout)
    for name, value in _expected().items():
        assert figures[name] == pytest.approx(value, rel=TOLERANCE), name
    assert "estimate from .noise" in completed.stdout


def test_noise_factor_of_two_moves_each_part(noise_plots):
    expected = _expected()
    cases = [
        (NOISE, ["onoise_spectrum"], lambda v: 2 * v, "integrator_noise_mvrms"),
        (NOISE, ["inoise_spectrum"], lambda v: 2 * v, "comparator_noise_mvrms"),
        ("AC Analysis", ["v(outp)", "v(outn)"], lambda v: v / 2, "reset_ktc_mvrms"),
        ("AC Analysis", ["v(csprobe)"], lambda v: 2 * v, "sampling_ktc_mvrms"),
        ("AC Analysis", ["v(cgp)", "v(cgn)"], lambda v: v / 2, "sampling_ktc_mvrms"),
        ("Transient Analysis", ["time"], lambda v: 2 * v, "comparator_noise_mvrms"),
    ]
    for plot_name, names, change, part in cases:
        changed = post.noise_figures(_replace(noise_plots, plot_name, names, change))
        print(f"{' '.join(names)} changed: {part} = {changed[part]:.6g} against {expected[part]:.6g}")
        assert abs(changed[part] / expected[part] - 1) > 10 * TOLERANCE
        assert abs(changed["output_noise_mvrms"] / expected["output_noise_mvrms"] - 1) > TOLERANCE


def test_noise_swapped_sign_fails(noise_plots):
    swapped = _replace(noise_plots, "AC Analysis", ["v(outp)", "v(outn)"], lambda v: -v)
    with pytest.raises(MeasureError, match="phase"):
        post.noise_figures(swapped)


def test_noise_swapped_gate_sign_fails(noise_plots):
    swapped = _replace(noise_plots, "AC Analysis", ["v(cgp)"], lambda v: -v)
    with pytest.raises(MeasureError, match="gates"):
        post.noise_figures(swapped)


def test_noise_wrong_phase_fails(noise_plots):
    with pytest.raises(MeasureError, match="p2"):
        post.noise_figures(_replace(noise_plots, "Operating Point", ["v(p2)"], lambda v: 0 * v))


def test_noise_negative_density_fails(noise_plots):
    with pytest.raises(MeasureError, match="negative"):
        post.noise_figures(_replace(noise_plots, NOISE, ["onoise_spectrum"], lambda v: -v))


def test_supply_known_answer(supply_case):
    completed = _run("psrr", supply_case)
    assert completed.returncode == 0
    figures = _figures(completed.stdout)
    assert figures["supply_gain"] == pytest.approx(SUPPLY_GAIN, rel=TOLERANCE)
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(SUPPLY_GAIN), abs=0.01)


def test_supply_factor_of_two_moves_rejection(supply_case):
    plots = raw.read(supply_case / "psrr.raw")
    sweep = [p for p in plots if p.name == SWEEP][0]
    centre = np.asarray(sweep.get("v(outn)"))[sweep.points // 2]
    doubled = _replace(plots, SWEEP, ["v(outn)"], lambda v: centre + 2 * (v - centre))
    figures = post.psrr_figures(doubled)
    print(f"outn slope doubled: psrr_db = {figures['psrr_db']:.4g}")
    assert figures["psrr_db"] == pytest.approx(-20 * math.log10(4e-3), abs=0.01)


@pytest.mark.parametrize("mode", ["noise", "psrr"])
def test_missing_raw_fails(mode, tmp_path):
    completed = _run(mode, tmp_path)
    assert completed.returncode != 0
    assert "cannot read" in completed.stderr


@pytest.mark.parametrize("mode", ["noise", "psrr"])
def test_garbled_raw_fails(mode, tmp_path):
    (tmp_path / f"{mode}.raw").write_text("Title: garbled\nPlotname: none\n")
    assert _run(mode, tmp_path).returncode != 0


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert _run("noise", ROOT, environment).returncode != 0


def test_stage_copy_matches_comparator():
    post.check_stage_copy(ROOT / "benches" / "noise.spice", ROOT / "spice" / "comparator.spice")


def test_stage_copy_change_fails(tmp_path):
    deck = tmp_path / "noise.spice"
    text = (ROOT / "benches" / "noise.spice").read_text()
    lines = [re.sub(r"W=[0-9.]+", "W=99", line) if line.startswith("XR2 ") else line
             for line in text.splitlines()]
    assert lines != text.splitlines()
    deck.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="XR2"):
        post.check_stage_copy(deck, ROOT / "spice" / "comparator.spice")
