"""Model parameters from block simulations, and the model's agreement."""

import dataclasses
import math
import re

from hutin.measure import MeasureError

# Full scale of the differential output (V)
FULL_SCALE = 0.6

# Smallest packet output that sets Cf (V)
SMALLEST_PACKET_OUTPUT = 0.2

@dataclasses.dataclass(frozen=True)
class Integrator:
    """Integrator parameters: Cf and each input's capacitance (F), output offset and common-mode error (V)."""

    cf: float
    cf_p: float
    cf_n: float
    vos: float
    vocm_error: float
    cin: float


@dataclasses.dataclass(frozen=True)
class Column:
    """Cell current (A) at line levels (V), a released cell node's charge (C) and the line's capacitance (F)."""

    levels: tuple
    currents: tuple
    node: float
    line: float


@dataclasses.dataclass(frozen=True)
class Comparator:
    """Comparator offset (V) and common-mode coefficient (1/V)."""

    offset: float
    cm: float


def records(text, tag, fields):
    """Numbered records of a log: lines 'tag N name value ...' with exactly the given fields.

    Returns a list of dicts ordered by N, which must run 1, 2, ... without a gap.
    """
    found = {}
    pattern = re.compile(rf"^{re.escape(tag)}\s+(.*)$", re.M)
    for line in pattern.findall(text):
        tokens = line.split()
        if len(tokens) != 1 + 2 * len(fields):
            raise MeasureError(f"garbled {tag} line: {line.strip()}")
        try:
            number = int(tokens[0])
        except ValueError:
            raise MeasureError(f"garbled {tag} line: {line.strip()}") from None
        if number in found:
            raise MeasureError(f"{tag} {number} appears twice")
        values = {}
        for name, text_value in zip(tokens[1::2], tokens[2::2]):
            if name not in fields or name in values:
                raise MeasureError(f"the {tag} line has an unexpected field '{name}'")
            try:
                value = float(text_value)
            except ValueError:
                raise MeasureError(f"{tag} {number}: '{name}' is not a number ('{text_value}')") from None
            if not math.isfinite(value):
                raise MeasureError(f"{tag} {number}: '{name}' is not finite")
            values[name] = value
        found[number] = values
    if not found:
        raise MeasureError(f"the log has no {tag} line")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise MeasureError(f"the {tag} lines are numbered {sorted(found)}, not 1 to {len(found)}")
    return [found[number] for number in range(1, len(found) + 1)]


def closed_loop_gain(a0, beta):
    """G = 1/(1 + 1/(A0 beta))."""
    if a0 <= 0 or beta <= 0:
        raise MeasureError(f"A0 ({a0:g}) and beta ({beta:g}) must be positive")
    return 1.0 / (1.0 + 1.0 / (a0 * beta))


def integrator(frames, gain, vocm):
    """Cf, VOS, the common-mode error and the input capacitance from four frames.

    The frames are none, a colp packet, a coln packet and none. Each holds
    vout, vcm and the input common mode vicm at the strobe, and the charges
    qp and qn sunk from colp and coln. VOS is the running frame with no
    charge. Cf is G (Qp - Qn)/(vout - VOS), averaged over the two packets,
    since the model has one Cf. Each input's capacitance is the packet's
    common-mode charge over the drop of vicm.
    """
    if len(frames) != 4:
        raise MeasureError(f"expected four integrator frames, found {len(frames)}")
    vos = frames[3]["vout"]
    capacitances = []
    inputs = []
    for frame, sign, side in ((frames[1], +1, "colp"), (frames[2], -1, "coln")):

        # Weigh each input's capacitance by the packet's common-mode charge
        common = 0.5 * (frame["qp"] + frame["qn"])
        drop = frames[3]["vicm"] - frame["vicm"]
        if common <= 0 or drop <= 0:
            raise MeasureError(f"the {side} packet moved the input common mode by {-drop:+.4g} V with "
                               f"{common:+.4g} C of common-mode charge")
        inputs.append(common / drop)

        output = frame["vout"] - vos
        charge = frame["qp"] - frame["qn"]
        if sign * output < SMALLEST_PACKET_OUTPUT:
            raise MeasureError(f"the {side} packet gave {output:+.4f} V, not {'+' if sign > 0 else '-'}"
                               f"{SMALLEST_PACKET_OUTPUT} V or beyond")
        if sign * charge <= 0:
            raise MeasureError(f"the {side} packet delivered {charge:+.4g} C, of the wrong sign")
        capacitances.append(gain * charge / output)
    cf_p, cf_n = capacitances
    vocm_error = 0.5 * (frames[1]["vcm"] + frames[2]["vcm"]) - vocm
    return Integrator(0.5 * (cf_p + cf_n), cf_p, cf_n, vos, vocm_error, 0.5 * (inputs[0] + inputs[1]))


def loop(loop_gain_dc, beta, f_c):
    """A0 and the closed-loop time constant from the loop's gain, feedback factor and crossover."""
    if loop_gain_dc <= 1:
        raise MeasureError(f"the low-frequency loop gain is {loop_gain_dc:g}, not above 1")
    if not 0 < beta <= 1:
        raise MeasureError(f"beta = {beta:g} is outside (0, 1]")
    if f_c <= 0:
        raise MeasureError(f"the crossover {f_c:g} Hz is not positive")
    return loop_gain_dc / beta, 1.0 / (2 * math.pi * f_c)


def column(levels, cells, window):
    """Cell current at each line level, a released cell node's charge and the line's capacitance.

    Each level's record holds the charge of several cells in a frame with
    them on (on), that of the same cells in the next frame, off (released),
    and the line's capacitance from a step with the switches open (line).
    """
    if cells < 1:
        raise MeasureError("at least one cell must be on")
    if window <= 0:
        raise MeasureError("the integration window must be positive")
    if len({record["level"] for record in levels}) < 2:
        raise MeasureError("the cell current needs at least two line levels")
    ordered = sorted(levels, key=lambda record: -record["level"])
    currents = []
    for record in ordered:
        if record["on"] <= 0:
            raise MeasureError(f"the cells delivered {record['on']:g} C at {record['level']:g} V")
        if abs(record["released"]) >= record["on"]:
            raise MeasureError(f"the released cells drew {record['released']:g} C at {record['level']:g} V, "
                               "as much as the cells on")
        if record["line"] <= 0:
            raise MeasureError(f"the line's capacitance came out at {record['line']:g} F")
        currents.append(record["on"] / (cells * window))
    node = sum(record["released"] for record in ordered) / (len(ordered) * cells)
    line = sum(record["line"] for record in ordered) / len(ordered)
    return Column(tuple(record["level"] for record in ordered), tuple(currents), node, line)


def comparator(flips, threshold, gap):
    """Offset and common-mode coefficient from flip points of vout - vth.

    flips maps (vth, input common-mode gap) to the flip; it holds (0, 0)
    and (+-threshold, +-gap). The coefficient is the flip's move per vth
    times the gap, averaged over both thresholds.
    """
    needed = [(0.0, 0.0)] + [(sign * threshold, shift * gap) for sign in (1, -1) for shift in (1, -1)]
    missing = [key for key in needed if key not in flips]
    if missing:
        raise MeasureError(f"no flip point at {missing}")
    if threshold <= 0 or gap <= 0:
        raise MeasureError("the threshold and the gap must be positive")
    slopes = []
    for sign in (1, -1):
        vth = sign * threshold
        moved = flips[(vth, gap)] - flips[(vth, -gap)]
        slopes.append(moved / (vth * 2 * gap))
    return Comparator(flips[(0.0, 0.0)], 0.5 * (slopes[0] + slopes[1]))


def agreement(transistor, model, full_scale=FULL_SCALE):
    """Largest |model - transistor| as a percentage of full scale, and its index."""
    if len(transistor) != len(model):
        raise MeasureError(f"{len(transistor)} transistor frames against {len(model)} model frames")
    if not transistor:
        raise MeasureError("no frame to compare")
    differences = [abs(m - t) for t, m in zip(transistor, model)]
    index = max(range(len(differences)), key=differences.__getitem__)
    return 100.0 * differences[index] / full_scale, index
