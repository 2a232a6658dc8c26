"""Op-amp characterisation figures."""

import math

import numpy as np


class MeasureError(Exception):
    """A figure that the given records do not decide."""


# Allow a band edge this far (relative) past a sweep end, since ngspice rounds its decade points
_EDGE = 1e-9

# Relative size of a change lost in rounding
_ROUNDING = 64 * np.finfo(float).eps


def _array(values, name, dtype=float):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not numeric") from None
    if array.ndim == 0:
        array = array.reshape(1)
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} has non-finite values")
    return array


def _real(values, name):
    array = np.asarray(values)
    if np.iscomplexobj(array):
        if np.any(array.imag):
            raise MeasureError(f"{name} is complex where a real record is needed")
        array = array.real
    return _array(array, name)


def _same_length(first, second, names):
    if first.size != second.size:
        raise MeasureError(f"{names[0]} and {names[1]} differ in length ({first.size}, {second.size})")


def _increasing(values, name):
    if values.size > 1 and not np.all(np.diff(values) > 0):
        raise MeasureError(f"{name} is not strictly increasing")


def _frequencies(freq, name="freq"):
    freq = _real(freq, name)
    _increasing(freq, name)
    if freq[0] <= 0:
        raise MeasureError(f"{name} must be positive")
    return freq


def _scalar(value, name):
    if isinstance(value, complex) or np.iscomplexobj(value):
        raise MeasureError(f"{name} must be real")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise MeasureError(f"{name} is not finite")
    return number


def _scalar_or_complex(value, name):
    try:
        number = complex(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number") from None
    if not (math.isfinite(number.real) and math.isfinite(number.imag)):
        raise MeasureError(f"{name} is not finite")
    return number


def _inside(value, low, high, name):
    span = _EDGE * max(abs(low), abs(high))
    if value < low - span or value > high + span:
        raise MeasureError(f"{name} = {value:g} is outside the record [{low:g}, {high:g}]")
    return min(max(value, low), high)


def unity_gain_offset(vout_diff, vin_diff):
    """Output error of a unity-gain connection, vout - vin, in volts.

    Simulation characterisation of voltage-mode op-amps, section 1.2.
    Scalars give a float and arrays of equal length give an array.
    """
    scalar = np.ndim(vout_diff) == 0 and np.ndim(vin_diff) == 0
    vout = _real(vout_diff, "vout_diff")
    vin = _real(vin_diff, "vin_diff")
    _same_length(vout, vin, ("vout_diff", "vin_diff"))
    error = vout - vin
    return float(error[0]) if scalar else error


def open_loop_gain(vin, vout, points=4):
    """Input offset and slope dvout/dvin from a DC transfer sweep.

    Simulation characterisation of voltage-mode op-amps, sections 1.3
    and 1.12. The offset is the input at which vout crosses zero, found
    by linear interpolation. The slope is the derivative there of a
    quadratic least-squares fit of the points nearest the crossing.
    Returns (offset, gain).
    """
    vin = _real(vin, "vin")
    vout = _real(vout, "vout")
    _same_length(vin, vout, ("vin", "vout"))
    if vin.size < 2:
        raise MeasureError("the sweep needs at least two points")
    if vin[0] > vin[-1]:
        vin, vout = vin[::-1], vout[::-1]
    _increasing(vin, "vin")

    # Find the zero crossings
    crossings = []
    for i in range(vin.size):
        if vout[i] == 0:
            crossings.append((i, vin[i]))
        elif i + 1 < vin.size and vout[i] * vout[i + 1] < 0:
            fraction = vout[i] / (vout[i] - vout[i + 1])
            crossings.append((i, vin[i] + fraction * (vin[i + 1] - vin[i])))
    if not crossings:
        raise MeasureError(
            f"vout does not cross zero in the sweep (it spans {vout.min():g} to {vout.max():g} V)"
        )
    if len(crossings) > 1:
        raise MeasureError(f"vout crosses zero {len(crossings)} times in the sweep")
    index, offset = crossings[0]

    # Fit the points around the crossing
    count = min(max(points, 2), vin.size)
    low = min(max(index - (count - 1) // 2, 0), vin.size - count)
    window = slice(low, low + count)
    span = vin[window][-1] - vin[window][0]
    u = (vin[window] - offset) / span
    degree = min(2, count - 1)
    coefficients = np.polyfit(u, vout[window], degree)
    gain = float(coefficients[-2] / span)
    if gain == 0 or not math.isfinite(gain):
        raise MeasureError("the transfer slope at the crossing is not decided")
    return float(offset), gain


def tian_loop_gain(vx1, ix1, vx2, ix2):
    """Loop gain T by Tian's method from two AC runs at one break point.

    Simulation characterisation of voltage-mode op-amps, section 1.3.
    The break point has a voltage source Vi whose positive terminal is
    the probe node x, and a current source that injects into x (the
    SPICE line "Ii 0 x ac 1"). Run 1 has Vi at AC 1 and the current
    source off. Run 2 has the current source at AC 1 and Vi off.

    vx is v(x). ix is ngspice's i(Vi) exactly as written, which is the
    current that enters Vi at its positive terminal, so it flows from x
    through Vi to the other side of the break.

    T = -1 / (1 - 1 / (2 (ix1 vx2 - vx1 ix2) + vx1 + ix2)). A negative
    feedback loop has T positive at low frequency.
    """
    vx1 = _array(vx1, "vx1", complex)
    ix1 = _array(ix1, "ix1", complex)
    vx2 = _array(vx2, "vx2", complex)
    ix2 = _array(ix2, "ix2", complex)
    for other, name in ((ix1, "ix1"), (vx2, "vx2"), (ix2, "ix2")):
        _same_length(vx1, other, ("vx1", name))

    determinant = 2 * (ix1 * vx2 - vx1 * ix2) + vx1 + ix2
    if np.any(determinant == 0) or np.any(determinant == 1):
        raise MeasureError("Tian's method is singular at some points (check the two runs)")
    gain = -1 / (1 - 1 / determinant)
    if not np.all(np.isfinite(gain)):
        raise MeasureError("Tian's method gives non-finite loop gain")
    return gain


def crossover(freq, T):
    """Crossover frequency and phase margin of a loop gain.

    Simulation characterisation of voltage-mode op-amps, section 1.3.
    The crossover is the first frequency at which |T| falls through 1,
    interpolated in log |T| against log f. The phase margin is 180 plus
    the phase of T there in degrees, with the phase unwrapped from the
    lowest frequency and interpolated against log f.
    Returns (f_c, phase_margin_deg).
    """
    freq = _frequencies(freq)
    loop = _array(T, "T", complex)
    _same_length(freq, loop, ("freq", "T"))
    if freq.size < 2:
        raise MeasureError("the sweep needs at least two points")
    magnitude = np.abs(loop)
    if np.any(magnitude == 0):
        raise MeasureError("|T| is zero at some points")
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:g} is not above 1 at the first point")

    # Reject a loop that is not negative feedback
    phase = np.unwrap(np.angle(loop))
    if abs(phase[0]) > math.pi / 2:
        raise MeasureError(
            f"phase of T is {math.degrees(phase[0]):.1f} deg at the lowest frequency "
            "(positive feedback or a swapped sign)"
        )

    # Find the first fall through 1
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError(f"|T| never falls to 1 (it is {magnitude[-1]:g} at {freq[-1]:g} Hz)")
    i = int(below[0]) - 1
    log_freq = np.log(freq[i:i + 2])
    log_magnitude = np.log(magnitude[i:i + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    f_c = math.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0]))
    phase_c = phase[i] + fraction * (phase[i + 1] - phase[i])
    return f_c, 180.0 + math.degrees(phase_c)


def feedback_factor(freq, v_fed, v_out, at):
    """Feedback factor |v_fed / v_out| at frequency at.

    Simulation characterisation of voltage-mode op-amps, section 1.3.
    The magnitude is interpolated in log |ratio| against log f.
    """
    freq = _frequencies(freq)
    fed = _array(v_fed, "v_fed", complex)
    out = _array(v_out, "v_out", complex)
    _same_length(freq, fed, ("freq", "v_fed"))
    _same_length(freq, out, ("freq", "v_out"))
    at = _inside(_scalar(at, "at"), freq[0], freq[-1], "at")
    if np.any(out == 0) or np.any(fed == 0):
        raise MeasureError("v_fed or v_out is zero at some points")
    ratio = np.abs(fed / out)
    if freq.size == 1:
        return float(ratio[0])
    return float(np.exp(np.interp(math.log(at), np.log(freq), np.log(ratio))))


def unity_gain_frequency(f_c, beta):
    """Unity-gain frequency f_c / beta of the amplifier alone.

    Simulation characterisation of voltage-mode op-amps, section 1.3.
    """
    f_c = _scalar(f_c, "f_c")
    beta = _scalar(beta, "beta")
    if f_c <= 0:
        raise MeasureError(f"f_c = {f_c:g} Hz must be positive")
    if not 0 < beta <= 1:
        raise MeasureError(f"beta = {beta:g} is outside (0, 1]")
    return f_c / beta


def settling_time(t, v, t_start, final=None, *, band):
    """Time from t_start until v last leaves final +/- band.

    Simulation characterisation of voltage-mode op-amps, section 1.11.
    The band is in volts and final defaults to the last value of v. The
    last exit from the band is interpolated linearly between samples.
    """
    t = _real(t, "t")
    v = _real(v, "v")
    _same_length(t, v, ("t", "v"))
    _increasing(t, "t")
    t_start = _scalar(t_start, "t_start")
    if t_start < t[0] or t_start > t[-1]:
        raise MeasureError(f"t_start = {t_start:g} s is outside the record [{t[0]:g}, {t[-1]:g}]")
    band = _scalar(band, "band")
    if band <= 0:
        raise MeasureError(f"band = {band:g} V must be positive")
    final = float(v[-1]) if final is None else _scalar(final, "final")

    # Keep the record from t_start on
    later = t > t_start
    times = np.concatenate(([t_start], t[later]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[later]))
    error = values - final
    outside = np.abs(error) > band
    if outside[-1]:
        raise MeasureError(
            f"the record ends {error[-1]:+.3g} V from the final value, outside the {band:g} V band"
        )
    if not np.any(outside):
        raise MeasureError("v never leaves the band after t_start")

    # Interpolate the last exit
    k = int(np.nonzero(outside)[0][-1])
    edge = final + math.copysign(band, error[k])
    fraction = (edge - values[k]) / (values[k + 1] - values[k])
    return float(times[k] + fraction * (times[k + 1] - times[k]) - t_start)


def integrated_noise(freq, density, f_low, f_high):
    """Rms noise over [f_low, f_high] from a density in V/sqrt(Hz).

    Simulation characterisation of voltage-mode op-amps, section 1.10.
    The density squared is integrated by the trapezoidal rule on the
    given points, with the band edges interpolated linearly.
    """
    freq = _frequencies(freq)
    density = np.asarray(density)
    if np.iscomplexobj(density):
        raise MeasureError("density must be real")
    density = _array(density, "density")
    _same_length(freq, density, ("freq", "density"))
    if np.any(density < 0):
        raise MeasureError("density has negative values")
    f_low = _inside(_scalar(f_low, "f_low"), freq[0], freq[-1], "f_low")
    f_high = _inside(_scalar(f_high, "f_high"), freq[0], freq[-1], "f_high")
    if not f_low < f_high:
        raise MeasureError(f"f_low = {f_low:g} Hz is not below f_high = {f_high:g} Hz")

    # Integrate the power density
    power = density**2
    inner = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inner], [f_high]))
    values = np.interp(grid, freq, power)
    total = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    if total <= 0:
        raise MeasureError("the density is zero over the whole band")
    return math.sqrt(total)


def supply_gain(vdd, vout):
    """DC supply gain, the least-squares slope of vout against vdd.

    Simulation characterisation of voltage-mode op-amps, section 1.7.
    """
    vdd = _real(vdd, "vdd")
    vout = _real(vout, "vout")
    _same_length(vdd, vout, ("vdd", "vout"))
    if vdd.size < 2 or np.ptp(vdd) == 0:
        raise MeasureError("the supply sweep needs at least two distinct points")
    centred = vdd - vdd.mean()
    slope = float(np.sum(centred * (vout - vout.mean())) / np.sum(centred**2))

    # Treat a change below the rounding of vout as no change
    if abs(slope) * np.ptp(vdd) <= _ROUNDING * np.max(np.abs(vout)):
        raise MeasureError("vout does not move with vdd, so the supply gain is not decided")
    return slope


def supply_rejection_db(closed_loop_gain, supply_gain):
    """Supply rejection 20 log10 |closed_loop_gain / supply_gain| in dB.

    Simulation characterisation of voltage-mode op-amps, section 1.7.1.
    """
    closed = abs(complex(_scalar_or_complex(closed_loop_gain, "closed_loop_gain")))
    supply = abs(complex(_scalar_or_complex(supply_gain, "supply_gain")))
    if closed == 0 or supply == 0:
        raise MeasureError("a zero gain gives no supply rejection")
    return 20 * math.log10(closed / supply)


def gain_db(gain):
    """A gain in dB, 20 log10 |gain|."""
    magnitude = abs(_scalar_or_complex(gain, "gain"))
    if magnitude == 0:
        raise MeasureError("a zero gain has no value in dB")
    return 20 * math.log10(magnitude)


def common_mode_gain(vic, outp, outn):
    """Gains from the input common mode to the differential and the common-mode output.

    Simulation characterisation of voltage-mode op-amps, sections 1.4
    and 1.5. Each is the least-squares slope against vic, of outp - outn
    and of (outp + outn) / 2. Only mismatch converts the common mode to
    a differential output, so that gain may be tiny, but it must move.
    Returns (to_differential, to_common_mode).
    """
    vic = _real(vic, "vic")
    outp = _real(outp, "outp")
    outn = _real(outn, "outn")
    _same_length(vic, outp, ("vic", "outp"))
    _same_length(vic, outn, ("vic", "outn"))
    if vic.size < 2 or np.ptp(vic) == 0:
        raise MeasureError("the common-mode sweep needs at least two distinct points")
    centred = vic - vic.mean()

    def slope(vout):
        return float(np.sum(centred * (vout - vout.mean())) / np.sum(centred**2))

    to_differential = slope(outp - outn)
    to_common_mode = slope((outp + outn) / 2)
    if to_differential == 0:
        raise MeasureError("outp - outn does not move with the common mode, so the conversion is not decided")

    # Treat a change below the rounding of the outputs as no change
    if abs(to_common_mode) * np.ptp(vic) <= _ROUNDING * max(np.max(np.abs(outp)), np.max(np.abs(outn))):
        raise MeasureError("the output common mode does not move with the input, so its gain is not decided")
    return to_differential, to_common_mode


def common_mode_rejection_db(differential_gain, common_mode_gain):
    """Common-mode rejection 20 log10 |differential_gain / common_mode_gain| in dB.

    Simulation characterisation of voltage-mode op-amps, section 1.5,
    with the common-mode gain to the differential output.
    """
    differential = abs(_scalar_or_complex(differential_gain, "differential_gain"))
    common = abs(_scalar_or_complex(common_mode_gain, "common_mode_gain"))
    if differential == 0 or common == 0:
        raise MeasureError("a zero gain gives no common-mode rejection")
    return 20 * math.log10(differential / common)


def worst(values, sense):
    """Worst of a set of figures and its index.

    sense "max" picks the largest, "min" the smallest and "abs" the
    largest in magnitude with its sign kept. Returns (value, index).
    """
    if sense not in ("max", "min", "abs"):
        raise MeasureError(f"sense '{sense}' is not max, min or abs")
    array = _real(values, "values")
    if sense == "max":
        index = int(np.argmax(array))
    elif sense == "min":
        index = int(np.argmin(array))
    else:
        index = int(np.argmax(np.abs(array)))
    return float(array[index]), index
