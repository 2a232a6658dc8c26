"""Firing point against the threshold."""

import dataclasses
import math
import re

from hutin.measure import MeasureError, worst
from hutin.spicelog import check_log

# Values of the line that a trial deck echoes, in volts, coulombs, farads and seconds
FIELDS = ("strobe", "decide", "late", "common", "threshold", "charge", "cf", "sampled", "clkc", "cmp", "supply")

# Logic levels as shares of the supply
LOW_LEVEL = 0.1
HIGH_LEVEL = 0.9

# Two readings of one threshold pin pair may differ by this much (V)
THRESHOLD_TOLERANCE = 1e-4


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
    charge: float
    threshold: float
    strobe: float
    late: float
    decide: float
    common: float
    cf: float
    trials: int


def parse_trial(text, tag="flip_trial", fields=FIELDS):
    """Values of the one line of a trial deck's log that starts with tag."""
    check_log(text)
    lines = re.findall(rf"^{tag}\b(.*)$", text, re.M)
    if not lines:
        raise MeasureError(f"the log has no {tag} line")
    if len(lines) > 1:
        raise MeasureError(f"the log has {len(lines)} {tag} lines")

    # Read name and value pairs
    tokens = lines[0].split()
    if len(tokens) % 2:
        raise MeasureError(f"garbled {tag} line: {lines[0].strip()}")
    values = {}
    for name, text_value in zip(tokens[0::2], tokens[1::2]):
        if name not in fields:
            raise MeasureError(f"the {tag} line has an unknown field '{name}'")
        if name in values:
            raise MeasureError(f"the {tag} line repeats '{name}'")
        try:
            value = float(text_value)
        except ValueError:
            raise MeasureError(f"'{name}' is not a number ('{text_value}')") from None
        if not math.isfinite(value):
            raise MeasureError(f"'{name}' is not finite")
        values[name] = value
    missing = [name for name in fields if name not in values]
    if missing:
        raise MeasureError(f"the {tag} line lacks " + ", ".join(missing))
    return values


def decide(values):
    """True when a trial fired, from the comparator's latch at the end of the frame."""
    supply = values["supply"]
    if supply <= 0:
        raise MeasureError(f"supply of {supply:g} V")
    if values["sampled"] >= values["clkc"]:
        raise MeasureError(
            f"the strobe output was sampled at {values['sampled'] * 1e9:.3f} ns, "
            f"after clkc rose at {values['clkc'] * 1e9:.3f} ns"
        )
    share = values["cmp"] / supply
    if share >= HIGH_LEVEL:
        return True
    if share <= LOW_LEVEL:
        return False
    raise MeasureError(f"cmp is at {values['cmp']:.3f} V, neither low nor high")


def newton_step(threshold, step, strobe):
    """Charge step of the second trial, from the gain trial alone.

    The gain is strobe/step, taken as proportional, so the second trial
    lands within the gain trial's offset times its gain error of the
    threshold.
    """
    if step == 0:
        raise MeasureError("the gain trial has no charge")
    gain = strobe / step
    if not gain > 0 or not math.isfinite(gain):
        raise MeasureError(f"the gain trial gives {strobe:+.4f} V for a step of {step:+.4g}, a gain of the wrong sign")
    return step + (threshold - strobe) / gain


def secant_step(records, target):
    """Charge step that puts the strobe output at target, on the line through the two trials nearest it."""
    nearest = sorted(records, key=lambda record: abs(record.values["strobe"] - target))
    first = nearest[0]
    second = next((record for record in nearest[1:] if record.step != first.step), None)
    if second is None:
        raise MeasureError("a secant step needs two trials of different charge")
    rise = second.values["strobe"] - first.values["strobe"]
    gain = rise / (second.step - first.step)
    if not gain > 0 or not math.isfinite(gain):
        raise MeasureError(
            f"trials at steps {first.step:+.4g} and {second.step:+.4g} give a gain of {gain:+.4g} V per unit, "
            "not a positive one"
        )
    return first.step + (target - first.values["strobe"]) / gain


def next_target(threshold, records, half_width, largest_bracket):
    """Strobe output of the next trial, or None once the flip is bracketed closely enough.

    The flip is expected near the threshold, so trials go first to half_width
    either side of it. While every trial decides alike, the next one goes
    beyond the nearest of them by a span that grows fourfold. Once a quiet and
    a fired trial are found, the gap between them is split, at half_width from
    the threshold where that point lies inside it.
    """
    quiet = [record.values["strobe"] for record in records if not record.fired]
    fired = [record.values["strobe"] for record in records if record.fired]
    if quiet and fired:
        low, high = max(quiet), min(fired)
        if high - low <= largest_bracket:
            return None
        margin = 0.5 * half_width
        inside = [point for point in (threshold - half_width, threshold + half_width)
                  if low + margin < point < high - margin]
        if inside:
            return min(inside, key=lambda point: abs(point - 0.5 * (low + high)))
        return 0.5 * (low + high)
    span = 2 * half_width * 4 ** max(0, len(records) - 2)
    if fired:
        return min(threshold - half_width, min(fired) - span)
    return max(threshold + half_width, max(quiet) + span)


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
        charge=mean("charge"),
        threshold=threshold,
        strobe=mean("strobe"),
        late=mean("late"),
        decide=mean("decide"),
        common=mean("common"),
        cf=mean("cf"),
        trials=len(records),
    )


def search(threshold, run, first_step, half_width, largest_bracket, most_trials, report=print):
    """Search the charge step of one threshold's flip and return its Flip.

    run(step) simulates one trial and returns its values. The output at the
    strobe is linear in the charge step, so after the gain trial and one
    Newton step every trial is placed by a secant step on the measured
    outputs. The search fails after most_trials trials.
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
        return values

    # Take the gain trial, then one Newton step to the threshold
    values = trial(first_step)
    trial(newton_step(threshold, first_step, values["strobe"]))

    # Place the rest on the measured line until the bracket is narrow
    while True:
        target = next_target(threshold, records, half_width, largest_bracket)
        if target is None:
            break
        if len(records) >= most_trials:
            raise MeasureError(f"no bracket of {largest_bracket * 1e3:.3f} mV after {most_trials} trials")
        trial(secant_step(records, target))
    return flip_error(records, largest_bracket)


def line_fit(xs, ys):
    """Least-squares slope and intercept of ys against xs."""
    if len(xs) != len(ys):
        raise MeasureError(f"{len(xs)} abscissas against {len(ys)} ordinates")
    if not all(math.isfinite(value) for value in [*xs, *ys]):
        raise MeasureError("a point of the line is not finite")
    if len(xs) < 2 or max(xs) - min(xs) <= 0:
        raise MeasureError("a line needs points at two different abscissas at least")
    mean_x = sum(xs) / len(xs)
    mean_y = sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def charge_referred_error(charges, strobes, flip_charge, threshold):
    """Threshold error of the flip charge, referred to the output by the measured gain.

    The gain is the least-squares slope of the strobe outputs against the
    delivered charges of the trials, so an offset of the integrator shows
    in the error while the gain of the loop and Cf do not.
    """
    gain, _ = line_fit(charges, strobes)
    if not all(math.isfinite(value) for value in (flip_charge, threshold)):
        raise MeasureError("the flip charge or the threshold is not finite")
    if not gain > 0:
        raise MeasureError(f"the output falls with the charge ({gain:+.4g} V/C)")
    return gain * flip_charge - threshold, gain


def worst_error(errors):
    """Signed error of largest magnitude and its index."""
    return worst(errors, "abs")
