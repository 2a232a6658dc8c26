#!/usr/bin/env python3
"""Settling time of the integrator to 0.5% of both output steps."""

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from hutin import measure, post, raw  # noqa: E402

BAND = 0.005
STEPS = {"positive": (55e-9, 74e-9, +1), "negative": (95e-9, 114e-9, -1)}
SMALLEST_STEP = 0.2


def settle(plots):
    plot = plots[0]
    time = plot.get("time")
    vdiff = plot.get("vdiff")
    results = []
    for name, (start, end, sign) in STEPS.items():
        inside = time <= end
        final = float(vdiff[inside][-1])
        if sign * final < SMALLEST_STEP:
            raise measure.MeasureError(f"{name} step reached {final:+.3f} V")
        band = BAND * abs(final)
        seconds = measure.settling_time(time[inside], vdiff[inside], start, final, band=band)
        print(f"step_{name}_v = {final:.4f}")
        print(f"settle_{name}_ns = {seconds * 1e9:.3f}")
        results.append(seconds)
    worst, _ = measure.worst(results, "max")
    return worst


def main():
    try:
        worst = settle(post.run_plots("settle.raw"))
    except (raw.RawError, measure.MeasureError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1
    print(f"settle_ns = {worst * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
