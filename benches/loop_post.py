#!/usr/bin/env python3
"""Loop gain figures by Tian's injection."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hutin import measure, post, raw  # noqa: E402

# Largest departure of a break source's AC value from its setting
SOURCE_TOLERANCE = 1e-6


class PostError(Exception):
    """A raw file that does not hold the two runs of the injection."""


def _check_runs(plots, breaks):
    if len(plots) != 2:
        raise PostError(f"expected the voltage and the current run, found {len(plots)} plots")
    for plot in plots:
        if not plot.complex:
            raise PostError(f"plot '{plot.name}' is not an AC plot")
    run1, run2 = plots
    freq = run1.get("frequency")
    if not np.array_equal(freq, run2.get("frequency")):
        raise PostError("the two runs differ in frequency")

    # Check that each break source is set in the voltage run and off in the current run
    for probe, driven, sign in breaks:
        for number, run, value in ((1, run1, sign), (2, run2, 0.0)):
            source = run.get(probe) - run.get(driven)
            error = float(np.max(np.abs(source - value)))
            if error > SOURCE_TOLERANCE:
                raise PostError(f"{probe} - {driven} departs by {error:.3g} from {value:+g} in run {number}")
    return freq, run1, run2


def differential_loop(plots):
    """Frequencies, half-circuit loop gain at the OTA outputs, and the voltage run."""
    freq, run1, run2 = _check_runs(
        plots, (("v(outp)", "v(outp_ota)", 1.0), ("v(outn)", "v(outn_ota)", -1.0))
    )

    # Take the differential half of each run
    def half(run):
        vx = 0.5 * (run.get("v(outp)") - run.get("v(outn)"))
        ix = 0.5 * (run.get("i(vinjp)") - run.get("i(vinjn)"))
        return vx, ix

    return freq, measure.tian_loop_gain(*half(run1), *half(run2)), run1


def differential(plots):
    """Half-circuit loop gain at the OTA outputs and the feedback factor."""
    freq, loop, run1 = differential_loop(plots)
    f_c, margin = measure.crossover(freq, loop)
    fed = run1.get("v(colp)") - run1.get("v(coln)")
    out = run1.get("v(outp)") - run1.get("v(outn)")
    beta = measure.feedback_factor(freq, fed, out, f_c)
    ugf = measure.unity_gain_frequency(f_c, beta)
    print(f"loop gain {abs(loop[0]):.4g} at {freq[0]:.4g} Hz")
    return {"f_c_mhz": f_c / 1e6, "beta": beta, "ugf_mhz": ugf / 1e6, "pm_deg": margin}


def common_mode(plots):
    """Common-mode loop gain at the OTA's vcmfb gate."""
    freq, run1, run2 = _check_runs(plots, (("v(vcmfb_ota)", "v(vcmfb)", 1.0),))
    loop = measure.tian_loop_gain(
        run1.get("v(vcmfb_ota)"), run1.get("i(vinj)"), run2.get("v(vcmfb_ota)"), run2.get("i(vinj)")
    )
    f_c, margin = measure.crossover(freq, loop)
    print(f"loop gain {abs(loop[0]):.4g} at {freq[0]:.4g} Hz")
    return {"f_c_mhz": f_c / 1e6, "pm_deg": margin}


MODES = {"loop": differential, "cmloop": common_mode}


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        print(f"usage: loop_post.py {'|'.join(MODES)}", file=sys.stderr)
        return 2
    mode = sys.argv[1]

    # Read both runs and compute the figures
    try:
        figures = MODES[mode](post.run_plots(f"{mode}.raw"))
    except (raw.RawError, measure.MeasureError, PostError) as error:
        print(f"{mode}: {error}", file=sys.stderr)
        return 1
    post.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
