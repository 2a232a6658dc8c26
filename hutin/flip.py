"""Firing point against the threshold."""

import dataclasses
import math
import re

from hutin.measure import MeasureError, worst
from hutin.spicelog import check_log

# Values of the line that a trial deck echoes, in volts, coulombs, farads and seconds
FIELDS = ("strobe", "decide", "late", "common", "threshold", "charge", "cf", "sampled", "clkc", "cmp", "fire", "supply")

# Logic levels as shares of the supply
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9

# Two readings of one threshold pin pair may differ by this much (V)
THRESHOLD_TOLERANCE = 1e-4

# The one line of values that a trial deck echoes
_TRIAL = re.compile(r"^flip_trial\b(.*)$", re.M)


@dataclasses.dataclass(frozen=True)
class Record:
    """One trial of a search: the searched charge step, its values and its decision."""

    step: float
    values: dict
    fired: bool


@dataclasses.dataclass(frozen=True)
class Flip:
    """Firing point of one threshold's search, all in volts."""

    error: float
    bracket: float
    charge_error: float
    threshold: float
    strobe: float
    late: float
    decide: float
    common: float
    cf: float
    trials: int


def parse_trial(text):
    """Values of the one flip_trial line of a trial deck's log."""
    check_log(text)
    lines = _TRIAL.findall(text)
    if not lines:
        raise MeasureError("the log has no flip_trial line")
    if len(lines) > 1:
        raise MeasureError(f"the log has {len(lines)} flip_trial lines")

    # Read name and value pairs
    tokens = lines[0].split()
    if len(tokens) % 2:
        raise MeasureError(f"garbled flip_trial line: {lines[0].strip()}")
    values = {}
    for name, text_value in zip(tokens[0::2], tokens[1::2]):
        if name not in FIELDS:
            raise MeasureError(f"the flip_trial line has an unknown field '{name}'")
        if name in values:
            raise MeasureError(f"the flip_trial line repeats '{name}'")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"'{name}' is not a number ('{text_value}')") from None
        if not math.isfinite(value):
            raise MeasureError(f"'{name}' is not finite")
        values[name] = value
    missing = [name for name in FIELDS if name not in values]
    if missing:
        raise MeasureError("the flip_trial line lacks " + ", ".join(missing))
    return values


def decide(values):
    """True when a trial fired, from the comparator latch and the fire bit, which must agree."""
    supply = values["supply"]
    if supply <= 0:
        raise MeasureError(f"supply of {supply:g} V")
    if values["sampled"] >= values["clkc"]:
        raise MeasureError(
            f"the strobe output was sampled at {values['sampled'] * 1e9:.3f} ns, "
            f"after clkc rose at {values['clkc'] * 1e9:.3f} ns"
        )
    bits = []
    for name in ("cmp", "fire"):
        share = values[name] / supply
        if share >= HIGH_LEVEL:
            bits.append(True)
        elif share <= LOW_LEVEL:
            bits.append(False)
        else:
            raise MeasureError(f"{name} is at {values[name]:.3f} V, neither low nor high")
    if bits[0] != bits[1]:
        raise MeasureError(f"the latch says {int(bits[0])} and the fire bit {int(bits[1])}")
    return bits[0]


def search_bracket(threshold, step, strobe, margin):
    """Bracket of the charge step around a threshold, from the gain of one trial.

    The gain is strobe/step. The centre is one Newton step from the
    trial to the threshold, so the trial's offset drops out, and the
    bracket reaches margin volts either side of it. Returns (low, high).
    """
    if step == 0:
        raise MeasureError("the gain trial has no charge")
    if margin <= 0:
        raise MeasureError(f"margin of {margin:g} V")
    gain = strobe / step
    if not gain > 0 or not math.isfinite(gain):
        raise MeasureError(f"the gain trial gives {strobe:+.4f} V for a step of {step:+.4g}, a gain of the wrong sign")
    centre = step + (threshold - strobe) / gain
    return centre - margin / gain, centre + margin / gain


class Bisection:
    """Bisection of the charge step between a low end that must not fire and a high end that must."""

    def __init__(self, low, high):
        if not low < high:
            raise MeasureError(f"empty bracket [{low:g}, {high:g}]")
        self.low = low
        self.high = high
        self.quiet_seen = False
        self.fired_seen = False

    @property
    def next(self):
        return 0.5 * (self.low + self.high)

    def update(self, step, fired):
        if not self.low < step < self.high:
            raise MeasureError(f"step {step:g} is outside the bracket [{self.low:g}, {self.high:g}]")
        if fired:
            self.high = step
            self.fired_seen = True
        else:
            self.low = step
            self.quiet_seen = True

    def check(self):
        """Raise unless trials inside the bracket both fired and stayed quiet."""
        if not self.quiet_seen:
            raise MeasureError("every trial in the bracket fired, so the bracket does not straddle the flip")
        if not self.fired_seen:
            raise MeasureError("no trial in the bracket fired, so the bracket does not straddle the flip")


def flip_error(records, largest_bracket):
    """Firing point from the trials of one search.

    The error is the mean strobe output of the last trial that did not
    fire and the first that did, less the threshold at the pins. Every
    trial that fired must have had a larger charge step and seen more
    output than every one that did not.
    """
    if largest_bracket <= 0:
        raise MeasureError(f"largest bracket of {largest_bracket:g} V")
    quiet = [record for record in records if not record.fired]
    fired = [record for record in records if record.fired]
    if not quiet:
        raise MeasureError("every trial fired, so the bracket does not straddle the flip")
    if not fired:
        raise MeasureError("no trial fired, so the bracket does not straddle the flip")

    # Check the decisions are ordered in charge and output
    below = max(quiet, key=lambda record: record.step)
    above = min(fired, key=lambda record: record.step)
    if below.step >= above.step:
        raise MeasureError(f"a trial fired at a step of {above.step:g} and one at {below.step:g} did not")
    highest_quiet = max(record.values["strobe"] for record in quiet)
    lowest_fired = min(record.values["strobe"] for record in fired)
    if highest_quiet >= lowest_fired:
        raise MeasureError(
            f"a trial fired at {lowest_fired:.6f} V and one at {highest_quiet:.6f} V did not"
        )

    # Check the threshold held
    thresholds = [record.values["threshold"] for record in records]
    if max(thresholds) - min(thresholds) > THRESHOLD_TOLERANCE:
        raise MeasureError(f"the threshold moved from {min(thresholds):.6f} to {max(thresholds):.6f} V")

    bracket = above.values["strobe"] - below.values["strobe"]
    if bracket > largest_bracket:
        raise MeasureError(f"the bracket is {bracket * 1e3:.3f} mV wide, above {largest_bracket * 1e3:.3f} mV")

    def mean(name):
        return 0.5 * (below.values[name] + above.values[name])

    threshold = mean("threshold")
    charge_output = 0.5 * (below.values["charge"] / below.values["cf"] + above.values["charge"] / above.values["cf"])
    return Flip(
        error=mean("strobe") - threshold,
        bracket=bracket,
        charge_error=charge_output - threshold,
        threshold=threshold,
        strobe=mean("strobe"),
        late=mean("late"),
        decide=mean("decide"),
        common=mean("common"),
        cf=mean("cf"),
        trials=len(records),
    )


def search(threshold, run, first_step, steps, margin, largest_bracket, report=print):
    """Bisect the charge step of one threshold and return its Flip.

    run(step) simulates one trial and returns its values. The first
    trial at first_step sets the bracket, then steps trials halve it.
    """
    records = []

    def trial(step):
        values = run(step)
        fired = decide(values)
        records.append(Record(step, values, fired))
        report(
            f"trial {len(records) - 1}: step {step * 1e9:.5f} ns, strobe {values['strobe']:+.6f} V, "
            f"threshold {values['threshold']:+.6f} V, fired {int(fired)}"
        )
        return values, fired

    # Set the bracket from the gain trial
    values, _ = trial(first_step)
    bisection = Bisection(*search_bracket(threshold, first_step, values["strobe"], margin))

    # Halve it
    for _ in range(steps):
        step = bisection.next
        _, fired = trial(step)
        bisection.update(step, fired)
    bisection.check()
    return flip_error(records, largest_bracket)


def worst_error(errors):
    """Signed error of largest magnitude and its index."""
    return worst(errors, "abs")
