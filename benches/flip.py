#!/usr/bin/env python3
"""Firing point against the threshold, charge swept."""

import argparse
import concurrent.futures
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import flip  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "flip_trial.spice"
SEQUENCER = ROOT / "build" / "sequencer" / "sequencer.spice"
CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TOP = (ROOT / "spice" / "hutin.spice", ROOT / "benches" / "column.spice")

THRESHOLDS = (-0.55, -0.3, 0.0, 0.3, 0.55)
VOCM = 0.9

# Packet widths: the other side holds BASE_WIDTH, the searched side BASE_WIDTH plus the step
BASE_WIDTH = 0.5e-9

# Output per second of packet width, about 0.12 V/ns at tt. It only places the gain
# trial, at the threshold or, for a small one, SMALL_TARGET beside zero.
NOMINAL_GAIN = 0.12e9
SMALL_TARGET = 0.15

# Search: 25 mV either side of the estimate, halved eight times to 0.2 mV
# The zero threshold's estimate comes from a trial at +0.15 V, and the running
# frames leave about 19 mV at zero charge, so the margin must cover that.
MARGIN = 0.025
STEPS = 8
LARGEST_BRACKET = 0.3e-3


def label(threshold, shift):
    """Figure name part of one search, such as p0p30 or m0p55_cm_p5."""
    text = f"{abs(threshold):.2f}".replace(".", "p")
    if threshold > 0:
        text = "p" + text
    elif threshold < 0:
        text = "m" + text
    if shift:
        millivolts = round(shift * 1e3)
        text += f"_cm_{'p' if millivolts > 0 else 'm'}{abs(millivolts)}"
    return text


def gain_step(threshold):
    """Charge step of the gain trial."""
    target = threshold if abs(threshold) >= SMALL_TARGET else threshold + SMALL_TARGET
    return target / NOMINAL_GAIN


def widths(step):
    """Packet widths (p, n) of a charge step, positive on colp."""
    if step >= 0:
        return BASE_WIDTH + step, BASE_WIDTH
    return BASE_WIDTH, BASE_WIDTH - step


class Trials:
    """Runs the trial decks of one search in its own folder."""

    def __init__(self, folder, threshold, shift, includes):
        self.folder = folder
        self.threshold = threshold
        self.shift = shift
        self.includes = includes
        self.count = 0

    def __call__(self, step):
        name = f"trial_{self.count:02d}"
        self.count += 1
        width_p, width_n = widths(step)
        title, body = TEMPLATE.read_text().split("\n", 1)

        # Write the deck
        lines = [f"{title}, threshold {self.threshold:+.2f} V, {name}"]
        lines += [f".include {path}" for path in self.includes]
        lines.append(
            f".param vth={self.threshold:.6g} cm_shift={self.shift:.6g} "
            f"width_p={width_p:.9e} width_n={width_n:.9e}"
        )
        (self.folder / f"{name}.spice").write_text("\n".join(lines) + "\n" + body)

        # Run it on one thread
        log = self.folder / f"{name}.log"
        with log.open("w") as output:
            completed = subprocess.run(
                ["ngspice", "-b", f"{name}.spice"], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT
            )
        text = log.read_text(errors="replace")
        if completed.returncode != 0:
            raise MeasureError(f"ngspice exited with {completed.returncode} on {name}, see {log}")
        try:
            return flip.parse_trial(text)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}, see {log}") from None


def search_case(case):
    """Worker: one threshold's search. Returns (case, Flip or None, message)."""
    threshold, shift, folder, includes = case
    name = label(threshold, shift)

    def report(text):
        print(f"flip {name}: {text}", flush=True)

    try:
        folder.mkdir(parents=True, exist_ok=True)
        trials = Trials(folder, threshold, shift, includes)
        result = flip.search(threshold, trials, gain_step(threshold), STEPS, MARGIN, LARGEST_BRACKET, report)
    except (MeasureError, OSError) as error:
        report(f"failed: {error}")
        return case, None, str(error)
    report(
        f"flips at {result.strobe:+.6f} V, {result.error * 1e3:+.3f} mV from the threshold "
        f"({result.charge_error * 1e3:+.3f} mV by charge over Cf), bracket {result.bracket * 1e3:.3f} mV"
    )
    return case, result, ""


def includes():
    """Files each trial deck includes, all of which must exist."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(", ".join(missing) + " not set; run the bench with signoff")
    paths = [
        pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        pathlib.Path(os.environ["PDK_ROOT"]) / CELLS,
        SEQUENCER,
        *TOP,
    ]
    for path in [*paths, TEMPLATE]:
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
    if shutil.which("ngspice") is None:
        raise MeasureError("ngspice is not on the PATH")
    return [str(path) for path in paths]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--thresholds", type=float, nargs="+", default=THRESHOLDS, help="thresholds in volts")
    parser.add_argument("--cm-shifts", type=float, nargs="+", default=[0.0],
                        help="threshold common-mode shifts in volts")
    parser.add_argument("--jobs", type=int, default=0, help="worker processes (default: one a search)")
    arguments = parser.parse_args()

    try:
        files = includes()
    except MeasureError as error:
        print(f"flip: error: {error}", file=sys.stderr)
        return 1
    run_folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    cases = [
        (threshold, shift, run_folder / f"search_{label(threshold, shift)}", files)
        for shift in arguments.cm_shifts
        for threshold in arguments.thresholds
    ]
    jobs = arguments.jobs or len(cases)
    print(f"flip: {len(cases)} searches of {STEPS + 1} trials on {jobs} workers", flush=True)

    # Search every threshold in its own worker
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(search_case, cases))
    failures = [(case, message) for case, result, message in results if result is None]
    for (threshold, shift, _, _), message in failures:
        where = f"{threshold:+.2f} V (common mode {shift * 1e3:+.0f} mV)"
        print(f"flip: error: the search at {where} failed: {message}", file=sys.stderr)
    if failures:
        return 1

    # Check every search measured the same feedback capacitance
    capacitances = [result.cf for _, result, _ in results]
    if max(capacitances) - min(capacitances) > 1e-3 * min(capacitances):
        print(f"flip: error: the feedback capacitance differs between searches ({min(capacitances):.5g} to "
              f"{max(capacitances):.5g} F)", file=sys.stderr)
        return 1

    # Print each search, then the worst
    print(f"cf_pf = {capacitances[0] * 1e12:.5f}")
    for (threshold, shift, _, _), result, _ in results:
        name = label(threshold, shift)
        print(f"error_{name}_mv = {result.error * 1e3:.4f}")
        print(f"charge_error_{name}_mv = {result.charge_error * 1e3:.4f}")
        print(f"decide_error_{name}_mv = {(result.decide - result.threshold) * 1e3:.4f}")
        print(f"late_error_{name}_mv = {(result.late - result.threshold) * 1e3:.4f}")
        print(f"common_{name}_mv = {(result.common - VOCM) * 1e3:.4f}")
        print(f"bracket_{name}_mv = {result.bracket * 1e3:.4f}")
    worst, index = flip.worst_error([result.error for _, result, _ in results])
    threshold, shift = results[index][0][:2]
    print(f"flip: worst at {threshold:+.2f} V (common mode {shift * 1e3:+.0f} mV)")
    print(f"flip_error_signed_mv = {worst * 1e3:.4f}")
    print(f"flip_error_mv = {abs(worst) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
