import numpy as np
import pytest

from support import log_sweep
from tia.measure import (
    MeasurementError, NotSettled, bandwidth_3db, compression_1db, final_mean, integrated_noise,
    overshoot_pct, rising_crossing, s22_db, settling_time, zt_at)


def one_pole(freq, gain, corner):
    return gain / (1 + 1j * freq / corner)


def second_order(freq, corner, q):
    s = 1j * freq / corner
    return 1 / (s * s + s / q + 1)


# transimpedance and bandwidth

def test_zt_at_interpolates_log_log():
    freq = log_sweep(1.3e6, 1e9, per_decade=7)
    z = 1000.0 * (freq / 1e6) ** -0.5
    assert 10e6 not in freq
    assert zt_at(freq, z) == pytest.approx(1000.0 / np.sqrt(10), rel=1e-9)


def test_zt_at_outside_sweep():
    freq = log_sweep(20e6, 1e9)
    with pytest.raises(MeasurementError, match="outside"):
        zt_at(freq, one_pole(freq, 1e3, 1e8))


@pytest.mark.parametrize("corner", [3e8, 8e8])
def test_bandwidth_one_pole(corner):
    freq = log_sweep(1e6, 1e10)
    bandwidth = bandwidth_3db(freq, one_pole(freq, 2000.0, corner))
    exact = corner * np.sqrt(1 + 2 * (10e6 / corner) ** 2)
    assert bandwidth == pytest.approx(corner, rel=0.01)
    assert bandwidth == pytest.approx(exact, rel=2e-3)


def test_bandwidth_after_peak():
    q = 2.0
    freq = log_sweep(1e6, 1e10)
    response = second_order(freq, 4e8, q)
    assert np.max(np.abs(response)) > 1.9

    shape = 2 - 1 / q ** 2
    exact = 4e8 * np.sqrt((shape + np.sqrt(shape ** 2 + 4)) / 2)
    bandwidth = bandwidth_3db(freq, response, f_ref=1e6)
    assert bandwidth == pytest.approx(exact, rel=3e-3)
    assert bandwidth > 4e8


def test_bandwidth_never_falls():
    freq = log_sweep(1e6, 1e10)
    with pytest.raises(MeasurementError, match="never falls"):
        bandwidth_3db(freq, one_pole(freq, 1e3, 1e12))


def test_bandwidth_falls_just_short():
    freq = log_sweep(1e6, 1e10)
    response = 1000 * (1 - 0.29 * (freq > 1e8))
    with pytest.raises(MeasurementError):
        bandwidth_3db(freq, response.astype(complex))


# integrated noise

def test_white_noise_log_sweep():
    freq = log_sweep(1e3, 1e10)
    density = np.full(len(freq), 10e-9)
    assert 250e6 not in freq
    total = integrated_noise(freq, density, 250e6)
    assert total == pytest.approx(10e-9 * np.sqrt(250e6 - 1e3), rel=1e-9)


def test_white_noise_linear_sweep():
    freq = np.linspace(0, 1e9, 1001)
    density = np.full(len(freq), 10e-9)
    assert integrated_noise(freq, density, 250e6) == pytest.approx(10e-9 * np.sqrt(250e6), rel=1e-9)
    assert integrated_noise(freq, density, 250.5e6, f_start=1.5e6) == pytest.approx(
        10e-9 * np.sqrt(249e6), rel=1e-9)


def test_noise_stop_is_exact():
    freq = log_sweep(1e3, 1e10)
    density = np.full(len(freq), 10e-9)
    for stop in (100e6, 101e6, 101.5e6):
        assert integrated_noise(freq, density, stop) == pytest.approx(
            10e-9 * np.sqrt(stop - 1e3), rel=1e-9)


def test_shaped_noise_log_sweep():
    corner = 50e6
    freq = log_sweep(1e3, 1e10)
    density = 10e-9 / np.sqrt(1 + (freq / corner) ** 2)
    exact = 10e-9 * np.sqrt(corner * (np.arctan(250e6 / corner) - np.arctan(1e3 / corner)))
    assert integrated_noise(freq, density, 250e6) == pytest.approx(exact, rel=0.01)


def test_flicker_noise_is_a_power_law():
    freq = log_sweep(1e3, 1e9)
    density = 1e-6 / np.sqrt(freq)
    exact = 1e-6 * np.sqrt(np.log(1e8 / 1e3))
    assert integrated_noise(freq, density, 1e8) == pytest.approx(exact, rel=1e-9)


def test_noise_bad_input():
    freq = log_sweep(1e3, 1e9)
    density = np.full(len(freq), 1e-9)
    with pytest.raises(MeasurementError):
        integrated_noise(freq, density, 2e9)
    with pytest.raises(MeasurementError):
        integrated_noise(freq, -density, 1e8)
    with pytest.raises(MeasurementError):
        integrated_noise(freq[::-1], density, 1e8)


# output reflection

def port_voltage(z_out):
    return z_out / (z_out + 50.0)


def test_s22_resistive():
    freq = log_sweep(1e6, 1e9)
    v_port = port_voltage(np.full(len(freq), 100.0)).astype(complex)
    assert s22_db(freq, v_port, 250e6) == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)
    assert s22_db(freq, port_voltage(np.full(len(freq), 50.0 / 3)), 250e6) == pytest.approx(
        20 * np.log10(1 / 2), abs=1e-6)


@pytest.mark.parametrize("rising", [True, False])
def test_s22_picks_worst(rising):
    freq = log_sweep(1e6, 1e9)
    z_out = np.where(freq < 50e6, 60.0, 150.0)
    if not rising:
        z_out = np.where(freq < 50e6, 150.0, 60.0)
    z_out = np.where(freq > 300e6, 1000.0, z_out)
    assert s22_db(freq, port_voltage(z_out), 250e6) == pytest.approx(20 * np.log10(0.5), abs=1e-6)


def test_s22_stop_interpolated():
    freq = log_sweep(1e6, 1e9)
    s22 = 0.02 * np.log(freq / 1e6)
    expected = 20 * np.log10(0.02 * np.log(250e6 / 1e6))
    assert 250e6 not in freq
    assert s22_db(freq, (s22 + 1) / 2, 250e6) == pytest.approx(expected, abs=1e-9)


# time domain

def exponential(t, level, start, amplitude, tau):
    later = t >= start
    v = np.full(len(t), level - 1.0)
    v[later] = level + amplitude * np.exp(-(t[later] - start) / tau)
    return v


@pytest.mark.parametrize("amplitude", [0.1, -0.1])
def test_settling_exponential(amplitude):
    t = np.arange(0, 400e-9, 0.1e-9)
    v = exponential(t, 0.9, 50e-9, amplitude, 10e-9)
    wide = settling_time(t, v, 0.9, 2e-3, 50e-9)
    narrow = settling_time(t, v, 0.9, 1e-3, 50e-9)
    assert wide == pytest.approx(50e-9 + 10e-9 * np.log(50), rel=1e-4)
    assert narrow == pytest.approx(50e-9 + 10e-9 * np.log(100), rel=1e-4)
    assert narrow - wide == pytest.approx(10e-9 * np.log(2), rel=1e-3)


def test_settling_band_decides():
    t = np.arange(0, 400e-9, 0.1e-9)
    v = exponential(t, 0.9015, 50e-9, 0.1, 10e-9)
    assert settling_time(t, v, 0.9, 2e-3, 50e-9) == pytest.approx(50e-9 + 10e-9 * np.log(200), rel=1e-4)
    with pytest.raises(NotSettled):
        settling_time(t, v, 0.9, 1e-3, 50e-9)


def test_settling_takes_last_exit():
    t = np.arange(0, 400e-9, 0.05e-9)
    v = 0.5 + 0.1 * np.exp(-t / 20e-9) * np.cos(2 * np.pi * 50e6 * t)
    settled = settling_time(t, v, 0.5, 2e-3, 0.0)
    after = t > settled + 1e-12
    assert np.all(np.abs(v[after] - 0.5) <= 2e-3)
    assert np.abs(v[t < settled][-1] - 0.5) > 2e-3
    first_entry = t[np.argmax(np.abs(v - 0.5) < 2e-3)]
    assert settled > first_entry + 5e-9


def test_settled_from_start():
    t = np.linspace(0, 100e-9, 101)
    assert settling_time(t, np.full(101, 0.9), 0.9, 2e-3, 20e-9) == 20e-9


def test_never_settles():
    t = np.arange(0, 400e-9, 0.1e-9)
    v = exponential(t, 0.905, 50e-9, 0.1, 10e-9)
    with pytest.raises(NotSettled) as caught:
        settling_time(t, v, 0.9, 2e-3, 50e-9)
    assert caught.value.final_error == pytest.approx(5e-3, rel=1e-3)


def step_response(t, t_step, initial, final, damping, corner=50e6):
    w = 2 * np.pi * corner
    x = np.clip(t - t_step, 0, None)
    if damping < 1:
        wd = w * np.sqrt(1 - damping ** 2)
        shape = 1 - np.exp(-damping * w * x) * (
            np.cos(wd * x) + damping / np.sqrt(1 - damping ** 2) * np.sin(wd * x))
    else:
        root = np.sqrt(damping ** 2 - 1)
        fast, slow = w * (damping + root), w * (damping - root)
        shape = 1 - (fast * np.exp(-slow * x) - slow * np.exp(-fast * x)) / (fast - slow)
    return initial + (final - initial) * shape


@pytest.mark.parametrize("initial, final", [(0.2, 0.7), (0.7, 0.2)])
def test_overshoot_second_order(initial, final):
    damping = 0.5
    t = np.linspace(0, 400e-9, 8001)
    v = step_response(t, 100e-9, initial, final, damping)

    # the start-up before the step lies outside the initial window
    v[t < 60e-9] = 0.0
    expected = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    assert overshoot_pct(t, v, 100e-9) == pytest.approx(expected, abs=0.05)


@pytest.mark.parametrize("initial, final", [(0.2, 0.7), (0.7, 0.2)])
def test_overdamped_has_none(initial, final):
    t = np.linspace(0, 400e-9, 8001)
    v = step_response(t, 100e-9, initial, final, 1.5)
    assert overshoot_pct(t, v, 100e-9) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("initial, final", [(0.2, 0.7), (0.7, 0.2)])
def test_overshoot_counts_only_the_step_direction(initial, final):
    t = np.linspace(0, 400e-9, 8001)
    v = step_response(t, 100e-9, initial, final, 1.5)

    # a kick against the step is no overshoot
    kick = (t > 100e-9) & (t < 102e-9)
    v[kick] = initial - 0.2 * (final - initial)
    assert overshoot_pct(t, v, 100e-9) == pytest.approx(0.0, abs=1e-9)

    # the same kick along the step counts
    v[kick] = final + 0.3 * (final - initial)
    assert overshoot_pct(t, v, 100e-9) == pytest.approx(30.0, rel=1e-6)


def test_overshoot_without_step():
    t = np.linspace(0, 400e-9, 801)
    with pytest.raises(MeasurementError, match="no step"):
        overshoot_pct(t, np.full(801, 0.5), 100e-9)


def test_final_mean_is_time_weighted():
    t = np.concatenate((np.linspace(0, 0.9, 10), np.linspace(0.9, 0.91, 200)[1:], [1.0]))
    assert final_mean(t, t) == pytest.approx(0.95, rel=1e-12)
    assert final_mean(t, t, fraction=0.5) == pytest.approx(0.75, rel=1e-12)


def test_time_may_repeat():
    t = np.array([0, 1, 2, 2, 3, 4, 5, 6, 7, 8, 9, 10.0])
    v = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1, 1, 1.0])
    assert final_mean(t, v) == 1.0
    with pytest.raises(MeasurementError, match="backwards"):
        final_mean(t[::-1], v)


# DC transfer

def soft_limit(current, gain, knee):
    """A transfer whose 1 dB point lies at knee sqrt(10^0.1 - 1)."""
    return 0.58 + gain * current / np.sqrt(1 + (current / knee) ** 2)


@pytest.mark.parametrize("knee", [100e-6, 200e-6])
def test_compression_known_answer(knee):
    current = np.arange(0, 600e-6, 0.5e-6)
    expected = knee * np.sqrt(10 ** 0.1 - 1)
    assert compression_1db(current, soft_limit(current, 2000, knee)) == pytest.approx(expected, rel=2e-3)


def test_compression_falling_transfer():
    current = np.arange(0, 300e-6, 0.5e-6)
    out = 1.2 - (soft_limit(current, 2000, 100e-6) - 0.58)
    assert compression_1db(current, out) == pytest.approx(100e-6 * np.sqrt(10 ** 0.1 - 1), rel=2e-3)


def test_compression_never_reached():
    current = np.arange(0, 50e-6, 0.5e-6)
    with pytest.raises(MeasurementError, match="not 1 dB compressed"):
        compression_1db(current, soft_limit(current, 2000, 100e-6))


@pytest.mark.parametrize("change, message", [
    (lambda i, v: (i + 1e-6, v), "not at zero"),
    (lambda i, v: (i[::-1], v), "not at zero"),
    (lambda i, v: (np.concatenate((i[:5], i[4:])), np.concatenate((v[:5], v[4:]))), "strictly increase"),
    (lambda i, v: (i, v[:-1]), "points"),
    (lambda i, v: (i, np.where(i > 20e-6, np.nan, v)), "NaN"),
    (lambda i, v: (i, np.full(len(i), 0.58)), "does not move"),
])
def test_compression_garbled(change, message):
    current = np.arange(0, 300e-6, 0.5e-6)
    with pytest.raises(MeasurementError, match=message):
        compression_1db(*change(current, soft_limit(current, 2000, 100e-6)))


def ramp_output(current, at, width=1e-6, high=1.8):
    return high * np.clip((current - at + width / 2) / width, 0, 1)


@pytest.mark.parametrize("at", [20e-6, 40e-6])
def test_rising_crossing_known_answer(at):
    current = np.arange(0, 300e-6, 0.5e-6)
    assert rising_crossing(current, ramp_output(current, at), 0.9) == pytest.approx(at, abs=1e-12)


def test_rising_crossing_threshold_matters():
    current = np.arange(0, 300e-6, 0.5e-6)
    output = 1.8 * np.clip(current / 100e-6, 0, 1)
    assert rising_crossing(current, output, 0.9) == pytest.approx(50e-6)
    assert rising_crossing(current, output, 0.45) == pytest.approx(25e-6)


@pytest.mark.parametrize("output, message", [
    (lambda i: np.full(len(i), 1.8), "already high"),
    (lambda i: np.zeros(len(i)), "never rises"),
    (lambda i: ramp_output(i, 40e-6) - ramp_output(i, 60e-6) + ramp_output(i, 80e-6), "3 times"),
])
def test_rising_crossing_refused(output, message):
    current = np.arange(0, 300e-6, 0.5e-6)
    with pytest.raises(MeasurementError, match=message):
        rising_crossing(current, output(current), 0.9)
