import numpy as np
import pytest

from support import ROOT, log_sweep
from tia.datasheet_measure import (
    Mos, flatten, overload_limit, read_bench_instances, read_subcircuits, recovery_time,
    terminal_columns, worst_psrr, worst_supply_gain)
from tia.measure import MeasurementError, NotSettled

F_START = 1e6
F_STOP = 250e6


def low_pass(freq, gain, corner):
    return gain / (1 + 1j * freq / corner)


def high_pass(freq, gain, corner):
    s = 1j * freq / corner
    return gain * s / (1 + s)


# supply gain

@pytest.fixture
def freq():
    # neither band edge is a sweep point
    sweep = log_sweep(1.3e5, 1e9, per_decade=20)
    assert F_START not in sweep and F_STOP not in sweep
    return sweep


def test_supply_gain_low_pass_worst_at_band_start(freq):
    gain, at = worst_supply_gain(freq, low_pass(freq, 0.5, 30e6), np.ones(len(freq)), F_START, F_STOP)
    assert at == F_START
    assert gain == pytest.approx(0.5 / np.sqrt(1 + (1 / 30) ** 2), rel=2e-3)


def test_supply_gain_high_pass_worst_at_band_stop(freq):
    gain, at = worst_supply_gain(freq, high_pass(freq, 0.2, 100e6), np.ones(len(freq)), F_START, F_STOP)
    assert at == F_STOP
    assert gain == pytest.approx(0.2 * 2.5 / np.sqrt(1 + 2.5 ** 2), rel=2e-3)


def test_supply_gain_peak_inside_band():
    freq = log_sweep(1e5, 1e9, per_decade=200)
    s = 1j * freq / 50e6
    response = 0.1 / (s * s + s / 4 + 1)
    gain, at = worst_supply_gain(freq, response, np.ones(len(freq)), F_START, F_STOP)
    q = 4
    assert gain == pytest.approx(0.1 * q / np.sqrt(1 - 1 / (4 * q * q)), rel=1e-3)
    assert at == pytest.approx(50e6 * np.sqrt(1 - 1 / (2 * q * q)), rel=0.01)


def test_supply_gain_divides_by_the_source(freq):
    response = low_pass(freq, 0.5, 30e6)
    unit, _ = worst_supply_gain(freq, response, np.ones(len(freq)), F_START, F_STOP)
    half, _ = worst_supply_gain(freq, response, np.full(len(freq), 0.5 + 0j), F_START, F_STOP)
    assert half == pytest.approx(2 * unit, rel=1e-9)


def test_psrr_is_transimpedance_over_supply_gain(freq):
    zt = low_pass(freq, 2000, 300e6)
    supply = high_pass(freq, 0.2, 100e6)
    ratio, at = worst_psrr(freq, supply, np.ones(len(freq)), zt, F_START, F_STOP)
    x = F_STOP / 300e6
    expected = 2000 / np.sqrt(1 + x * x) / (0.2 * 2.5 / np.sqrt(1 + 2.5 ** 2))
    assert at == F_STOP
    assert ratio == pytest.approx(expected, rel=5e-3)


def test_psrr_picks_the_smallest_in_both_orders(freq):
    flat = np.ones(len(freq))
    rising, rising_at = worst_psrr(freq, high_pass(freq, 0.2, 100e6), flat, 1000 * flat, F_START, F_STOP)
    falling, falling_at = worst_psrr(freq, low_pass(freq, 0.2, 100e6), flat, 1000 * flat, F_START, F_STOP)
    assert (rising_at, falling_at) == (F_STOP, F_START)
    assert rising == pytest.approx(1000 / (0.2 * 2.5 / np.sqrt(1 + 2.5 ** 2)), rel=2e-3)
    assert falling == pytest.approx(1000 / (0.2 / np.sqrt(1 + 1e-4)), rel=2e-3)


@pytest.mark.parametrize("start, stop", [(1e6, 2e9), (1e4, 250e6), (250e6, 1e6)])
def test_supply_band_outside_sweep(freq, start, stop):
    with pytest.raises(MeasurementError):
        worst_supply_gain(freq, low_pass(freq, 0.5, 30e6), np.ones(len(freq)), start, stop)


def test_supply_gain_garbled_input(freq):
    response = low_pass(freq, 0.5, 30e6)
    response[10] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        worst_supply_gain(freq, response, np.ones(len(freq)), F_START, F_STOP)
    with pytest.raises(MeasurementError, match="points"):
        worst_supply_gain(freq, low_pass(freq[:-3], 0.5, 30e6), np.ones(len(freq)), F_START, F_STOP)
    with pytest.raises(MeasurementError, match="points"):
        worst_psrr(freq, low_pass(freq, 0.5, 30e6), np.ones(len(freq)), np.ones(len(freq) - 1),
                   F_START, F_STOP)


# overload

def two_devices(order):
    devices = [
        Mos("xa.xm1", "sky130_fd_pr__nfet_01v8_lvt", "xa.d1", "in", "0", "0"),
        Mos("xa.xh1", "sky130_fd_pr__pfet_01v8", "xa.h1", "pd", "vdd", "vdd"),
    ]
    return devices if order == "as drawn" else devices[::-1]


def sweep(gate_slope, header_slope, points=61):
    current = np.linspace(0, 600e-6, points)
    voltages = {
        "v(in)": 0.57 + gate_slope * current,
        "v(xa.d1)": np.full(points, 0.1),
        "v(pd)": np.zeros(points),
        "v(vdd)": np.full(points, 1.8),
        "v(xa.h1)": 1.8 - header_slope * current,
    }
    return current, voltages


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_overload_gate_crosses_first(order):
    # in crosses 1.95 V at (1.95 - 0.57) / 5000 = 276 uA, between sweep points
    current, voltages = sweep(5000, 400)
    limit = overload_limit(current, voltages, two_devices(order))
    assert limit.current == pytest.approx(276e-6, rel=1e-9)
    assert (limit.device, limit.pair) == ("xa.xm1", "gs")
    assert limit.runner_up[1:] == ("xa.xm1", "gd")
    assert limit.runner_up[0] == pytest.approx((2.05 - 0.57) / 5000, rel=1e-9)


@pytest.mark.parametrize("order", ["as drawn", "reversed"])
def test_overload_pmos_drain_crosses_first(order):
    # the header's |Vds| is 5000 I, at 1.95 V for 390 uA; in reaches it at 690 uA
    current, voltages = sweep(2000, 5000)
    limit = overload_limit(current, voltages, two_devices(order))
    assert limit.current == pytest.approx(390e-6, rel=1e-9)
    assert (limit.device, limit.pair) == ("xa.xh1", "ds")


def test_overload_rating_option():
    current, voltages = sweep(5000, 400)
    limit = overload_limit(current, voltages, two_devices("as drawn"), rating=1.8)
    assert limit.current == pytest.approx((1.8 - 0.57) / 5000, rel=1e-9)


def test_overload_over_rating_at_first_point():
    current, voltages = sweep(5000, 400)
    voltages["v(in)"] = voltages["v(in)"] + 1.5
    with pytest.raises(MeasurementError, match="first point"):
        overload_limit(current, voltages, two_devices("as drawn"))


def test_overload_sweep_too_short():
    current, voltages = sweep(1000, 400)
    with pytest.raises(MeasurementError, match="reach further"):
        overload_limit(current, voltages, two_devices("as drawn"))


def test_overload_garbled_input():
    current, voltages = sweep(5000, 400)
    del voltages["v(xa.h1)"]
    with pytest.raises(MeasurementError, match="no column v\\(xa.h1\\)"):
        overload_limit(current, voltages, two_devices("as drawn"))

    current, voltages = sweep(5000, 400)
    voltages["v(in)"] = voltages["v(in)"][:-5]
    with pytest.raises(MeasurementError, match="length"):
        overload_limit(current, voltages, two_devices("as drawn"))

    current, voltages = sweep(5000, 400)
    voltages["v(in)"][7] = np.inf
    with pytest.raises(MeasurementError, match="infinity"):
        overload_limit(current, voltages, two_devices("as drawn"))

    current, voltages = sweep(5000, 400)
    with pytest.raises(MeasurementError, match="strictly increase"):
        overload_limit(current[::-1], voltages, two_devices("as drawn"))


# device terminals

def project_devices():
    cells = read_subcircuits(sorted((ROOT / "cells").glob("*.spice")))
    return flatten(cells, read_bench_instances(ROOT / "benches" / "leaves.inc", cells))


def test_project_devices():
    devices = {device.name: device for device in project_devices()}
    # the detector's four input devices are drawn as two halves each
    assert len(devices) == 104
    assert devices["xclamp.xm_clamp"][2:] == ("0", "0", "clamp_in", "vdd")
    assert devices["xamp.xm1"][2:] == ("xamp.d1", "in", "0", "0")
    assert devices["xamp.xm2"][2:] == ("amp_out", "xamp.d1", "xamp.s2", "xamp.s2")
    assert devices["xamp.xswitch.xm_rf"][2:] == ("xamp.branch", "range_low", "xamp.s2", "0")
    assert devices["xbuf.xmf"][2:] == ("vdd_buf", "amp_out", "xbuf.source", "vss_buf")
    assert devices["xbias.xm25"].model == "sky130_fd_pr__pfet_01v8"


def test_overload_deck_saves_every_terminal_net():
    deck = (ROOT / "benches" / "overload.sp").read_text()
    for column in terminal_columns(project_devices()):
        assert column in deck


def test_cells_with_an_unrated_device(tmp_path):
    cell = tmp_path / "hv.spice"
    cell.write_text(".subckt hv a b\nxm1 a b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1\n.ends hv\n")
    with pytest.raises(MeasurementError, match="no rating"):
        read_subcircuits([cell])


def test_instance_with_wrong_node_count(tmp_path):
    cell = tmp_path / "one.spice"
    cell.write_text(".subckt one a b\nxm1 a b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends one\n")
    bench = tmp_path / "bench.inc"
    bench.write_text("xdut n1 one\n")
    cells = read_subcircuits([cell])
    with pytest.raises(MeasurementError, match="ports"):
        flatten(cells, read_bench_instances(bench, cells))


# recovery

def first_order(tau, amplitude, level=0.57, start=50e-9, fall=150e-9, stop=400e-9):
    t = np.arange(0, stop, 20e-12)
    v = np.full(len(t), level)
    v[(t > start) & (t < fall)] = level + 0.2
    after = t >= fall
    v[after] = level + amplitude * np.exp(-(t[after] - fall) / tau)
    return t, v


@pytest.mark.parametrize("amplitude", [0.2, -0.1])
def test_recovery_first_order(amplitude):
    tau = 3e-9
    t, v = first_order(tau, amplitude)
    recovery, level = recovery_time(t, v, 50e-9, 150e-9, 2e-3)
    assert level == pytest.approx(0.57, abs=1e-12)
    assert recovery == pytest.approx(tau * np.log(abs(amplitude) / 2e-3), rel=1e-3)


def test_recovery_band():
    t, v = first_order(3e-9, 0.2)
    recovery, _ = recovery_time(t, v, 50e-9, 150e-9, 1e-3)
    assert recovery == pytest.approx(3e-9 * np.log(200), rel=1e-3)


def test_recovery_never_settles():
    t, v = first_order(100e-9, 0.2)
    with pytest.raises(NotSettled):
        recovery_time(t, v, 50e-9, 150e-9, 2e-3)


def test_recovery_refuses_a_moving_start():
    t, v = first_order(3e-9, 0.2)
    v = v + np.where(t < 50e-9, 0.01 * t / 50e-9, 0.0)
    with pytest.raises(MeasurementError, match="before the pulse"):
        recovery_time(t, v, 50e-9, 150e-9, 2e-3)


def test_recovery_garbled_input():
    t, v = first_order(3e-9, 0.2)
    with pytest.raises(MeasurementError, match="points"):
        recovery_time(t, v[:-10], 50e-9, 150e-9, 2e-3)
    v[100] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        recovery_time(t, v, 50e-9, 150e-9, 2e-3)
    t, v = first_order(3e-9, 0.2, stop=120e-9)
    with pytest.raises(MeasurementError, match="outside"):
        recovery_time(t, v, 50e-9, 150e-9, 2e-3)
