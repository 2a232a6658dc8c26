#!/usr/bin/env python3
"""Firing-threshold error of one mismatch sample."""

import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import flip, session  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

TEMPLATE = ROOT / "benches" / "mismatch_trial.spice"
COLUMN = ROOT / "benches" / "column.spice"
WIRING = ROOT / "spice" / "wiring.spice"
FIELDS = ("strobe", "decide", "late", "common", "threshold", "charge", "input", "sampled", "clkc", "latch", "supply")

# Threshold near full scale, where a common-mode gap would weigh most
THRESHOLD = 0.57

# Packet width of the gain trial, about 0.57 V of output at tt
FIRST_WIDTH = 3.5e-9

# Search as in the flip bench, to a 2 mV bracket
# The sample's error is the middle of its bracket, so the bracket adds 0.58 mV
# in quadrature to a spread near 6 mV, 0.03 mV.
HALF_WIDTH = 0.6e-3
LARGEST_BRACKET = 2e-3
MOST_TRIALS = 16


def report(text):
    print(f"mismatch: {text}", flush=True)


class Trials:
    """Runs one sample's trials in one ngspice session, in the run folder."""

    def __init__(self, folder, includes):
        self.folder = folder
        self.count = 0
        self.done = []
        deck, setup, self.trial = session.split_control(TEMPLATE.read_text())
        title, body = deck.split("\n", 1)

        # Write the circuit, with the threshold and a first packet
        lines = [title]
        lines += [f".include {path}" for path in includes]
        lines.append(f".param vth={THRESHOLD:.6g} width_p={FIRST_WIDTH:.9e} packet=1")
        (folder / "sample.spice").write_text("\n".join(lines) + "\n" + body)
        self.session = session.Session(folder / "sample.spice", folder, folder / "sample.log")
        self.session.run(setup)

    def __call__(self, width, packet=1):
        name = f"trial {self.count}"
        self.count += 1
        commands = [f"alterparam width_p = {width:.9e}", f"alterparam packet = {packet}", "reset", *self.trial,
                    "destroy all"]
        try:
            values = flip.parse_trial(self.session.run(commands), "mismatch_trial", FIELDS)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}, see {self.folder / 'sample.log'}") from None

        # Read the latch as the search's decision
        values = dict(values, cmp=values["latch"], cf=1.0)
        if packet:
            self.done.append(values)
        return values

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        return self.session.__exit__(kind, value, traceback)


def main():
    try:
        files = session.trial_includes(TEMPLATE, COLUMN, WIRING)
        with Trials(pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")), files) as trials:

            # Measure the output with no charge
            zero = trials(FIRST_WIDTH, packet=0)
            report(f"no charge: output {zero['strobe'] * 1e3:+.4f} mV, OTA input {zero['input'] * 1e3:+.4f} mV")

            # Search the flip, then refer its charge to the output
            result = flip.search(THRESHOLD, trials, FIRST_WIDTH, HALF_WIDTH, LARGEST_BRACKET, MOST_TRIALS, report)
        error, gain = flip.charge_referred_error([values["charge"] for values in trials.done],
                                                 [values["strobe"] for values in trials.done],
                                                 result.charge, result.threshold)
    except MeasureError as error:
        print(f"mismatch: error: {error}", file=sys.stderr)
        return 1

    # Print the sample's figures
    report(f"flip at {result.strobe:+.6f} V of output in {result.trials} trials, gain {gain * 1e-12:.4f} V/pC")
    print(f"zero_output_mv = {zero['strobe'] * 1e3:.4f}")
    print(f"ota_offset_mv = {zero['input'] * 1e3:.4f}")
    print(f"comparator_offset_mv = {result.error * 1e3:.4f}")
    print(f"trials = {result.trials + 1}")
    print(f"threshold_error_mv = {error * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
