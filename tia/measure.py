"""Measurements on simulated waveforms and sweeps of the TIA testbenches."""

from typing import NamedTuple

import numpy as np

HALF_POWER = 1.0 / np.sqrt(2.0)


class MeasurementError(Exception):
    pass


class NotSettled(MeasurementError):
    def __init__(self, message, final_error):
        super().__init__(message)
        self.final_error = final_error


class Burst(NamedTuple):
    errors: int
    delay: float
    one_level: float
    zero_level: float

    @property
    def threshold(self):
        return 0.5 * (self.one_level + self.zero_level)


# input checks

def _vector(values, name, kind=float):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if kind is float and np.iscomplexobj(array):
        raise MeasurementError(f"{name} must be real")
    try:
        array = array.astype(complex if kind is complex else float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a NaN or an infinity")
    return array


def _sweep(freq, values, kind=float, start_at_zero=False):
    freq = _vector(freq, "frequency")
    values = _vector(values, "response", kind)
    if len(freq) != len(values):
        raise MeasurementError(
            f"frequency has {len(freq)} points but the response has {len(values)}")
    if len(freq) < 2:
        raise MeasurementError("a sweep needs at least two points")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency does not strictly increase")
    if freq[0] < 0 or (freq[0] == 0 and not start_at_zero):
        raise MeasurementError("frequency must be positive for a log axis")
    return freq, values


def _record(t, v):
    t = _vector(t, "time")
    v = _vector(v, "waveform")
    if len(t) != len(v):
        raise MeasurementError(f"time has {len(t)} points but the waveform has {len(v)}")
    if len(t) < 2:
        raise MeasurementError("a record needs at least two points")
    if np.any(np.diff(t) < 0):
        raise MeasurementError("time goes backwards")
    if t[-1] <= t[0]:
        raise MeasurementError("the record spans no time")
    return t, v


def _inside(value, low, high, what, unit=""):
    if not (low <= value <= high):
        raise MeasurementError(
            f"{what} {value:g}{unit} lies outside the record {low:g}{unit} to {high:g}{unit}")


def _window_mean(t, v, start, stop):
    """Time-weighted mean of v over [start, stop], ends interpolated."""
    inner = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inner], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inner], [np.interp(stop, t, v)]))
    return np.trapezoid(values, times) / (stop - start)


def _log_interp(x, xp, yp):
    return np.interp(np.log(x), np.log(xp), yp)


# frequency response

def zt_at(freq, z, f0=10e6):
    freq, z = _sweep(freq, z, complex)
    _inside(f0, freq[0], freq[-1], "frequency", " Hz")
    magnitude = np.abs(z)
    if np.any(magnitude == 0):
        raise MeasurementError("the response is exactly zero at some frequency")
    return float(np.exp(_log_interp(f0, freq, np.log(magnitude))))


def bandwidth_3db(freq, z, f_ref=10e6):
    freq, z = _sweep(freq, z, complex)
    reference = zt_at(freq, z, f_ref)
    target = reference * HALF_POWER

    # walk from f_ref to the first point under the target
    above = freq > f_ref
    points = np.concatenate(([f_ref], freq[above]))
    magnitude = np.concatenate(([reference], np.abs(z[above])))
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"the response never falls 3 dB below its {f_ref:g} Hz value "
            f"up to {freq[-1]:g} Hz")
    index = below[0]
    if magnitude[index] == 0:
        return float(points[index])

    # interpolate dB against log frequency
    low, high = np.log(points[index - 1]), np.log(points[index])
    drop_start = np.log(magnitude[index - 1] / target)
    drop_end = np.log(magnitude[index] / target)
    fraction = drop_start / (drop_start - drop_end)
    return float(np.exp(low + fraction * (high - low)))


def integrated_noise(freq, density, f_stop, f_start=None):
    freq, density = _sweep(freq, density, start_at_zero=True)
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")
    if f_start is None:
        f_start = freq[0]
    _inside(f_start, freq[0], freq[-1], "integration start", " Hz")
    _inside(f_stop, freq[0], freq[-1], "integration stop", " Hz")
    if f_stop <= f_start:
        raise MeasurementError(f"integration stop {f_stop:g} Hz is not above its start {f_start:g} Hz")

    inner = (freq > f_start) & (freq < f_stop)
    points = np.concatenate(([f_start], freq[inner], [f_stop]))
    power = np.concatenate((
        [_power_at(f_start, freq, density)], density[inner] ** 2,
        [_power_at(f_stop, freq, density)]))
    return float(np.sqrt(np.sum(_power_law_segments(points, power))))


def _power_at(f, freq, density):
    """Density squared at f, interpolated as a power law where it can be."""
    index = np.searchsorted(freq, f)
    if index < len(freq) and freq[index] == f:
        return density[index] ** 2
    f1, f2 = freq[index - 1], freq[index]
    s1, s2 = density[index - 1] ** 2, density[index] ** 2
    if f1 <= 0 or s1 <= 0 or s2 <= 0:
        return s1 + (s2 - s1) * (f - f1) / (f2 - f1)
    exponent = np.log(s2 / s1) / np.log(f2 / f1)
    return s1 * (f / f1) ** exponent


def _power_law_segments(f, s):
    """Integral of s df over each interval, s taken as a power law of f.

    Intervals touching 0 Hz or a zero density have no power law and are
    integrated as trapezoids instead.
    """
    f1, f2, s1, s2 = f[:-1], f[1:], s[:-1], s[1:]
    trapezoid = 0.5 * (s1 + s2) * (f2 - f1)
    usable = (f1 > 0) & (s1 > 0) & (s2 > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        span = np.log(f2 / f1)
        growth = np.log((s2 * f2) / (s1 * f1))
        shape = np.where(np.abs(growth) < 1e-12, 1.0, np.expm1(growth) / growth)
        power_law = s1 * f1 * span * shape
    return np.where(usable, power_law, trapezoid)


def s22_db(freq, v_port, f_stop):
    freq, v_port = _sweep(freq, v_port, complex)
    _inside(f_stop, freq[0], freq[-1], "S22 stop frequency", " Hz")
    s22 = 2.0 * v_port - 1.0
    kept = np.abs(s22[freq <= f_stop])
    at_stop = _log_interp(f_stop, freq, s22.real) + 1j * _log_interp(f_stop, freq, s22.imag)
    worst = max(np.max(kept), abs(at_stop))
    if worst == 0:
        raise MeasurementError("S22 is exactly zero, so its dB value is undefined")
    return float(20.0 * np.log10(worst))


# time domain

def final_mean(t, v, fraction=0.1):
    t, v = _record(t, v)
    if not 0 < fraction <= 1:
        raise MeasurementError(f"fraction {fraction:g} must lie in (0, 1]")
    start = t[-1] - fraction * (t[-1] - t[0])
    return float(_window_mean(t, v, start, t[-1]))


def settling_time(t, v, level, band, t0):
    t, v = _record(t, v)
    if not band > 0:
        raise MeasurementError(f"settling band {band:g} must be positive")
    _inside(t0, t[0], t[-1], "settling start", " s")

    # window from t0 on, with a point exactly at t0
    later = t > t0
    times = np.concatenate(([t0], t[later]))
    values = np.concatenate(([np.interp(t0, t, v)], v[later]))
    error = values - level
    final_error = float(error[-1])
    if abs(final_error) > band:
        raise NotSettled(
            f"still {abs(final_error):g} away from {level:g} at the end of the record "
            f"(band {band:g})", final_error)

    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return float(t0)
    last = outside[-1]

    # interpolate the exit through the band edge it crossed
    edge = band if error[last] > 0 else -band
    step = error[last + 1] - error[last]
    fraction = (edge - error[last]) / step
    return float(times[last] + fraction * (times[last + 1] - times[last]))


def overshoot_pct(t, v, t_step):
    t, v = _record(t, v)
    final_start = t[-1] - 0.1 * (t[-1] - t[0])
    if not t[0] < t_step < final_start:
        raise MeasurementError(
            f"step time {t_step:g} s must lie after the record start and before its last 10 %")

    initial = _window_mean(t, v, t_step - 0.2 * (t_step - t[0]), t_step)
    final = _window_mean(t, v, final_start, t[-1])
    swing = final - initial
    if abs(swing) < 1e-6:
        raise MeasurementError(
            f"no step: the final level differs from the initial one by {swing:.3g} V")

    excursion = np.max((v[t > t_step] - final) * np.sign(swing))
    return float(max(excursion, 0.0) / abs(swing) * 100.0)


# loop gain

def loop_gain_tian(vx_v, i_v, vx_i, i_i):
    """Tian's loop gain from the voltage-injection run (_v) and current-injection run (_i).

    The probe source has + at the amplifier input x and - at the feedback node y,
    and the current source injects into x. With these orientations
    D = 2 (i_v vx_i - vx_v i_i) + vx_v + i_i and T = D / (1 - D), so
    1 / (1 + T) = 1 - D. In terms of the Y parameters of the rest of the circuit
    at x and y, T = (y21 + y12) / (y11 + y22), which is the amplifier's return
    ratio when nothing couples y back to x except through the break.
    """
    vx_v = _vector(vx_v, "v(x) of the voltage run", complex)
    i_v = _vector(i_v, "i(vprobe) of the voltage run", complex)
    vx_i = _vector(vx_i, "v(x) of the current run", complex)
    i_i = _vector(i_i, "i(vprobe) of the current run", complex)
    if not len(vx_v) == len(i_v) == len(vx_i) == len(i_i):
        raise MeasurementError("the two loop runs differ in length")
    d = 2.0 * (i_v * vx_i - vx_v * i_i) + vx_v + i_i
    if np.any(d == 1):
        raise MeasurementError("the loop gain is infinite at some frequency")
    return d / (1.0 - d)


def phase_margin(freq, t):
    freq, t = _sweep(freq, t, complex)
    magnitude = np.abs(t)
    if np.any(magnitude == 0):
        raise MeasurementError("the loop gain is exactly zero at some frequency")
    if np.all(magnitude < 1):
        raise MeasurementError("no crossover: |T| stays below 1 over the whole sweep")

    phase = np.degrees(np.unwrap(np.angle(t)))

    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise MeasurementError("no crossover: |T| never falls through 1 within the sweep")

    margins = []
    for index in falls:
        log_mag = np.log(magnitude[index:index + 2])
        fraction = log_mag[0] / (log_mag[0] - log_mag[1])
        margins.append(180.0 + phase[index] + fraction * (phase[index + 1] - phase[index]))
    return float(min(margins))


# burst

def burst_errors(t, v, bits, start, bit_time, max_delay_bits=3):
    t, v = _record(t, v)
    bits = np.asarray(bits).astype(int)
    if bits.ndim != 1 or not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be a sequence of 0 and 1")
    if not bit_time > 0:
        raise MeasurementError(f"bit time {bit_time:g} s must be positive")

    delays = bit_time / 32.0 * np.arange(32 * max_delay_bits + 1)
    centres = start + (np.arange(len(bits)) + 0.5) * bit_time
    last_needed = centres[-1] + delays[-1]
    if start < t[0] or last_needed > t[-1]:
        raise MeasurementError(
            f"the record {t[0]:g} s to {t[-1]:g} s does not cover the bits from {start:g} s "
            f"and the delay search up to {last_needed:g} s")

    one_ends = _run_ends(bits, 1)
    zero_ends = _run_ends(bits, 0)
    if len(one_ends) == 0 or len(zero_ends) == 0:
        raise MeasurementError("the pattern needs runs of at least two ones and two zeros")

    best = None
    for delay in delays:
        samples = np.interp(centres + delay, t, v)
        one = float(np.median(samples[one_ends]))
        zero = float(np.median(samples[zero_ends]))
        threshold = 0.5 * (one + zero)
        right = np.where(bits == 1, samples > threshold, samples < threshold)
        errors = int(np.count_nonzero(~right))
        opening = _eye_opening(samples, bits, right)
        key = (errors, -opening)
        if best is None or key < best[0]:
            best = (key, Burst(errors, float(delay), one, zero))
    return best[1]


def _run_ends(bits, value):
    """Indices of the last bit of every run of two or more equal bits."""
    same = bits == value
    ends = []
    length = 0
    for index, bit in enumerate(same):
        length = length + 1 if bit else 0
        run_ends = index == len(bits) - 1 or not same[index + 1]
        if bit and run_ends and length >= 2:
            ends.append(index)
    return np.array(ends, dtype=int)


def _eye_opening(samples, bits, right):
    """Lowest correct one minus highest correct zero."""
    ones = samples[(bits == 1) & right]
    zeros = samples[(bits == 0) & right]
    if len(ones) == 0 or len(zeros) == 0:
        return -np.inf
    return float(np.min(ones) - np.max(zeros))


# DC transfer

def _dc_sweep(current, values, name):
    current = _vector(current, "photocurrent")
    values = _vector(values, name)
    if len(current) != len(values):
        raise MeasurementError(f"the sweep has {len(current)} currents but {name} has {len(values)} points")
    if len(current) < 3:
        raise MeasurementError("a DC sweep needs at least three points")
    if current[0] != 0:
        raise MeasurementError(f"the sweep starts at {current[0]:g} A, not at zero")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("photocurrent does not strictly increase")
    return current, values


def compression_1db(current, out, fit_points=5):
    """Photocurrent where out's change falls 1 dB under the small-signal line.

    The small-signal gain is the slope of the first fit_points of the sweep.
    """
    current, out = _dc_sweep(current, out, "out")
    if len(current) <= fit_points:
        raise MeasurementError(f"the sweep needs more than {fit_points} points")
    if np.ptp(out[:fit_points]) == 0:
        raise MeasurementError("out does not move with the photocurrent")
    gain = np.polyfit(current[:fit_points], out[:fit_points], 1)[0]
    ratio = (out[1:] - out[0]) / (gain * current[1:])
    limit = 10.0 ** (-1.0 / 20.0)
    below = np.nonzero(ratio < limit)[0]
    if len(below) == 0:
        raise MeasurementError(
            f"out is not 1 dB compressed by {current[-1] * 1e6:.4g} uA, the end of the sweep")
    k = below[0] + 1
    if k == 1:
        raise MeasurementError("out is compressed from the first step of the sweep")
    return float(np.interp(limit, [ratio[k - 1], ratio[k - 2]], [current[k], current[k - 1]]))


def rising_crossing(current, v, threshold):
    """Photocurrent where v rises through threshold, once and for good."""
    current, v = _dc_sweep(current, v, "comparator output")
    high = v > threshold
    if high[0]:
        raise MeasurementError("the output is already high with no photocurrent")
    if not high[-1]:
        raise MeasurementError(
            f"the output never rises through {threshold:g} V up to {current[-1] * 1e6:.4g} uA")
    changes = np.nonzero(high[1:] != high[:-1])[0]
    if len(changes) != 1:
        raise MeasurementError(f"the output crosses {threshold:g} V {len(changes)} times")
    k = changes[0]
    return float(np.interp(threshold, [v[k], v[k + 1]], [current[k], current[k + 1]]))
