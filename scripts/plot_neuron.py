#!/usr/bin/env python3
"""Plot of the neuron's outputs and fire bits."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from hutin import raw  # noqa: E402


# The placed run's frame 0 repeats fixed frame 12, which starts at 540 ns
SPLICE_NS = 540.0
PLACED_SHIFT_NS = 480.0


def main():
    if len(sys.argv) != 4:
        print("usage: plot_neuron.py FIXED_RAW PLACED_RAW PNG", file=sys.stderr)
        return 2
    fixed_path, placed_path, target = sys.argv[1:]

    # Join the fixed run up to frame 12 and the placed run from there on
    traces = {"time": [], "v(outp)": [], "v(outn)": [], "v(fire)": [], "v(xdut.clkc)": []}
    for path, shift, keep in ((fixed_path, 0.0, lambda t: t < SPLICE_NS),
                              (placed_path, PLACED_SHIFT_NS, lambda t: t >= SPLICE_NS)):
        print(f"plot_neuron: reading {path}")
        plot = raw.read(path)[0]
        time = plot.get("time") * 1e9 + shift
        inside = keep(time)
        traces["time"].append(time[inside])
        for name in list(traces)[1:]:
            traces[name].append(plot.get(name)[inside])
    time, outp, outn, fire, clock = (np.concatenate(traces[name]) for name in traces)

    # Draw the outputs above the comparator clock and the fire bit
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5),
                                         gridspec_kw={"height_ratios": [2, 1]})
    top.plot(time, outp, label="outp")
    top.plot(time, outn, label="outn")
    top.plot(time, outp - outn, label="outp - outn", color="black", linewidth=0.8)
    top.set_ylabel("V")
    top.legend(loc="lower left", fontsize=8, ncol=3)
    top.grid(alpha=0.3)
    bottom.plot(time, clock, label="comparator clock", color="grey", linewidth=0.8)
    bottom.plot(time, fire, label="fire", color="red")
    bottom.set_xlabel("time (ns)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper left", fontsize=8)
    bottom.grid(alpha=0.3)
    figure.suptitle("HUTIN neuron at tt, twenty-two frames (every analog cell extracted)")
    figure.tight_layout()
    figure.savefig(target, dpi=90)
    print(f"plot_neuron: wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
