import numpy as np
import pytest

from support import figures, log_sweep, run_module, write_wrdata
from test_loop import (C_INPUT, C_LOAD, GAIN, R_FEEDBACK, R_INPUT, R_OUT, ideal_loop, probe_runs,
                       read_case_runs, two_pole)
from test_post import FAULTS
from tia.measure import MeasurementError, loop_gain_tian
from tia.polefit import fit_two_poles

FREQ = log_sweep(1e5, 10e9, per_decade=40)


def figure_names(name):
    return [f"t0_{name}", f"p1_{name}_mhz", f"p2_{name}_mhz", f"fn_{name}_mhz", f"zeta_{name}"]


def closed_loop(t0, first, second):
    p1, p2 = sorted((first, second))
    fn = np.sqrt((1 + t0) * p1 * p2)
    return [t0, p1 / 1e6, p2 / 1e6, fn / 1e6, (p1 + p2) / (2 * fn)]


def write_range(folder, name, loop_gain):
    # unilateral network whose return ratio y21 / (y11 + y22) is the loop gain
    conductance = np.full(len(FREQ), 1e-3, complex)
    vx_v, i_v, vx_i, i_i = probe_runs(conductance, 0 * conductance, 2 * conductance * loop_gain, conductance)
    write_wrdata(folder / f"loop_{name}_v.txt", ("frequency", FREQ), {"v(x)": vx_v, "i(vprobe)": i_v})
    write_wrdata(folder / f"loop_{name}_i.txt", ("frequency", FREQ), {"v(x)": vx_i, "i(vprobe)": i_i})


def write_loop(folder, high=(3.95, 64e6, 2.4e9), low=(3.95, 418e6, 3.2e9), third=None):
    for name, (t0, first, second) in (("high", high), ("low", low)):
        upper = third * max(first, second) if third else None
        write_range(folder, name, two_pole(FREQ, t0, first, second, upper))
    return {"high": closed_loop(*high), "low": closed_loop(*low)}


def run_polefit(*folders):
    return run_module("tia.polefit", *folders)


# good runs

@pytest.mark.parametrize("first, second", [
    (64e6, 2.4e9), (2.4e9, 64e6), (418e6, 3.2e9), (3.2e9, 418e6), (100e6, 150e6), (150e6, 100e6)])
def test_two_poles(tmp_path, first, second):
    expected = write_loop(tmp_path, high=(3.95, first, second), low=(2.8, second, first))
    result = run_polefit(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == figure_names("high") + figure_names("low")
    for name in ("high", "low"):
        values = [printed[figure] for figure in figure_names(name)]
        assert values == pytest.approx(expected[name], rel=1e-4), name


def test_third_pole(tmp_path):
    expected = write_loop(tmp_path, third=20)
    result = run_polefit(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)

    # the third pole lumps into the second (1/p2 + 1/p3), so p2 reads 5 to 7 % low
    for name in ("high", "low"):
        t0, p1, p2, fn, zeta = (printed[figure] for figure in figure_names(name))
        assert t0 == pytest.approx(expected[name][0], rel=1e-3)
        assert p1 == pytest.approx(expected[name][1], rel=0.02)
        assert p2 == pytest.approx(expected[name][2], rel=0.07)
        assert fn == pytest.approx(expected[name][3], rel=0.04)
        assert zeta == pytest.approx(expected[name][4], rel=0.04)


def test_zero_above_second_pole():
    # a zero at 3 p2 turns the phase back at about 125 deg, short of 135
    t0, p1, p2 = 5.3, 60e6, 1.8e9
    s = 1j * FREQ
    loop_gain = t0 * (1 + s / (3 * p2)) / ((1 + s / p1) * (1 + s / p2) * (1 + s / (20 * p2)))
    lag = -np.degrees(np.unwrap(np.angle(loop_gain)))
    assert 120 < lag.max() < 135
    fit = fit_two_poles(FREQ, loop_gain)
    # the zero and the third pole lump into the second, 1/p2 - 1/pz + 1/p3
    lumped = 1 / (1 / p2 - 1 / (3 * p2) + 1 / (20 * p2))
    assert fit.t0 == pytest.approx(t0, rel=0.01)
    assert fit.p1 == pytest.approx(p1, rel=0.1)
    assert fit.p2 == pytest.approx(lumped, rel=0.3)


def test_turned_phase_too_early():
    # the phase turns back at about 100 deg: not two poles
    s = 1j * FREQ
    loop_gain = 5 * (1 + s / 1e9) / ((1 + s / 60e6) * (1 + s / 1.8e9))
    with pytest.raises(MeasurementError, match="does not fall through two poles"):
        fit_two_poles(FREQ, loop_gain)


def test_natural_frequency_and_damping(tmp_path):
    write_loop(tmp_path, high=(3.95, 64e6, 2.4e9), low=(3.95, 418e6, 3.2e9))
    printed = figures(run_polefit(tmp_path).stdout)

    # closed-loop poles solve (1 + s/p1)(1 + s/p2) + T0 = 0
    p1, p2, t0 = 418e6, 3.2e9, 3.95
    poles = np.roots([1 / (p1 * p2), 1 / p1 + 1 / p2, 1 + t0])
    assert np.all(poles.imag != 0)
    assert printed["fn_low_mhz"] == pytest.approx(abs(poles[0]) / 1e6, rel=1e-4)
    assert printed["zeta_low"] == pytest.approx(-poles[0].real / abs(poles[0]), rel=1e-4)
    assert printed["zeta_low"] < 1 < printed["zeta_high"]


def test_ngspice_loop():
    freq, runs = read_case_runs()

    # the ideal loop is exactly two poles: T0 R_in / (b0 + b1 s + b2 s^2)
    tau_input, tau_load = R_INPUT * C_INPUT, R_OUT * C_LOAD
    b = [R_FEEDBACK * tau_input * tau_load,
         R_FEEDBACK * tau_input + (R_FEEDBACK + R_INPUT) * tau_load + R_OUT * tau_input,
         R_FEEDBACK + R_INPUT + R_OUT]
    first, second = -np.roots(b).real / (2 * np.pi)
    t0 = GAIN * R_INPUT / b[2]
    np.testing.assert_allclose(two_pole(freq, t0, first, second), ideal_loop(freq), rtol=1e-9)

    fit = fit_two_poles(freq, loop_gain_tian(*runs))
    assert [fit.t0, fit.p1 / 1e6, fit.p2 / 1e6, fit.fn / 1e6, fit.zeta] == pytest.approx(
        closed_loop(t0, first, second), rel=1e-4)


def test_several_folders(tmp_path):
    corners = [tmp_path / "tt", tmp_path / "ss_cold"]
    for corner in corners:
        corner.mkdir()
    write_loop(corners[0])
    expected = write_loop(corners[1], high=(2.8, 64e6, 1.8e9), low=(2.8, 423e6, 2.2e9))
    result = run_polefit(*corners)
    assert result.returncode == 0, result.stderr
    headers = [line for line in result.stdout.splitlines() if line.startswith("==> ")]
    assert headers == [f"==> {corner} <==" for corner in corners]
    last = figures(result.stdout.split(headers[1])[1].strip())
    assert last["p2_high_mhz"] == pytest.approx(expected["high"][2], rel=1e-4)


# broken runs

@pytest.mark.parametrize("fault", ["truncated", "letter", "nan", "missing"])
@pytest.mark.parametrize("file_name", ["loop_high_v.txt", "loop_high_i.txt", "loop_low_v.txt", "loop_low_i.txt"])
def test_broken_file(tmp_path, fault, file_name):
    write_loop(tmp_path)
    FAULTS[fault](tmp_path / file_name)
    result = run_polefit(tmp_path)
    assert result.returncode != 0
    broken = file_name.split("_")[1]
    other = "low" if broken == "high" else "high"
    assert list(figures(result.stdout)) == figure_names(other)
    assert file_name in result.stderr


def test_broken_corner_among_several(tmp_path):
    good, broken = tmp_path / "tt", tmp_path / "ss_cold"
    good.mkdir()
    write_loop(good)
    result = run_polefit(good, broken)
    assert result.returncode != 0
    assert result.stdout.count(" = ") == 10
    assert "ss_cold" in result.stderr and "missing" in result.stderr


def test_no_folder():
    result = run_polefit()
    assert result.returncode != 0 and result.stdout == ""


# loop gains two poles cannot describe

def test_too_few_points():
    freq = log_sweep(1e6, 1e10, per_decade=2)
    with pytest.raises(MeasurementError, match="points"):
        fit_two_poles(freq, two_pole(freq, 4.0, 20e6, 100e6))


def test_not_finite():
    loop_gain = two_pole(FREQ, 4.0, 64e6, 2.4e9)
    loop_gain[50] = np.nan
    with pytest.raises(MeasurementError, match="NaN"):
        fit_two_poles(FREQ, loop_gain)


@pytest.mark.parametrize("loop_gain", [
    np.full(len(FREQ), 4.0 + 0j),
    4.0 / (1 + 1j * FREQ / 64e6),
    4.0 * (1 + 1j * FREQ / 64e6),
], ids=["flat", "one pole", "rising"])
def test_does_not_fall(loop_gain):
    with pytest.raises(MeasurementError, match="does not fall"):
        fit_two_poles(FREQ, loop_gain)


def test_poor_fit():
    noise = 1 + 0.3 * np.random.default_rng(7).standard_normal(len(FREQ))
    with pytest.raises(MeasurementError, match="rms error"):
        fit_two_poles(FREQ, two_pole(FREQ, 4.0, 64e6, 2.4e9) * noise)


def test_resonant_loop():
    s = 1j * FREQ / 500e6
    with pytest.raises(MeasurementError, match="complex"):
        fit_two_poles(FREQ, 4.0 / (1 + s / 2 + s * s))


@pytest.mark.parametrize("loop_gain", [
    -two_pole(FREQ, 4.0, 64e6, 2.4e9),
    two_pole(FREQ, 4.0, 50e3, 2.4e9),
], ids=["positive feedback", "sweep above p1"])
def test_start_phase(loop_gain):
    with pytest.raises(MeasurementError, match="does not start below the first pole"):
        fit_two_poles(FREQ, loop_gain)
