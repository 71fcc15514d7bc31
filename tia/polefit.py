"""Two-pole fit of the global loop gain: python3 -m tia.polefit FOLDER [FOLDER ...]."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import MeasurementError, _sweep
from .post import read_loop_gain

# The band runs from the sweep start to the first point where the phase lag
# reaches 135 deg. Two real poles pass that lag between p2 and 2.4 p2, so both
# poles are inside the band, while the poles above p2 add their lag fastest
# beyond it. A zero a few times above p2 (the feedback network's own
# capacitance across RF1) can turn the phase back before 135 deg; the band
# then ends at the largest lag, provided that it has passed 120 deg.
BAND_LAG_DEG = 135.0
TURNED_LAG_DEG = 120.0
MIN_POINTS = 10
MAX_RMS_ERROR = 0.1


def natural_frequency(t0, p1, p2):
    """Closed-loop natural frequency of T0 / ((1 + s/p1)(1 + s/p2)), in the poles' unit."""
    return math.sqrt((1.0 + t0) * p1 * p2)


def damping(t0, p1, p2):
    return (p1 + p2) / (2.0 * natural_frequency(t0, p1, p2))


class TwoPoles(NamedTuple):
    t0: float
    p1: float
    p2: float
    band: float
    points: int
    rms_error: float

    @property
    def fn(self):
        return natural_frequency(self.t0, self.p1, self.p2)

    @property
    def zeta(self):
        return damping(self.t0, self.p1, self.p2)


def fit_two_poles(freq, loop_gain):
    """Fit T0 / ((1 + s/p1)(1 + s/p2)) to a loop gain, poles in Hz.

    1/T of the model is a quadratic in s, so T (a0 + a1 s + a2 s^2) - 1 is
    linear in the coefficients and is also the relative error of the model.
    It is solved by least squares over the band.
    """
    freq, loop_gain = _sweep(freq, loop_gain, complex)

    # phase at the sweep start
    start_phase = math.degrees(np.angle(loop_gain[0]))
    if abs(start_phase) >= 45.0:
        raise MeasurementError(
            f"the loop gain has a phase of {start_phase:.3g} deg at {freq[0]:g} Hz, so the sweep "
            f"does not start below the first pole of a negative-feedback loop")

    # fitting band
    lag = -np.degrees(np.unwrap(np.angle(loop_gain)))
    beyond = np.nonzero(lag >= BAND_LAG_DEG)[0]
    if len(beyond):
        count = beyond[0] + 1
    else:
        top = int(np.argmax(lag))
        if lag[top] < TURNED_LAG_DEG or top == len(lag) - 1:
            raise MeasurementError(
                f"the loop gain does not fall through two poles: its phase lag stays under "
                f"{BAND_LAG_DEG:g} deg up to {freq[-1]:g} Hz")
        count = top + 1
    if count < MIN_POINTS:
        raise MeasurementError(
            f"only {count} points up to {BAND_LAG_DEG:g} deg of phase lag, at least {MIN_POINTS} needed")
    band = freq[count - 1]
    loop_gain = loop_gain[:count]

    # linear least squares, s scaled to the band edge
    s = 1j * freq[:count] / band
    columns = np.column_stack([loop_gain, loop_gain * s, loop_gain * s * s])
    matrix = np.vstack([columns.real, columns.imag])
    target = np.concatenate([np.ones(count), np.zeros(count)])
    (a0, a1, a2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    error = np.abs(columns @ [a0, a1, a2] - 1.0)
    rms_error = float(np.sqrt(np.mean(error ** 2)))
    if rms_error > MAX_RMS_ERROR:
        raise MeasurementError(
            f"two poles do not describe the loop gain up to {band:g} Hz: "
            f"rms error {rms_error:.3g}, at most {MAX_RMS_ERROR:g} allowed")

    # poles from the roots of a0 + a1 s + a2 s^2
    if not (a0 > 0 and a1 > 0 and a2 > 0):
        raise MeasurementError(
            f"the fit has a pole in the right half plane or a negative T0 "
            f"(1/T = {a0:.4g} + {a1:.4g} s + {a2:.4g} s^2, s in units of {band:g} Hz)")
    discriminant = a1 * a1 - 4.0 * a0 * a2
    if discriminant < -1e-9 * a1 * a1:
        raise MeasurementError("the fitted poles are complex, so two real poles do not describe the loop gain")
    root = math.sqrt(max(discriminant, 0.0))
    # the smaller root in the form that avoids cancellation when p1 << p2
    p1 = 2.0 * a0 / (a1 + root) * band
    p2 = (a1 + root) / (2.0 * a2) * band
    return TwoPoles(1.0 / a0, p1, p2, float(band), int(count), rms_error)


# command line

def fit_folder(folder):
    """Print the fit of both ranges of one loop bench run; False if any range failed."""
    good = True
    for name in ("high", "low"):
        try:
            freq, loop_gain = read_loop_gain(folder, name)
            fit = fit_two_poles(freq, loop_gain)
        except MeasurementError as error:
            print(f"polefit: {folder}: {name} range not fitted: {error}", file=sys.stderr, flush=True)
            good = False
            continue
        print(f"polefit: {folder}: {name} range fitted from {freq[0]:.4g} Hz to {fit.band:.4g} Hz "
              f"({fit.points} points), rms error {fit.rms_error * 100:.2g} %", file=sys.stderr, flush=True)
        figures = {
            f"t0_{name}": fit.t0,
            f"p1_{name}_mhz": fit.p1 / 1e6,
            f"p2_{name}_mhz": fit.p2 / 1e6,
            f"fn_{name}_mhz": fit.fn / 1e6,
            f"zeta_{name}": fit.zeta,
        }
        for figure, value in figures.items():
            print(f"{figure} = {value:.6g}", flush=True)
    return good


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m tia.polefit",
        description="Fit two poles to the loop gain of loop bench runs and print "
                    "T0, p1, p2 and the closed-loop natural frequency and damping.")
    parser.add_argument("folders", nargs="+", type=Path, metavar="FOLDER",
                        help="loop bench run folder with loop_{high,low}_{v,i}.txt")
    args = parser.parse_args(argv)

    good = True
    for folder in args.folders:
        if len(args.folders) > 1:
            print(f"==> {folder} <==", flush=True)
        good &= fit_folder(folder)
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
