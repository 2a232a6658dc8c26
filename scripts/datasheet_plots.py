#!/usr/bin/env python3
"""Datasheet curves from a signoff run of signoff/hutin.toml."""

import argparse
import importlib.util
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import model, raw  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


def bench_module(name):
    """A post script of benches/ as a module."""
    specification = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def report(text):
    print(f"datasheet_plots: {text}", flush=True)


def figure(width=5.0, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt, *plt.subplots(figsize=(width, height))


def save(plt, fig, axis, path):
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    report(f"wrote {path}")


def settling(spec, path):
    """Differential output of the settle bench at every corner."""
    plt, fig, axis = figure()
    for corner in CORNERS:
        plot = raw.read(spec / "settle" / corner / "settle.raw")[0]
        time = plot.get("time")
        axis.plot(time * 1e9, plot.get("vdiff"), label=corner)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn (V)")
    axis.legend(fontsize=8)
    save(plt, fig, axis, path)


def loop_gain(spec, path):
    """Differential loop gain by Tian's injection at every corner."""
    plt, fig, axis = figure(5.0, 4.2)
    axis_phase = axis.twinx()
    loop_post = bench_module("loop_post")
    for corner in CORNERS:
        freq, loop, _ = loop_post.differential_loop(raw.read(spec / "loop" / corner / "loop.raw"))
        freq = freq.real
        line, = axis.semilogx(freq, 20 * np.log10(np.abs(loop)), label=corner)
        axis_phase.semilogx(freq, np.degrees(np.unwrap(np.angle(loop))), "--", color=line.get_color())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("loop gain (dB), solid")
    axis_phase.set_ylabel("phase (deg), dashed")
    axis.legend(fontsize=8)
    save(plt, fig, axis, path)


def output_against_charge(spec, path):
    """The model bench's transistor frames and the model's outputs against the frames' charge."""
    folder = spec / "model" / "tt"
    transistor = model.records((folder / "neuron.log").read_text(), "model_neuron", ("vout", "vcm", "qp", "qn"))
    predicted = model.records((folder / "model.log").read_text(), "model_frame",
                              ("vout", "outp", "outn", "vth", "charge", "time"))
    plt, fig, axis = figure()
    axis.plot([(frame["qp"] - frame["qn"]) * 1e12 for frame in transistor],
              [frame["vout"] for frame in transistor], "o", label="transistors, every analog cell extracted")
    axis.plot([frame["charge"] * 1e12 for frame in predicted], [frame["vout"] for frame in predicted], "x",
              label="model")
    axis.set_xlabel("Qp - Qn delivered (pC)")
    axis.set_ylabel("vout at the strobe (V)")
    axis.legend(fontsize=8)
    save(plt, fig, axis, path)


def flip(spec, path):
    """Flip error of the flip bench at each threshold, with each threshold driver."""
    text = (spec / "flip" / "tt" / "command.log").read_text()
    drives = {}
    for name, drive, value in re.findall(r"^error_([mp]?\d+p\d+)(_r\w+)?_mv = (\S+)$", text, re.M):
        sign = -1 if name.startswith("m") else 1
        threshold = sign * float(name.lstrip("mp").replace("p", "."))
        label = {"": "1 kohm", "_r100": "100 ohm", "_r5k": "5 kohm"}.get(drive, drive)
        drives.setdefault(label, []).append((threshold, float(value)))
    if len(drives.get("1 kohm", [])) < 5:
        raise MeasureError("the flip bench's log holds fewer than 5 thresholds through 1 kohm")
    plt, fig, axis = figure()
    for (label, points), marker in zip(sorted(drives.items()), ("o-", "s", "^")):
        points.sort()
        axis.plot([point[0] for point in points], [point[1] for point in points], marker, label=label)
    axis.axhline(10, color="gray", linestyle=":")
    axis.axhline(-10, color="gray", linestyle=":")
    axis.set_xlabel("threshold (V)")
    axis.set_ylabel("output at the flip less threshold (mV)")
    axis.legend(fontsize=8, title="threshold pins through", title_fontsize=8)
    save(plt, fig, axis, path)


def mismatch(spec, path):
    """Threshold error of the 30 mismatch samples."""
    errors = []
    for sample in range(1, 31):
        log = (spec / "mismatch" / f"tt_sample_{sample}" / "command.log").read_text()
        found = re.findall(r"^threshold_error_mv = (\S+)$", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"sample {sample} printed {len(found)} threshold errors")
        errors.append(float(found[0]))
    plt, fig, axis = figure()
    axis.hist(errors, bins=12)
    axis.set_xlabel("threshold error at +0.57 V (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"30 samples, mean {np.mean(errors):+.2f} mV, sigma {np.std(errors, ddof=1):.2f} mV", fontsize=9)
    save(plt, fig, axis, path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run folder, such as build/signoff/hutin")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder for the PNG files")
    arguments = parser.parse_args()
    spec = pathlib.Path(arguments.run) / "spec"
    doc = pathlib.Path(arguments.doc)
    try:
        settling(spec, doc / "settling.png")
        loop_gain(spec, doc / "loop_gain.png")
        output_against_charge(spec, doc / "output_charge.png")
        flip(spec, doc / "flip.png")
        mismatch(spec, doc / "mismatch.png")
    except (MeasureError, raw.RawError, OSError) as error:
        print(f"datasheet_plots: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
