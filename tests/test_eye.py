import csv
import json

import numpy as np
import pytest
from scipy.special import erfc

from tia import eye, eye_record, prbs
from tia.measure import MeasurementError

BIT = 2.5e-9
SAMPLES = 32
EDGE = 150e-12


class StandIn:
    """Two-pole transimpedance with white input noise, in place of tia.model."""

    def __init__(self, dc=2e3, pole=450e6, damping=0.8, noise=2e-12, corner="tt", range_name="high"):
        self.dc, self.pole, self.damping, self.noise = dc, pole, damping, noise
        self.corner, self.range = corner, range_name

    @classmethod
    def from_json(cls, path):
        data = json.loads(path.read_text())
        return cls(data["dc_ohm"], data["pole_hz"], data["damping"], data["noise_a_rthz"],
                   data["corner"], data["range"])

    def zt(self, freq):
        x = 1j * np.asarray(freq) / self.pole
        return self.dc / (1 + 2 * self.damping * x + x * x)

    def input_noise_density(self, freq):
        return np.full(np.shape(freq), self.noise ** 2)


class Flat(StandIn):
    def zt(self, freq):
        return np.full(np.shape(freq), self.dc, dtype=complex)


def ramped(bits, rise=0.0, fall=0.0, samples=SAMPLES, bit=BIT, edge=EDGE):
    """Repeating NRZ of 0 and 1 with linear edges, rising ones centred `rise` after
    their boundary and falling ones `fall` after it."""
    bits = list(bits)
    corners = []
    for n in range(len(bits) + 1):
        before, after = bits[(n - 1) % len(bits)], bits[n % len(bits)]
        if before != after:
            centre = n * bit + (rise if after else fall)
            corners += [(centre - edge / 2, before), (centre + edge / 2, after)]
    times, levels = np.array(corners).T
    return np.interp(np.arange(len(bits) * samples) * bit / samples, times, levels)


PATTERN = prbs.prbs7() * 2


# PRBS15

def test_prbs15_period_and_recurrence():
    bits = prbs.prbs15(2 * 32767 + 15)
    assert bits[:15] == [1] * 15
    assert all(bits[n] == bits[n - 14] ^ bits[n - 15] for n in range(15, len(bits)))
    assert bits[32767:65534] == bits[:32767]
    for divisor in (7, 31, 151, 217, 1057, 4681):
        assert bits[divisor:divisor + 1000] != bits[:1000]


def test_prbs15_balance_and_runs():
    bits = prbs.prbs15()
    assert len(bits) == 32767 and sum(bits) == 16384
    text = "".join(map(str, bits + bits[:15]))
    assert "1" * 15 in text and "1" * 16 not in text
    assert "0" * 14 in text and "0" * 15 not in text


# eye measurement

def test_gaussian_levels_give_known_q():
    bits = np.array(prbs.prbs15())
    rng = np.random.default_rng(5)
    one, zero, one_sigma, zero_sigma = 10e-3, 2e-3, 1.2e-3, 0.8e-3
    level = np.repeat(np.where(bits == 1, one, zero), 8)
    sigma = np.repeat(np.where(bits == 1, one_sigma, zero_sigma), 8)
    samples = level + sigma * rng.standard_normal(len(level))

    result = eye.measure_eye(samples, bits, 8, BIT)
    assert result.q == pytest.approx(4.0, rel=0.03)
    assert result.ber == pytest.approx(0.5 * erfc(result.q / np.sqrt(2)), rel=1e-9)
    assert result.ber == pytest.approx(3.167e-5, rel=0.3)
    assert result.log10_ber == pytest.approx(np.log10(result.ber), abs=1e-6)
    assert result.one_level == pytest.approx(one, rel=0.01)
    assert result.zero_level == pytest.approx(zero, rel=0.03)
    assert result.one_sigma == pytest.approx(one_sigma, rel=0.03)
    assert result.zero_sigma == pytest.approx(zero_sigma, rel=0.03)
    assert 0 <= result.delay < BIT

    # 4.6 sigma tails either side close this eye
    assert result.closed and result.height < 0 and result.width_ui == 0


def test_inverted_record_needs_its_polarity():
    samples = -1e-3 * ramped(PATTERN)
    inverted = eye.measure_eye(samples, PATTERN, SAMPLES, BIT, polarity=-1)
    assert inverted.height == pytest.approx(1e-3)
    assert inverted.one_level == pytest.approx(-1e-3) and inverted.zero_level == pytest.approx(0)

    wrong = eye.measure_eye(samples, PATTERN, SAMPLES, BIT)
    assert wrong.closed and wrong.width == 0


def test_square_eye_height_and_width():
    # every crossing of the threshold lies on a bit boundary, so the eye
    # stays open over the whole unit interval, edges included
    samples = 0.7 * ramped(PATTERN) + 0.1
    result = eye.measure_eye(samples, PATTERN, SAMPLES, BIT)
    assert result.height == pytest.approx(0.7)
    assert result.one_level == pytest.approx(0.8) and result.zero_level == pytest.approx(0.1)
    assert result.threshold == pytest.approx(0.45)
    assert result.one_sigma < 1e-12 and result.q > 1e9 and result.ber == 0
    assert result.width_ui == pytest.approx(1.0)
    assert result.width == pytest.approx(BIT)
    assert EDGE / 2 <= result.delay <= BIT - EDGE / 2


@pytest.mark.parametrize("rise, fall", [(0.0, 0.4e-9), (0.4e-9, 0.0), (0.13e-9, 0.0)])
def test_skewed_edges_narrow_the_eye(rise, fall):
    samples = ramped(PATTERN, rise=rise, fall=fall)
    result = eye.measure_eye(samples, PATTERN, SAMPLES, BIT)
    assert result.width == pytest.approx(BIT - abs(rise - fall), rel=1e-6)
    assert result.height == pytest.approx(1.0)
    assert max(rise, fall) + EDGE / 2 <= result.delay <= BIT - EDGE / 2


def test_late_eye_is_found():
    lag = 2 * SAMPLES + 5
    samples = np.roll(ramped(PATTERN), lag)
    result = eye.measure_eye(samples, PATTERN, SAMPLES, BIT)
    assert result.width_ui == pytest.approx(1.0)
    start = lag * BIT / SAMPLES
    assert start + EDGE / 2 <= result.delay <= start + BIT - EDGE / 2


def test_truncated_record_fails():
    samples = ramped(PATTERN)
    for short in (samples[:-1], samples[:-SAMPLES], samples[:SAMPLES * 10]):
        with pytest.raises(MeasurementError):
            eye.measure_eye(short, PATTERN, SAMPLES, BIT)
    with pytest.raises(MeasurementError, match="more than"):
        eye.measure_eye(np.concatenate((samples, samples[:SAMPLES])), PATTERN, SAMPLES, BIT)


def test_garbled_input_fails():
    samples = ramped(PATTERN)
    bad = samples.copy()
    bad[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        eye.measure_eye(bad, PATTERN, SAMPLES, BIT)
    with pytest.raises(MeasurementError, match="0 and 1"):
        eye.measure_eye(samples, [2] + PATTERN[1:], SAMPLES, BIT)
    with pytest.raises(MeasurementError):
        eye.measure_eye(samples, ["1"] * 3 + ["x"] * (len(PATTERN) - 3), SAMPLES, BIT)
    with pytest.raises(MeasurementError, match="ones and zeros"):
        eye.measure_eye(samples, [1] * len(PATTERN), SAMPLES, BIT)
    with pytest.raises(MeasurementError):
        eye.measure_eye(samples, PATTERN, 32.0, BIT)
    with pytest.raises(MeasurementError):
        eye.measure_eye(samples, PATTERN, SAMPLES, BIT, polarity=0)


# waveform and noise

def test_photocurrent_edges():
    current = eye.photocurrent(PATTERN, 20e-6, SAMPLES, BIT, EDGE)
    np.testing.assert_allclose(current, 20e-6 * ramped(PATTERN), atol=1e-18)
    with pytest.raises(ValueError):
        eye.photocurrent(PATTERN, 20e-6, SAMPLES, BIT, 3e-9)


def test_flat_model_waveform_levels():
    model = Flat(dc=1.5e3, noise=0.0)
    samples = eye.model_waveform(model, PATTERN, 20e-6, seed=1)
    np.testing.assert_allclose(samples, 1.5e3 * 20e-6 * ramped(PATTERN), atol=1e-12)
    result = eye.measure_eye(samples, PATTERN, SAMPLES, BIT, eye.polarity(model))
    assert result.one_level == pytest.approx(30e-3) and result.zero_level == pytest.approx(0, abs=1e-12)
    assert result.height == pytest.approx(30e-3)


@pytest.mark.parametrize("dc", [2e3, -2e3])
def test_two_pole_model_levels(dc):
    model = StandIn(dc=dc, noise=0.0)
    samples = eye.model_waveform(model, PATTERN, 20e-6, seed=1)
    result = eye.measure_eye(samples, PATTERN, SAMPLES, BIT, eye.polarity(model))
    assert result.one_level == pytest.approx(dc * 20e-6, rel=0.01)
    assert result.zero_level == pytest.approx(0, abs=0.01 * abs(dc) * 20e-6)
    assert 0.9 * abs(dc) * 20e-6 < result.height < abs(dc) * 20e-6
    assert 0.9 < result.width_ui < 1.0

    # the response lags, so the best delay is past mid-bit
    assert BIT / 2 < result.delay < 2 * BIT


def test_white_noise_rms_and_seed():
    count, step = 2 ** 16, BIT / SAMPLES
    density = np.full(count // 2 + 1, 4e-18)
    record = eye.noise_record(density, count, step, seed=3)
    expected = np.sqrt(4e-18 * 0.5 / step)
    assert np.std(record) == pytest.approx(expected, rel=0.02)
    assert abs(np.mean(record)) < 1e-3 * expected
    np.testing.assert_array_equal(record, eye.noise_record(density, count, step, seed=3))
    assert not np.array_equal(record, eye.noise_record(density, count, step, seed=4))
    with pytest.raises(MeasurementError):
        eye.noise_record(density[:-1], count, step, seed=3)


def test_model_noise_is_shaped_by_zt():
    # a two-pole response passes white noise over pi f0 / (4 zeta)
    model = StandIn(dc=2e3, pole=450e6, damping=0.8, noise=2e-12)
    quiet = StandIn(dc=2e3, pole=450e6, damping=0.8, noise=0.0)
    bits = prbs.prbs15(4096)
    noise = (eye.model_waveform(model, bits, 20e-6, seed=7)
             - eye.model_waveform(quiet, bits, 20e-6, seed=7))
    expected = 2e-12 * 2e3 * np.sqrt(np.pi * 450e6 / (4 * 0.8))
    assert np.std(noise) == pytest.approx(expected, rel=0.03)
    np.testing.assert_array_equal(
        eye.model_waveform(model, bits, 20e-6, seed=7), eye.model_waveform(model, bits, 20e-6, seed=7))


def test_broken_model_fails():
    class Garbled(StandIn):
        def zt(self, freq):
            values = super().zt(freq)
            values[len(values) // 2] = np.nan
            return values

    class Short(StandIn):
        def input_noise_density(self, freq):
            return super().input_noise_density(freq)[1:]

    for model in (Garbled(), Short()):
        with pytest.raises(MeasurementError):
            eye.model_waveform(model, PATTERN, 20e-6, seed=1)


# recorder

def write_standin(folder, corner, range_name, **values):
    data = {"corner": corner, "range": range_name, "dc_ohm": 2e3, "pole_hz": 450e6,
            "damping": 0.8, "noise_a_rthz": 2e-12}
    data.update(values)
    path = folder / corner / f"model_{range_name}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data))


def read_table(path):
    lines = path.read_text().splitlines()
    comments = [line for line in lines if line.startswith("#")]
    assert lines[:len(comments)] == comments
    return comments, list(csv.DictReader(lines[len(comments):]))


def test_recorder_writes_failures(tmp_path, capsys):
    models = tmp_path / "model"
    write_standin(models, "tt", "high")
    write_standin(models, "ss_hot", "high", dc_ohm=-2e3)
    write_standin(models, "ss_hot", "low", noise_a_rthz=2e-9)
    write_standin(models, "ff_hot", "low", range="high")
    (models / "ff_cold").mkdir()
    (models / "ff_cold" / "model_high.json").write_text('{"corner": "ff_cold", "ran')
    output = tmp_path / "runs" / "eye.csv"

    status = eye_record.main(
        ["--models", str(models), "--output", str(output), "--periods", "1"], loader=StandIn.from_json)
    assert status != 0
    comments, rows = read_table(output)
    assert "Generated by" in comments[0] and "not edit" in comments[0]
    assert any("estimate" in line and "noise" in line for line in comments)

    assert [(row["corner"], row["range"]) for row in rows] == [
        (corner, name) for corner in eye_record.CORNERS for name in ("high", "low")]
    by_line = {(row["corner"], row["range"]): row for row in rows}
    seeds = [int(row["seed"]) for row in rows]
    assert len(set(seeds)) == len(rows)

    good = by_line["tt", "high"]
    assert good["status"] == "ok" and good["bits"] == "32767" and good["peak_ua"] == "20"
    assert float(good["eye_height_mv"]) == pytest.approx(40, rel=0.05)
    assert 0.9 < float(good["eye_width_ui"]) < 1
    assert float(good["eye_width_ps"]) == pytest.approx(2500 * float(good["eye_width_ui"]), rel=1e-3)
    assert float(good["q"]) > 50 and float(good["ber_estimate"]) == 0
    assert "--corner tt --range high" in good["command"]

    inverted = by_line["ss_hot", "high"]
    assert inverted["status"] == "ok" and float(inverted["one_mv"]) == pytest.approx(-40, rel=0.05)
    closed = by_line["ss_hot", "low"]
    assert closed["status"] == "closed" and float(closed["eye_height_mv"]) <= 0
    assert float(closed["ber_estimate"]) > 1e-3 and closed["peak_ua"] == "200"

    assert by_line["tt", "low"]["status"].startswith("failed: missing")
    assert by_line["ff_cold", "high"]["status"].startswith("failed: cannot load")
    assert by_line["ff_hot", "low"]["status"].startswith("failed:") and "'high'" in by_line["ff_hot", "low"]["status"]
    for row in rows:
        if row["status"].startswith("failed"):
            assert row["eye_height_mv"] == "" and row["seed"] and row["command"]


def test_recorder_line_is_reproducible(tmp_path, capsys):
    models = tmp_path / "model"
    write_standin(models, "ss_cold_rlow", "low", noise_a_rthz=300e-12)
    whole, alone = tmp_path / "whole.csv", tmp_path / "alone.csv"
    eye_record.main(["--models", str(models), "--output", str(whole), "--periods", "1",
                     "--corner", "ss_cold_rlow"], loader=StandIn.from_json)
    status = eye_record.main(["--models", str(models), "--output", str(alone), "--periods", "1",
                              "--corner", "ss_cold_rlow", "--range", "low"], loader=StandIn.from_json)
    assert status == 0
    wanted = [row for row in read_table(whole)[1] if row["range"] == "low"]
    assert read_table(alone)[1] == wanted
    assert wanted[0]["seed"] == str(eye_record.seed_of("ss_cold_rlow", "low"))
