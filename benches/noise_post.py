#!/usr/bin/env python3
"""Noise and supply rejection figures."""

import math
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from hutin import measure, post, raw  # noqa: E402
from hutin.measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# Band: each frame's reset clears what lies below 1/(2 pi 40 ns), and the 0.2 ns comparator window averages out what lies above 10 GHz
F_LOW = 1 / (2 * math.pi * 40e-9)
F_HIGH = 10e9

# Integrator gain
CF_FREQUENCY = 100e3
CF_FLATNESS = 0.01

# Operating point bounds, which catch a loop at a rail and pass the CMFB's own error
CM_LIMIT = 0.15
OFFSET_LIMIT = 20e-3
SWEEP_SPAN = 0.05
SWEEP_TOLERANCE = 1e-3

# Evaluation window ends when the latch nodes have fallen this far below vdd
LATCH_DROP = 0.05

# Comparator front end and its copies in the noise deck
STAGE_COPY = {"XRCP": "XCSP", "XRCN": "XCSN", "XRCS": "XCSP", "XRPT": "XPT", "XRP1": "XP1", "XRP2": "XP2",
              "XRL1": "XL1", "XRL2": "XL2", "XRT": "XMT", "XR1": "XM1", "XR2": "XM2"}

# Share of the output that reaches the comparator's gates
GATE_SHARE = (0.3, 1.0)

NOTE = (
    "note: output_noise_mvrms is an estimate from .noise at the operating point of the settle phase, "
    "since ngspice has no periodic noise analysis and its devices are silent in transient"
)


def _plot(plots, name, vector=None, without=None):
    found = [p for p in plots if p.name == name and (vector is None or vector in p.vectors)
             and (without is None or without not in p.vectors)]
    what = f"plot '{name}'" + (f" with '{vector}'" if vector else "") + (f" without '{without}'" if without else "")
    if not found:
        raise MeasureError(f"the raw file has no {what}")
    if len(found) > 1:
        raise MeasureError(f"the raw file has {len(found)} of {what}")
    return found[0]


def _point(plot, name):
    values = np.asarray(plot.get(name))
    if values.size != 1:
        raise MeasureError(f"'{name}' in plot '{plot.name}' has {values.size} points, not one")
    return float(np.real(values[0]))


def _check_outputs(vout, vcm_error, where):
    if abs(vcm_error) > CM_LIMIT:
        raise MeasureError(
            f"output common mode is {1e3 * vcm_error:+.2f} mV from vocm {where}, "
            f"beyond {1e3 * CM_LIMIT:g} mV"
        )
    if abs(vout) > OFFSET_LIMIT:
        raise MeasureError(
            f"differential output is {1e3 * vout:+.2f} mV {where}, beyond {1e3 * OFFSET_LIMIT:g} mV"
        )


def _check_settle_phase(op):
    vdd = _point(op, "v(vdd)")
    if _point(op, "v(p2)") < 0.9 * vdd:
        raise MeasureError("p2 is not high, so the CMFB is not in its integration phase")
    for switch in ("v(rsti)", "v(rsto)", "v(integw)"):
        if _point(op, switch) > 0.1 * vdd:
            raise MeasureError(f"{switch} is not low in the settle phase")
    outp, outn = _point(op, "v(outp)"), _point(op, "v(outn)")
    _check_outputs(outp - outn, (outp + outn) / 2 - _point(op, "v(vocm)"), "at the operating point")


def feedback_capacitance(ac):
    """Cf from the differential output for 1 A into colp and out of coln."""
    freq = np.asarray(ac.get("frequency"), dtype=float)
    vout = np.asarray(ac.get("v(outp)")) - np.asarray(ac.get("v(outn)"))
    if np.any(vout == 0):
        raise MeasureError("the differential output is zero at some AC points")

    # Check that the output falls for current into colp, as an integrator's does
    phase = np.degrees(np.angle(vout))
    if np.any(phase < 45) or np.any(phase > 135):
        raise MeasureError(
            f"differential output phase spans {phase.min():.1f} to {phase.max():.1f} deg, "
            "not near +90 (inputs or outputs swapped)"
        )
    capacitance = 2 / (2 * math.pi * freq * np.abs(vout))
    spread = np.ptp(capacitance) / np.median(capacitance)
    if spread > CF_FLATNESS:
        raise MeasureError(
            f"Cf varies by {100 * spread:.2f}% over the AC sweep, so the integrator is not integrating"
        )
    if not freq[0] <= CF_FREQUENCY <= freq[-1]:
        raise MeasureError(f"the AC sweep does not reach {CF_FREQUENCY:g} Hz")
    return float(np.exp(np.interp(math.log(CF_FREQUENCY), np.log(freq), np.log(capacitance))))


def _at(ac, name):
    """Magnitude of one AC vector at CF_FREQUENCY."""
    freq = np.asarray(ac.get("frequency"), dtype=float)
    if not freq[0] <= CF_FREQUENCY <= freq[-1]:
        raise MeasureError(f"the AC sweep does not reach {CF_FREQUENCY:g} Hz")
    return float(np.interp(math.log(CF_FREQUENCY), np.log(freq), np.abs(np.asarray(ac.get(name)))))


def gate_share(ac):
    """Share of a differential output step that reaches the comparator's gates, from the copy."""
    freq = np.asarray(ac.get("frequency"), dtype=float)
    gates = np.asarray(ac.get("v(cgp)")) - np.asarray(ac.get("v(cgn)"))
    share = float(np.interp(math.log(CF_FREQUENCY), np.log(freq), np.real(gates)))
    if not GATE_SHARE[0] <= share <= GATE_SHARE[1]:
        raise MeasureError(f"{share:.4f} of the output reaches the comparator's gates, outside {GATE_SHARE}")
    return share


def sampling_capacitance(ac):
    """Capacitance of the sampling capacitor copy, from 1 A into it."""
    volts = _at(ac, "v(csprobe)")
    if not volts > 0:
        raise MeasureError("the sampling capacitor copy has no AC voltage")
    return 1 / (2 * math.pi * CF_FREQUENCY * volts)


def _first_crossing(t, v, level, rising, start):
    for i in range(np.searchsorted(t, start), t.size - 1):
        low, high = (v[i], v[i + 1]) if rising else (-v[i], -v[i + 1])
        edge = level if rising else -level
        if low < edge <= high:
            return float(t[i] + (edge - low) / (high - low) * (t[i + 1] - t[i]))
    return None


def evaluation_window(tran):
    """Time from the comparator clock's rise to the latch nodes leaving vdd."""
    t = np.asarray(tran.get("time"), dtype=float)
    vdd = np.asarray(tran.get("v(vdd)"), dtype=float)
    clock = np.asarray(tran.get("v(clkc)"), dtype=float)
    latch = (np.asarray(tran.get("v(xcmp.lp)")) + np.asarray(tran.get("v(xcmp.ln)"))) / 2
    half = float(vdd[0]) / 2
    level = float(vdd[0]) - LATCH_DROP

    t_clock = _first_crossing(t, clock, half, True, t[0])
    if t_clock is None:
        raise MeasureError("the comparator clock never rises through vdd/2")
    if np.interp(t_clock, t, latch) < level:
        raise MeasureError("the latch nodes are not precharged when the comparator clock rises")
    t_latch = _first_crossing(t, latch, level, False, t_clock)
    if t_latch is None:
        raise MeasureError(f"the latch nodes never fall {1e3 * LATCH_DROP:g} mV below vdd")
    return t_latch - t_clock


def noise_figures(plots):
    """Parts of the differential output noise and their sum, in volts rms."""
    op = _plot(plots, "Operating Point")
    _check_settle_phase(op)
    kelvin = _point(op, "temp_c") + ZERO_CELSIUS
    if kelvin <= 0:
        raise MeasureError(f"temperature {kelvin:g} K is not positive")

    # Integrator output noise over the band
    spectrum = _plot(plots, "Noise Spectral Density Curves", "onoise_spectrum", without="inoise_spectrum")
    freq = spectrum.get("frequency")
    density = spectrum.get("onoise_spectrum")
    integrator = measure.integrated_noise(freq, density, F_LOW, F_HIGH)
    below = measure.integrated_noise(freq, density, freq[0], F_LOW) if freq[0] < F_LOW else 0.0

    # Reset kT/C of both feedback capacitors
    ac = _plot(plots, "AC Analysis")
    cf = feedback_capacitance(ac)
    reset = math.sqrt(2 * BOLTZMANN * kelvin / cf)

    # Integrate the front end's output noise over 1/(2 T), the noise bandwidth of a window of length T,
    # and refer it to the integrator output by its gain below the band
    window = evaluation_window(_plot(plots, "Transient Analysis"))
    stage = _plot(plots, "Noise Spectral Density Curves", "inoise_spectrum")
    stage_freq = np.asarray(stage.get("frequency"), dtype=float)
    output = np.asarray(stage.get("onoise_spectrum"), dtype=float)
    referred = np.asarray(stage.get("inoise_spectrum"), dtype=float)
    if np.any(referred <= 0):
        raise MeasureError("the front end's input-referred noise is not positive")
    gain = float(np.interp(math.log(F_LOW), np.log(stage_freq), output / referred))
    comparator = measure.integrated_noise(stage_freq, output, F_LOW, 1 / (2 * window)) / gain

    # Add the gates' kT/C, sampled on the capacitors and referred through their share of the output
    share = gate_share(ac)
    sampling_cap = sampling_capacitance(ac)
    sampling = math.sqrt(2 * BOLTZMANN * kelvin / (share * sampling_cap))

    total = math.sqrt(integrator**2 + reset**2 + comparator**2 + sampling**2)
    return {
        "cf_pf": cf * 1e12,
        "evaluation_window_ps": window * 1e12,
        "gate_share": share,
        "sampling_cap_pf": sampling_cap * 1e12,
        "integrator_noise_mvrms": integrator * 1e3,
        "integrator_noise_below_band_mvrms": below * 1e3,
        "reset_ktc_mvrms": reset * 1e3,
        "comparator_noise_mvrms": comparator * 1e3,
        "sampling_ktc_mvrms": sampling * 1e3,
        "output_noise_mvrms": total * 1e3,
    }


def psrr_figures(plots):
    """DC supply gain of the differential output and the rejection in unity gain."""
    op = _plot(plots, "Operating Point")
    vdd = _point(op, "v(vdd)")
    outp, outn, vocm = (_point(op, name) for name in ("v(outp)", "v(outn)", "v(vocm)"))
    _check_outputs(outp - outn, (outp + outn) / 2 - vocm, "at the operating point")

    # Check the sweep and the loop over it
    sweep = _plot(plots, "DC transfer characteristic")
    supply = np.asarray(sweep.get(sweep.scale), dtype=float)
    for end, expected in ((supply.min(), vdd - SWEEP_SPAN), (supply.max(), vdd + SWEEP_SPAN)):
        if abs(end - expected) > SWEEP_TOLERANCE:
            raise MeasureError(f"the supply sweep ends at {end:g} V, not {expected:g} V")
    swept_p, swept_n = (np.asarray(sweep.get(name), dtype=float) for name in ("v(outp)", "v(outn)"))
    vout = swept_p - swept_n
    for i in range(supply.size):
        cm_error = (swept_p[i] + swept_n[i]) / 2 - float(np.asarray(sweep.get("v(vocm)"))[i])
        _check_outputs(vout[i], cm_error, f"at vdd = {supply[i]:.3f} V")

    slope = measure.supply_gain(supply, vout)
    return {
        "vout_mv": 1e3 * (outp - outn),
        "vocm_error_mv": 1e3 * ((outp + outn) / 2 - vocm),
        "supply_gain": slope,
        "psrr_db": measure.supply_rejection_db(1, slope),
    }


def _devices(path, names):
    """Model and sorted size parameters of each named device line."""
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] in names:
            models = [k for k, field in enumerate(fields) if field.lower().startswith("sky130_fd_pr__")]
            if len(models) != 1 or len(fields) <= models[0] + 1:
                raise MeasureError(f"{path}: unparsed device line '{line.strip()}'")
            devices[fields[0]] = [fields[models[0]].lower()] + sorted(field.lower() for field in fields[models[0] + 1:])
    missing = sorted(set(names) - set(devices))
    if missing:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return devices


def check_stage_copy(deck, cell):
    """Fail when the noise deck's front end copy differs from the comparator."""
    copies = _devices(deck, STAGE_COPY)
    originals = _devices(cell, STAGE_COPY.values())
    for copy, original in STAGE_COPY.items():
        if copies[copy] != originals[original]:
            raise MeasureError(
                f"{copy} in {deck.name} is '{' '.join(copies[copy])}', "
                f"but {original} in {cell.name} is '{' '.join(originals[original])}'"
            )


def main(argv):
    if len(argv) != 2 or argv[1] not in ("noise", "psrr"):
        print("usage: noise_post.py noise|psrr", file=sys.stderr)
        return 2
    mode = argv[1]
    try:
        plots = post.run_plots(f"{mode}.raw")
        if mode == "noise":
            check_stage_copy(ROOT / "benches" / "noise.spice", ROOT / "spice" / "comparator.spice")
            figures = noise_figures(plots)
        else:
            figures = psrr_figures(plots)
    except (raw.RawError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    post.report(figures)
    if mode == "noise":
        print(NOTE)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
