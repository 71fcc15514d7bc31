import numpy as np
import pytest

from support import ROOT, run_module
from tia import auto_burst
from tia.measure import MeasurementError

VDD = 1.8
STEP = 100e-12
IDLE = 6.5e-3
DETECTOR = 0.2e-3


def record(plan, flip=None, ends=None, change=None, step=STEP):
    """A clean run of a plan: each burst's bits on out, its range on range_state.

    flip is a burst index whose 70th payload bit is sent wrong, ends maps a
    burst index to the range it ends in (1 = low), and change is a burst index
    whose range moves back to high halfway through the payload.
    """
    bursts = auto_burst.schedule(auto_burst.PLANS[plan])
    t = np.arange(0, bursts[-1].stop + step / 2, step)
    out = np.full(len(t), 0.57)
    current = np.zeros(len(t))
    state = np.zeros(len(t))
    idd = np.full(len(t), IDLE)
    for index, burst in enumerate(bursts):
        bits = np.array(auto_burst.preamble() + auto_burst.payload())
        sent = bits.copy()
        if index == flip:
            sent[auto_burst.PREAMBLE_BITS + 20] ^= 1
        position = np.floor((t - burst.light) / auto_burst.BIT).astype(int)
        inside = (position >= 0) & (position < len(bits))
        light = np.where(inside, bits[np.clip(position, 0, len(bits) - 1)], 0)
        received = np.where(inside, sent[np.clip(position, 0, len(bits) - 1)], 0)
        out += 0.05 * received
        current += burst.peak * light

        low = burst.peak * 1e6 >= auto_burst.LOW_RANGE_FROM_UA
        low = (ends or {}).get(index, low)
        after = (t >= burst.light + 40e-9) & (t < burst.stop)
        state[after] = VDD if low else 0.0
        if index == change:
            state[(t >= (burst.payload + burst.end) / 2) & (t < burst.stop)] = 0.0
        idd[(t >= burst.release) & (t < burst.light + 60e-9)] += DETECTOR
    v_in = np.minimum(0.6 + 1000 * current, 1.78)
    return t, out, v_in, state, -idd, bursts


def analyse(t, out, v_in, state, i_vdd, bursts):
    return auto_burst.analyse(t, out, v_in, state, -i_vdd, VDD, bursts)


@pytest.fixture(scope="module")
def clean_fast():
    return record("auto_burst_fast")


# plans and stimulus

def test_schedule_times():
    bursts = auto_burst.schedule([(20, 0.0), (80, 100e-9)])
    first, second = bursts
    assert first.release == pytest.approx(40e-9)
    assert first.payload == pytest.approx(40e-9 + 160e-9)
    assert first.end == pytest.approx(first.payload + 32 * 2.5e-9)
    assert first.stop == pytest.approx(first.end + 20e-9)
    assert second.start == first.stop
    assert second.light - second.release == pytest.approx(100e-9)
    assert second.peak == pytest.approx(80e-6)


def test_schedule_refuses_nonsense():
    with pytest.raises(ValueError):
        auto_burst.schedule([(0, 0.0)])
    with pytest.raises(ValueError):
        auto_burst.schedule([(20, -1e-9)])


def test_plans_cover_the_bursts():
    slow = auto_burst.PLANS["auto_burst"]
    assert sorted({peak for peak, _ in slow}) == [2, 20, 80, 300, 1000]
    assert {delay for _, delay in slow} == {0.0, auto_burst.LIGHT_LATE}
    assert auto_burst.CLOCKS == {"auto_burst": 100e6, "auto_burst_fast": 200e6}


def test_photocurrent_starts_with_the_preamble():
    burst = auto_burst.schedule([(80, 100e-9)])[0]
    points = auto_burst.photocurrent_points([burst])
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    assert values.max() == pytest.approx(80e-6)
    assert values[1] == 0 and values[2] == pytest.approx(80e-6)
    assert (times[1] + times[2]) / 2 == pytest.approx(burst.light)
    # the light is off again at the end of the last payload bit
    assert values[-1] == 0 and times[-1] <= burst.end + auto_burst.EDGE / 2 + 1e-12
    assert np.all(np.diff(times) > 0)


def test_power_down_releases_each_burst():
    bursts = auto_burst.schedule([(20, 0.0), (80, 0.0)])
    points = auto_burst.power_down_points(bursts)
    falls = [points[k + 1][0] for k in range(len(points) - 1) if points[k][1] == 1 and points[k + 1][1] == 0]
    assert falls == pytest.approx([b.release + 200e-12 for b in bursts])
    assert points[0] == (0.0, 1.0)


@pytest.mark.parametrize("deck", sorted(auto_burst.PLANS))
def test_committed_include_is_current(deck):
    result = run_module("tia.auto_burst", deck)
    assert result.returncode == 0, result.stderr
    assert (ROOT / "benches" / f"{deck}.inc").read_text() == result.stdout


@pytest.mark.parametrize("deck", sorted(auto_burst.PLANS))
def test_deck_runs_past_the_last_burst(deck):
    stop = auto_burst.schedule(auto_burst.PLANS[deck])[-1].stop
    line = next(line for line in (ROOT / "benches" / f"{deck}.sp").read_text().splitlines()
                if line.startswith("tran "))
    assert float(line.split()[2].rstrip("u")) * 1e-6 == pytest.approx(stop, rel=1e-9)


# figures

def test_clean_run(clean_fast):
    result = analyse(*clean_fast)
    assert (result.errors, result.wrong_range) == (0, 0)
    assert result.in_max_v == pytest.approx(1.6)
    assert result.detect_ma == pytest.approx(DETECTOR * 1e3, rel=1e-3)
    assert len(result.notes) == 4


def test_flipped_payload_bit():
    assert analyse(*record("auto_burst_fast", flip=2)).errors == 1


@pytest.mark.parametrize("burst, ends", [(0, 1), (2, 0), (3, 0)])
def test_wrong_final_range(burst, ends):
    result = analyse(*record("auto_burst_fast", ends={burst: ends}))
    assert result.wrong_range == 1 and result.errors == 0
    assert "wrong range" in result.notes[burst]


def test_either_range_between_the_limits():
    for ends in (0, 1):
        assert analyse(*record("auto_burst_fast", ends={1: ends})).wrong_range == 0


def test_range_change_in_the_payload():
    result = analyse(*record("auto_burst_fast", change=2))
    assert result.wrong_range == 1
    assert "changed in the payload" in result.notes[2]


def test_in_max_is_the_highest(clean_fast):
    t, out, v_in, state, i_vdd, bursts = clean_fast
    v_in = v_in.copy()
    v_in[1234] = 1.93
    assert analyse(t, out, v_in, state, i_vdd, bursts).in_max_v == pytest.approx(1.93)


def test_detector_current_takes_the_largest():
    t, out, v_in, state, i_vdd, bursts = record("auto_burst_fast")
    late = bursts[2]
    i_vdd = i_vdd.copy()
    i_vdd[(t >= late.release) & (t < late.light)] -= 0.1e-3
    assert analyse(t, out, v_in, state, i_vdd, bursts).detect_ma == pytest.approx(0.3, rel=1e-3)


def test_short_record(clean_fast):
    t, out, v_in, state, i_vdd, bursts = clean_fast
    keep = t < bursts[-1].stop - 10e-9
    with pytest.raises(MeasurementError, match="ends at"):
        analyse(t[keep], out[keep], v_in[keep], state[keep], i_vdd[keep], bursts)


def test_nan_in_a_column(clean_fast):
    t, out, v_in, state, i_vdd, bursts = clean_fast
    state = state.copy()
    state[500] = np.nan
    with pytest.raises(MeasurementError, match="range_state"):
        analyse(t, out, v_in, state, i_vdd, bursts)


def test_no_late_burst_that_locks():
    bursts = auto_burst.schedule([(20, 0.0), (80, 0.0)])
    t = np.arange(0, bursts[-1].stop + STEP / 2, STEP)
    flat = np.full(len(t), 0.57)
    with pytest.raises(MeasurementError, match="detector"):
        auto_burst.analyse(t, flat, flat, np.zeros(len(t)), np.full(len(t), IDLE), VDD, bursts)
