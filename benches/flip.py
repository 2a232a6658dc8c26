#!/usr/bin/env python3
"""Firing point against the threshold, charge swept."""

import argparse
import concurrent.futures
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import flip, neuron, session  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "flip_trial.spice"
COLUMN = ROOT / "benches" / "column.spice"
WIRING = ROOT / "spice" / "wiring.spice"

THRESHOLDS = (-0.55, -0.3, 0.0, 0.3, 0.55)
VOCM = 0.9

# Threshold pins through 1 kohm and 1 pF for every threshold, and the ends of
# full scale also through a stiff and a weak driver
DRIVE = 1e3
DRIVES = (100.0, 5e3)
EXTREMES = (-0.55, 0.55)

# Packet widths: the other side holds BASE_WIDTH, the searched side BASE_WIDTH plus the step
BASE_WIDTH = 0.5e-9

# Output per second of packet width, about 0.12 V/ns at tt. It only places the gain
# trial, at the threshold or, for a small one, SMALL_TARGET beside zero.
NOMINAL_GAIN = 0.12e9
SMALL_TARGET = 0.15

# Search: first trials 0.3 mV either side of the threshold, done at a 1 mV bracket
HALF_WIDTH = 0.3e-3
LARGEST_BRACKET = 1e-3
MOST_TRIALS = 16


def label(threshold, shift, drive=DRIVE):
    """Figure name part of one search, such as p0p30, m0p55_cm_p5 or p0p55_r100."""
    text = f"{abs(threshold):.2f}".replace(".", "p")
    if threshold > 0:
        text = "p" + text
    elif threshold < 0:
        text = "m" + text
    if shift:
        millivolts = round(shift * 1e3)
        text += f"_cm_{'p' if millivolts > 0 else 'm'}{abs(millivolts)}"
    if drive != DRIVE:
        text += f"_r{drive / 1e3:g}k" if drive >= 1e3 else f"_r{drive:g}"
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
    """Runs the trials of one search in one ngspice session, in its own folder."""

    def __init__(self, folder, threshold, shift, drive, includes, cf_wiring):
        self.folder = folder
        self.count = 0
        text = TEMPLATE.read_text().replace("@CF_WIRING@", f"{cf_wiring:.6e}")
        deck, self.setup, self.trial = session.split_control(text)
        title, body = deck.split("\n", 1)

        # Write the circuit, with the search's threshold and a first packet
        lines = [f"{title}, threshold {threshold:+.2f} V"]
        lines += [f".include {path}" for path in includes]
        lines.append(
            f".param vth={threshold:.6g} cm_shift={shift:.6g} rth={drive:.6g} "
            f"width_p={BASE_WIDTH:.9e} width_n={BASE_WIDTH:.9e}"
        )
        (folder / "search.spice").write_text("\n".join(lines) + "\n" + body)
        self.session = session.Session(folder / "search.spice", folder, folder / "search.log")
        self.session.run(self.setup)

    def __call__(self, step):
        name = f"trial {self.count}"
        self.count += 1
        width_p, width_n = widths(step)
        commands = [f"alterparam width_p = {width_p:.9e}", f"alterparam width_n = {width_n:.9e}", "reset",
                    *self.trial, "destroy all"]
        try:
            return flip.parse_trial(self.session.run(commands))
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}, see {self.folder / 'search.log'}") from None

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        return self.session.__exit__(kind, value, traceback)


def search_case(case):
    """Worker: one threshold's search. Returns (case, Flip or None, message)."""
    threshold, shift, drive, folder, includes, cf_wiring = case
    name = label(threshold, shift, drive)

    def report(text):
        print(f"flip {name}: {text}", flush=True)

    try:
        folder.mkdir(parents=True, exist_ok=True)
        with Trials(folder, threshold, shift, drive, includes, cf_wiring) as trials:
            result = flip.search(threshold, trials, gain_step(threshold), HALF_WIDTH, LARGEST_BRACKET, MOST_TRIALS,
                                 report)
    except (MeasureError, OSError) as error:
        report(f"failed: {error}")
        return case, None, str(error)
    report(
        f"flips at {result.strobe:+.6f} V, {result.error * 1e3:+.3f} mV from the threshold "
        f"({result.charge_error * 1e3:+.3f} mV by charge over Cf), bracket {result.bracket * 1e3:.3f} mV, "
        f"{result.trials} trials"
    )
    return case, result, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--thresholds", type=float, nargs="+",
                        help="thresholds in volts, all through 1 kohm (default: the full set with its drives)")
    parser.add_argument("--cm-shifts", type=float, nargs="+", default=[0.0],
                        help="threshold common-mode shifts in volts")
    parser.add_argument("--jobs", type=int, default=0, help="worker processes (default: one a search)")
    arguments = parser.parse_args()

    try:
        files = session.trial_includes(TEMPLATE, COLUMN, WIRING)
        cf_wiring = neuron.plate_coupling(pathlib.Path(files[1]).read_text())
    except MeasureError as error:
        print(f"flip: error: {error}", file=sys.stderr)
        return 1
    run_folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    searched = [(threshold, DRIVE) for threshold in arguments.thresholds or THRESHOLDS]
    if not arguments.thresholds:
        searched += [(threshold, drive) for drive in DRIVES for threshold in EXTREMES]
    cases = [
        (threshold, shift, drive, run_folder / f"search_{label(threshold, shift, drive)}", files, cf_wiring)
        for shift in arguments.cm_shifts
        for threshold, drive in searched
    ]
    jobs = arguments.jobs or len(cases)
    print(f"flip: {len(cases)} searches of at most {MOST_TRIALS} trials on {jobs} workers", flush=True)

    # Search every threshold in its own worker
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(search_case, cases))
    failures = [(case, message) for case, result, message in results if result is None]
    for (threshold, shift, drive, _, _, _), message in failures:
        where = f"{threshold:+.2f} V (common mode {shift * 1e3:+.0f} mV, pins through {drive:g} ohm)"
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
    for (threshold, shift, drive, _, _, _), result, _ in results:
        name = label(threshold, shift, drive)
        print(f"error_{name}_mv = {result.error * 1e3:.4f}")
        print(f"charge_error_{name}_mv = {result.charge_error * 1e3:.4f}")
        print(f"decide_error_{name}_mv = {(result.decide - result.threshold) * 1e3:.4f}")
        print(f"late_error_{name}_mv = {(result.late - result.threshold) * 1e3:.4f}")
        print(f"common_{name}_mv = {(result.common - VOCM) * 1e3:.4f}")
        print(f"bracket_{name}_mv = {result.bracket * 1e3:.4f}")
        print(f"trials_{name} = {result.trials}")
    worst, index = flip.worst_error([result.error for _, result, _ in results])
    threshold, shift, drive = results[index][0][:3]
    print(f"flip: worst at {threshold:+.2f} V (common mode {shift * 1e3:+.0f} mV, pins through {drive:g} ohm)")
    print(f"trials = {sum(result.trials for _, result, _ in results)}")
    print(f"flip_error_signed_mv = {worst * 1e3:.4f}")
    print(f"flip_error_mv = {abs(worst) * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
