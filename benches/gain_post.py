#!/usr/bin/env python3
"""Open-loop and common-mode gains with the offset corrected."""

import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import measure, post, raw  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

# Output common mode, as far from vocm as the benches' operating point check allows
CM_LIMIT = 10e-3

# Largest drift of a held input over a sweep
HOLD_TOLERANCE = 1e-6

# The sweep's zero crossing lies offset/A0 from the unity-gain input, plus the solver's resolution
CORRECTION_TOLERANCE = 1e-6

OPERATING_POINT = "Operating Point"
SWEEP = "DC transfer characteristic"


def _point(plot, name):
    values = np.asarray(plot.get(name))
    if values.size != 1:
        raise MeasureError(f"'{name}' in plot '{plot.name}' has {values.size} points, not one")
    return float(np.real(values[0]))


def _plots(plots, sweeps):
    names = [plot.name for plot in plots]
    expected = [OPERATING_POINT] + [SWEEP] * sweeps
    if names != expected:
        raise MeasureError(f"the raw file holds {names}, not {expected}")
    return plots[0], plots[1:]


def _inputs(sweep):
    """Differential input of the OTA (inp - inn, that is coln - colp) and the input common mode."""
    colp, coln = (np.asarray(sweep.get(name), dtype=float) for name in ("v(colp)", "v(coln)"))
    return coln - colp, (colp + coln) / 2


def _check_cm(outp, outn, vocm, where):
    error = (outp + outn) / 2 - vocm
    if abs(error) > CM_LIMIT:
        raise MeasureError(
            f"output common mode is {1e3 * error:+.2f} mV from vocm {where}, beyond {1e3 * CM_LIMIT:g} mV"
        )


def _held(values, level, name, where):
    drift = float(np.max(np.abs(values - level)))
    if drift > HOLD_TOLERANCE:
        raise MeasureError(f"{name} moves {1e6 * drift:.3g} uV from {1e3 * level:.4f} mV over the {where}")


def differential(op, sweep):
    """Unity-gain offset, and the open-loop gain and zero crossing of the sweep around it."""
    outp0, outn0, vocm = (_point(op, name) for name in ("v(outp)", "v(outn)", "v(vocm)"))
    colp0, coln0 = _point(op, "v(colp)"), _point(op, "v(coln)")
    _check_cm(outp0, outn0, vocm, "in unity gain")
    offset = coln0 - colp0

    # Check the sweep holds the input common mode and passes through the unity-gain input
    vid, vic = _inputs(sweep)
    _held(vic, (colp0 + coln0) / 2, "the input common mode", "differential sweep")
    if not vid.min() < offset < vid.max():
        raise MeasureError(
            f"the differential sweep spans {1e3 * vid.min():.4f} to {1e3 * vid.max():.4f} mV, "
            f"which misses the unity-gain input {1e3 * offset:.4f} mV"
        )

    # Find the crossing and the slope there
    outp, outn = (np.asarray(sweep.get(name), dtype=float) for name in ("v(outp)", "v(outn)"))
    crossing, gain = measure.open_loop_gain(vid, outp - outn)
    if gain < 0:
        raise MeasureError(f"the open-loop gain is {gain:.4g}, negative (inputs or outputs swapped)")
    correction = crossing - offset
    allowed = 2 * abs(offset) / gain + CORRECTION_TOLERANCE
    if abs(correction) > allowed:
        raise MeasureError(
            f"the sweep crosses zero {1e6 * correction:+.3g} uV from the unity-gain input, "
            f"beyond {1e6 * allowed:.3g} uV, so the offset was not corrected"
        )
    vocm_swept = np.asarray(sweep.get("v(vocm)"), dtype=float)
    at = (float(np.interp(crossing, vid, outp)), float(np.interp(crossing, vid, outn)))
    _check_cm(*at, float(np.interp(crossing, vid, vocm_swept)), "at the crossing")
    return crossing, gain, {
        "offset_mv": 1e3 * offset,
        "sweep_offset_mv": 1e3 * crossing,
        "open_loop_gain": gain,
        "open_loop_gain_db": measure.gain_db(gain),
    }


def gain_figures(plots):
    op, (sweep,) = _plots(plots, 1)
    _, _, figures = differential(op, sweep)
    return figures


def cmgain_figures(plots):
    op, (sweep, common) = _plots(plots, 2)
    crossing, gain, found = differential(op, sweep)

    # Check the common-mode sweep holds the differential input at the crossing
    vid, vic = _inputs(common)
    _held(vid, crossing, "the differential input", "common-mode sweep")
    outp, outn, vocm = (np.asarray(common.get(name), dtype=float) for name in ("v(outp)", "v(outn)", "v(vocm)"))
    for i in range(vic.size):
        _check_cm(outp[i], outn[i], vocm[i], f"at an input common mode of {vic[i]:.3f} V")

    to_differential, to_common_mode = measure.common_mode_gain(vic, outp, outn)
    return {
        "offset_mv": found["offset_mv"],
        "differential_gain_db": found["open_loop_gain_db"],
        "cm_gain": to_differential,
        "cm_gain_db": measure.gain_db(to_differential),
        "cm_to_cm_gain": to_common_mode,
        "cm_to_cm_gain_db": measure.gain_db(to_common_mode),
        "cmrr_db": measure.common_mode_rejection_db(gain, to_differential),
    }


MODES = {"gain": gain_figures, "cmgain": cmgain_figures}


def main(argv):
    if len(argv) != 2 or argv[1] not in MODES:
        print(f"usage: gain_post.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        figures = MODES[mode](post.run_plots(f"{mode}.raw"))
    except (raw.RawError, MeasureError) as error:
        print(f"{mode}: {error}", file=sys.stderr)
        return 1
    post.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
