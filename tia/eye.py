"""Eye of a long PRBS through the TIA model, and its measurement."""

from numbers import Integral
from typing import NamedTuple

import numpy as np
from scipy.special import erfc, log_ndtr

from .measure import MeasurementError, _vector
from .prbs import EDGE, prbs15

BIT_RATE = 400e6
SAMPLES_PER_BIT = 32
PERIODS = 4
MAX_DELAY_BITS = 4


class Eye(NamedTuple):
    """Levels in volts, width and delay in seconds, the delay counted from the bit start."""

    height: float
    width_ui: float
    width: float
    delay: float
    one_level: float
    zero_level: float
    one_sigma: float
    zero_sigma: float
    threshold: float
    q: float
    ber: float
    log10_ber: float

    @property
    def closed(self):
        return not self.height > 0


# stimulus

def photocurrent(bits, peak, samples_per_bit=SAMPLES_PER_BIT, bit_time=1 / BIT_RATE, edge=EDGE):
    """NRZ current of a periodic pattern, sample k at k * bit_time / samples_per_bit.

    Edges are linear ramps of the given width centred on the bit boundaries, and
    the first bit ramps up from the last one, because the record repeats.
    """
    bits = np.asarray(bits, dtype=float)
    if not 0 < edge < bit_time:
        raise ValueError(f"edge {edge:g} s must be shorter than the bit time {bit_time:g} s")
    if not (isinstance(samples_per_bit, Integral) and samples_per_bit >= 2):
        raise ValueError(f"samples a bit must be an integer of at least 2, not {samples_per_bit!r}")

    position = np.arange(samples_per_bit) * (bit_time / samples_per_bit)
    from_previous = np.clip(0.5 - position / edge, 0.0, None)
    to_next = np.clip((position - bit_time) / edge + 0.5, 0.0, None)
    own = 1.0 - from_previous - to_next

    current = (np.roll(bits, 1)[:, None] * from_previous + bits[:, None] * own
               + np.roll(bits, -1)[:, None] * to_next)
    return peak * current.ravel()


# model response

def _model_values(method, freq, what, kind):
    values = np.asarray(method(freq))
    if values.shape != freq.shape:
        raise MeasurementError(f"the model's {what} has shape {values.shape}, not {freq.shape}")
    if kind is float and np.iscomplexobj(values):
        raise MeasurementError(f"the model's {what} is complex")
    values = values.astype(kind)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"the model's {what} holds a NaN or an infinity")
    return values


def transimpedance(model, freq):
    return _model_values(model.zt, freq, "transimpedance", complex)


def input_noise(model, freq):
    density = _model_values(model.input_noise_density, freq, "input noise density", float)
    if np.any(density < 0):
        raise MeasurementError("the model's input noise density is negative somewhere")
    return density


def polarity(model):
    """+1 when a photocurrent raises the output at DC, -1 when it lowers it."""
    dc = transimpedance(model, np.zeros(1))[0].real
    if dc == 0:
        raise MeasurementError("the model has no transimpedance at DC")
    return 1 if dc > 0 else -1


def noise_record(density, count, sample_time, seed):
    """Seeded Gaussian record whose one-sided density (V^2/Hz) is given on rfftfreq(count).

    DC and the Nyquist bin carry no noise.
    """
    density = _vector(density, "noise density")
    bins = count // 2 + 1
    if len(density) != bins:
        raise MeasurementError(f"a record of {count} samples needs {bins} density points, not {len(density)}")
    if np.any(density < 0):
        raise MeasurementError("a noise density cannot be negative")

    step = 1.0 / (count * sample_time)
    rng = np.random.default_rng(seed)
    normal = rng.standard_normal((2, bins))
    spectrum = (normal[0] + 1j * normal[1]) * (0.5 * count) * np.sqrt(density * step)
    spectrum[0] = 0
    if count % 2 == 0:
        spectrum[-1] = 0
    return np.fft.irfft(spectrum, n=count)


def model_waveform(model, bits, peak, seed, samples_per_bit=SAMPLES_PER_BIT, bit_rate=BIT_RATE,
                   edge=EDGE):
    """Output volts of the model for the pattern, repeated, with seeded noise.

    The pattern is periodic, so circular filtering by FFT is exact for the
    linear model. ngspice has no seeded transient noise, so the noise is an
    estimate drawn from the model's input noise density times |Zt|^2.
    """
    bit_time = 1.0 / bit_rate
    current = photocurrent(bits, peak, samples_per_bit, bit_time, edge)
    count = len(current)
    sample_time = bit_time / samples_per_bit

    freq = np.fft.rfftfreq(count, sample_time)
    zt = transimpedance(model, freq)
    signal = np.fft.irfft(np.fft.rfft(current) * zt, n=count)

    density = input_noise(model, freq) * np.abs(zt) ** 2
    return signal + noise_record(density, count, sample_time, seed)


def model_record(model, peak, seed, periods=PERIODS, samples_per_bit=SAMPLES_PER_BIT, bit_rate=BIT_RATE,
                 edge=EDGE):
    """Bits of whole PRBS15 periods, the model's output record for them, and its eye."""
    if not (isinstance(periods, Integral) and periods >= 1):
        raise ValueError(f"periods must be a positive integer, not {periods!r}")
    bits = np.tile(np.array(prbs15(), dtype=int), periods)
    samples = model_waveform(model, bits, peak, seed, samples_per_bit, bit_rate, edge)
    eye = measure_eye(samples, bits, samples_per_bit, 1.0 / bit_rate, polarity(model))
    return bits, samples, eye


def model_eye(model, peak, seed, periods=PERIODS, samples_per_bit=SAMPLES_PER_BIT, bit_rate=BIT_RATE,
              edge=EDGE):
    """Eye of whole PRBS15 periods through the model, and the number of bits."""
    bits, _, eye = model_record(model, peak, seed, periods, samples_per_bit, bit_rate, edge)
    return eye, len(bits)


# measurement

def _checked(samples, bits, samples_per_bit):
    if not (isinstance(samples_per_bit, Integral) and samples_per_bit >= 1):
        raise MeasurementError(f"samples a bit must be a positive integer, not {samples_per_bit!r}")
    samples = _vector(samples, "waveform")
    bits = _vector(bits, "bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("bits must be a sequence of 0 and 1")
    bits = bits.astype(int)

    expected = len(bits) * samples_per_bit
    if len(samples) % samples_per_bit:
        raise MeasurementError(
            f"the record of {len(samples)} samples is not a whole number of {samples_per_bit}-sample bits")
    if len(samples) < expected:
        raise MeasurementError(
            f"the record is truncated: {len(samples)} samples for {len(bits)} bits of {samples_per_bit}")
    if len(samples) > expected:
        raise MeasurementError(
            f"the record holds {len(samples)} samples, more than {len(bits)} bits of {samples_per_bit}")
    if not (np.any(bits == 1) and np.any(bits == 0)):
        raise MeasurementError("the pattern needs both ones and zeros")
    return samples, bits


def measure_eye(samples, bits, samples_per_bit, bit_time, polarity=1, max_delay_bits=MAX_DELAY_BITS):
    """Eye of a record that repeats the bits, sample k at k * bit_time / samples_per_bit.

    The record is read circularly. The sampling delay, counted from the start
    of a bit, is searched from -1 to max_delay_bits bit times, and the best one
    has the highest Q. With polarity -1 a one is the lower level.
    """
    samples, bits = _checked(samples, bits, samples_per_bit)
    if polarity not in (1, -1):
        raise MeasurementError(f"polarity must be 1 or -1, not {polarity!r}")
    if not bit_time > 0:
        raise MeasurementError(f"bit time {bit_time:g} s must be positive")
    if not (isinstance(max_delay_bits, Integral) and 1 <= max_delay_bits < len(bits)):
        raise MeasurementError(f"delay search of {max_delay_bits!r} bits does not fit {len(bits)} bits")

    # statistics at every delay, sample n * samples_per_bit + delay for bit n
    table = (polarity * samples).reshape(len(bits), samples_per_bit)
    ones = bits == 1
    delays = np.arange(-samples_per_bit, max_delay_bits * samples_per_bit)
    one_min, one_mean, one_sigma = (np.empty(len(delays)) for _ in range(3))
    zero_max, zero_mean, zero_sigma = (np.empty(len(delays)) for _ in range(3))
    for index, delay in enumerate(delays):
        shift, phase = divmod(delay, samples_per_bit)
        column = np.roll(table[:, phase], -shift)
        high, low = column[ones], column[~ones]
        one_min[index], one_mean[index], one_sigma[index] = high.min(), high.mean(), high.std()
        zero_max[index], zero_mean[index], zero_sigma[index] = low.max(), low.mean(), low.std()

    # best delay by Q, ties (a noiseless flat top) by opening
    swing = one_mean - zero_mean
    spread = one_sigma + zero_sigma
    with np.errstate(divide="ignore", invalid="ignore"):
        q = np.where(spread > 0, swing / spread, np.sign(swing) * np.inf)
    opening = one_min - zero_max
    best = int(np.lexsort((opening, q))[-1])
    threshold = 0.5 * (one_mean[best] + zero_mean[best])

    # open span at the threshold around the best delay
    margin = np.minimum(one_min - threshold, threshold - zero_max)
    width_samples = 0.0
    if margin[best] > 0:
        first = last = best
        while first > 0 and margin[first - 1] > 0:
            first -= 1
        while last < len(margin) - 1 and margin[last + 1] > 0:
            last += 1
        if first == 0 or last == len(margin) - 1:
            raise MeasurementError("the eye is still open at an end of the delay search")
        start = first - margin[first] / (margin[first] - margin[first - 1])
        stop = last + margin[last] / (margin[last] - margin[last + 1])
        width_samples = stop - start

    width_ui = width_samples / samples_per_bit
    best_q = float(q[best])
    return Eye(
        height=float(opening[best]),
        width_ui=float(width_ui),
        width=float(width_ui * bit_time),
        delay=float(delays[best] * bit_time / samples_per_bit),
        one_level=float(polarity * one_mean[best]),
        zero_level=float(polarity * zero_mean[best]),
        one_sigma=float(one_sigma[best]),
        zero_sigma=float(zero_sigma[best]),
        threshold=float(polarity * threshold),
        q=best_q,
        ber=float(0.5 * erfc(best_q / np.sqrt(2.0))),
        log10_ber=float(log_ndtr(-best_q) / np.log(10.0)),
    )
