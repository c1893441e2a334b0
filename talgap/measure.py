import math
from collections.abc import Mapping
from numbers import Real

import numpy as np


class MeasureError(ValueError):
    pass


# INPUT CHECKS

def _scalar(value, name):
    if value is None:
        raise MeasureError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, Real):
        raise MeasureError(f"{name} = {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise MeasureError(f"{name} is {value}")
    return value


def _array(values, name, complex_ok=False):
    if values is None:
        raise MeasureError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} cannot be read as numbers: {error}") from None
    kind = "biufc" if complex_ok else "biuf"
    if array.dtype.kind not in kind:
        raise MeasureError(f"{name} holds {array.dtype} values, not numbers")
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} holds NaN or infinite values")
    return array.astype(complex if array.dtype.kind == "c" else float)


def _axis(values, name, positive=False):
    array = _array(values, name)
    if array.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if np.any(np.diff(array) <= 0):
        raise MeasureError(f"{name} is not strictly increasing")
    if positive and array[0] <= 0:
        raise MeasureError(f"{name} must be positive")
    return array


def _pair(axis, values, axis_name, values_name):
    if len(axis) != len(values):
        raise MeasureError(f"{axis_name} has {len(axis)} points but {values_name} has {len(values)}")


def _curves(curves, name):
    if isinstance(curves, Mapping):
        if not curves:
            raise MeasureError(f"{name} holds no curve")
        return {label: _array(values, f"{name}[{label!r}]") for label, values in curves.items()}
    return {None: _array(curves, name)}


def _inside(value, axis, name, axis_name):
    # A relative slack of 1e-9 lets a band edge given as 1e5 meet a sweep point printed as 99999.99999
    slack = 1e-9 * max(abs(axis[0]), abs(axis[-1]))
    if not axis[0] - slack <= value <= axis[-1] + slack:
        raise MeasureError(f"{name} = {value:g} is outside the {axis_name} range {axis[0]:g} to {axis[-1]:g}")
    return min(max(value, axis[0]), axis[-1])


# ACCURACY

def error_pct(value, target):
    value, target = _scalar(value, "value"), _scalar(target, "target")
    if target == 0:
        raise MeasureError("target is zero")
    return 100 * (value - target) / target


def worst_error_pct(curves, target):
    """Largest |error_pct| against target over every point of one curve or a dict of curves."""
    target = _scalar(target, "target")
    if target == 0:
        raise MeasureError("target is zero")
    curves = _curves(curves, "volts")
    return max(float(np.max(np.abs(100 * (volts - target) / target))) for volts in curves.values())


def alive(v_final, target, frac=0.10):
    """True when the final output is within frac of target, so that a dead circuit yields no figure."""
    v_final, target, frac = _scalar(v_final, "v_final"), _scalar(target, "target"), _scalar(frac, "frac")
    return abs(v_final - target) <= frac * abs(target)


def box_tc_ppm(temps, curves):
    """Worst box-method TC in ppm/C of one curve or a dict of curves (for example supply -> volts).

    The denominator is the mean of each curve's values: (Vmax - Vmin) / (Vmean (Tmax - Tmin)).
    """
    temps = _array(temps, "temps")
    span = float(np.max(temps) - np.min(temps))
    if span <= 0:
        raise MeasureError("temps hold a single temperature")
    worst = -math.inf
    for label, volts in _curves(curves, "volts").items():
        name = "volts" if label is None else f"volts[{label!r}]"
        _pair(temps, volts, "temps", name)
        mean = float(np.mean(volts))
        if mean <= 0:
            raise MeasureError(f"{name} has a mean of {mean:g} V")
        worst = max(worst, float(np.max(volts) - np.min(volts)) / (mean * span) * 1e6)
    return worst


# SETTLING

def settling_time(t, v, t0, final, band_frac):
    """Time from t0 after which v stays within final * (1 +- band_frac) to the end of the record."""
    t, v = _axis(t, "t"), _array(v, "v")
    _pair(t, v, "t", "v")
    t0, final, band_frac = _scalar(t0, "t0"), _scalar(final, "final"), _scalar(band_frac, "band_frac")
    if final == 0:
        raise MeasureError("final value is zero, so the band is empty")
    if not 0 < band_frac < 1:
        raise MeasureError(f"band_frac = {band_frac:g} must lie between 0 and 1")
    if not t[0] <= t0 < t[-1]:
        raise MeasureError(f"t0 = {t0:g} is outside the record {t[0]:g} to {t[-1]:g}")
    band = abs(final) * band_frac

    after = t > t0
    times = np.concatenate(([t0], t[after]))
    volts = np.concatenate(([np.interp(t0, t, v)], v[after]))
    outside = np.flatnonzero(np.abs(volts - final) > band)
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(times) - 1:
        raise MeasureError(
            f"v never settles within {100 * band_frac:g}% of {final:g}: it ends at {volts[-1]:g}"
        )

    edge = final + band if volts[last] > final else final - band
    fraction = (edge - volts[last]) / (volts[last + 1] - volts[last])
    return float(times[last] + fraction * (times[last + 1] - times[last]) - t0)


# LOOP GAIN

def phase_margin(freq, loop_gain):
    """Unity-gain frequency and phase margin in degrees of a loop gain T(f).

    T is the return ratio, positive at DC for negative feedback (for example -v(return) / v(test)
    of a broken loop). The margin is 180 + the phase of T at the first fall of |T| through 1,
    with the phase unwrapped from the lowest frequency.
    """
    freq = _axis(freq, "freq", positive=True)
    gain = _array(loop_gain, "loop_gain", complex_ok=True).astype(complex)
    _pair(freq, gain, "freq", "loop_gain")

    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| = {magnitude[0]:.3g} at the lowest frequency: no unity-gain crossing")
    if gain[0].real <= 0:
        raise MeasureError(
            f"T at {freq[0]:g} Hz has a phase of {math.degrees(np.angle(gain[0])):.0f} degrees: "
            "positive feedback or a swapped sign"
        )
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise MeasureError(f"|T| stays above 1 up to {freq[-1]:g} Hz: no unity-gain crossing")

    index = int(below[0]) - 1
    log_magnitude = np.log(magnitude[index:index + 2])
    fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
    log_freq = np.log(freq[index:index + 2])
    f_unity = float(np.exp(log_freq[0] + fraction * (log_freq[1] - log_freq[0])))

    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase_unity = phase[index] + fraction * (phase[index + 1] - phase[index])
    return f_unity, float(180 + phase_unity)


# NOISE AND SUPPLY

def integrated_noise_uv(freq, density_v_per_rthz, f_low, f_high):
    """RMS noise in uV from f_low to f_high, by trapezoids over density squared."""
    freq = _axis(freq, "freq", positive=True)
    density = _array(density_v_per_rthz, "density_v_per_rthz")
    _pair(freq, density, "freq", "density_v_per_rthz")
    if np.any(density < 0):
        raise MeasureError("density_v_per_rthz holds negative values")
    f_low = _inside(_scalar(f_low, "f_low"), freq, "f_low", "frequency")
    f_high = _inside(_scalar(f_high, "f_high"), freq, "f_high", "frequency")
    if f_high <= f_low:
        raise MeasureError(f"f_high = {f_high:g} is not above f_low = {f_low:g}")

    power = density**2
    inner = (freq > f_low) & (freq < f_high)
    grid = np.concatenate(([f_low], freq[inner], [f_high]))
    values = np.concatenate(([np.interp(f_low, freq, power)], power[inner], [np.interp(f_high, freq, power)]))
    total = float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid)))
    return math.sqrt(total) * 1e6


def psrr_db(freq, vout_over_vdd, f_max):
    """Worst 20 log10 |H| from the lowest frequency up to f_max."""
    freq = _axis(freq, "freq", positive=True)
    transfer = np.abs(_array(vout_over_vdd, "vout_over_vdd", complex_ok=True))
    _pair(freq, transfer, "freq", "vout_over_vdd")
    f_max = _inside(_scalar(f_max, "f_max"), freq, "f_max", "frequency")

    inner = freq <= f_max
    magnitudes = np.concatenate((transfer[inner], [np.interp(np.log(f_max), np.log(freq), transfer)]))
    worst = float(np.max(magnitudes))
    if worst == 0:
        raise MeasureError("the supply transfer is zero everywhere, so the supply reaches nothing")
    return 20 * math.log10(worst)


def line_sensitivity_mv_per_v(vdd, vout):
    """Worst |dVout/dVDD| in mV/V between neighbouring supply points, in either sweep order."""
    vdd, vout = _array(vdd, "vdd"), _array(vout, "vout")
    _pair(vdd, vout, "vdd", "vout")
    if vdd.size < 2:
        raise MeasureError("vdd needs at least two points")
    order = np.argsort(vdd, kind="stable")
    vdd, vout = vdd[order], vout[order]
    if np.any(np.diff(vdd) == 0):
        raise MeasureError("vdd holds the same supply twice")
    return float(np.max(np.abs(np.diff(vout) / np.diff(vdd)))) * 1e3
