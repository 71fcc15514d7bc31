import shutil

import numpy as np
import pytest

from support import CASES, figures, log_sweep, run_post, write_wrdata
from test_auto_burst import record as auto_burst_record
from test_burst import received
from test_loop import ideal_phase_margin
from test_noise_shares import write_noise_shares
from tia.datasheet_measure import terminal_columns
from tia.post import overload_devices
from tia.prbs import prbs7


def one_pole(freq, gain, corner):
    return gain / (1 + 1j * freq / corner)


def exponential(t, start, level, amplitude, tau, before):
    return np.where(t < start, before, level + amplitude * np.exp(-np.clip(t - start, 0, None) / tau))


def db20(value):
    return 20 * np.log10(abs(value))


# good runs: each writer fills the folder and returns the expected figures

def write_ac(folder):
    freq = log_sweep(1e6, 1e10)
    write_wrdata(folder / "ac_high.txt", ("frequency", freq), {"v(out)": one_pole(freq, 2000, 300e6)})
    write_wrdata(folder / "ac_low.txt", ("frequency", freq), {"v(out)": one_pole(freq, 500, 800e6)})
    high, low = one_pole(10e6, 2000, 300e6), one_pole(10e6, 500, 800e6)
    return {"zt_high_dbohm": db20(high), "bw_high_mhz": 300, "zt_low_dbohm": db20(low),
            "bw_low_mhz": 800, "zt_step_db": db20(high) - db20(low)}


def write_amp(folder):
    freq = log_sweep(1e6, 1e8)
    write_wrdata(folder / "amp_high.txt", ("frequency", freq), {"v(amp_out)": one_pole(freq, 3500, 400e6)})
    return {"zt_amp_dbohm": db20(one_pole(10e6, 3500, 400e6))}


def write_noise(folder):
    freq = log_sweep(1e3, 1e10)
    write_wrdata(folder / "noise_high.txt", ("frequency", freq),
                 {"onoise_spectrum": np.full(len(freq), 20e-9)})
    write_wrdata(folder / "zt_noise.txt", ("frequency", freq), {"v(out)": one_pole(freq, 2000, 1e12)})
    return {"in_rms_na": 20e-9 * np.sqrt(250e6 - 1e3) / 2000 * 1e9}


def port_voltage(freq, z_out):
    return np.full(len(freq), z_out / (z_out + 50)) * np.exp(-1j * freq / 1e11)


def write_s22(folder):
    freq = log_sweep(1e6, 1e10)
    write_wrdata(folder / "s22_high.txt", ("frequency", freq), {"v(out)": port_voltage(freq, 100)})
    write_wrdata(folder / "s22_low.txt", ("frequency", freq), {"v(out)": port_voltage(freq, 60)})
    return {"s22_high_db": db20(1 / 3), "s22_low_db": db20(10 / 110)}


def write_wake(folder):
    t = np.arange(0, 600e-9, 0.1e-9)
    write_wrdata(folder / "wake.txt", ("time", t),
                 {"v(out)": exponential(t, 100e-9, 0.9, 0.2, 10e-9, before=0.0)})
    write_wrdata(folder / "wake_ref.txt", ("time", t), {"v(out)": np.full(len(t), 0.9)})
    return {"settle_ns": 10 * np.log(100)}


def step_response(t, initial, final, damping=0.6, corner=50e6, at=100e-9):
    w = 2 * np.pi * corner
    wd = w * np.sqrt(1 - damping ** 2)
    x = np.clip(t - at, 0, None)
    shape = 1 - np.exp(-damping * w * x) * (
        np.cos(wd * x) + damping / np.sqrt(1 - damping ** 2) * np.sin(wd * x))
    return initial + (final - initial) * shape


def write_step(folder):
    t = np.linspace(0, 400e-9, 4001)
    write_wrdata(folder / "step_high.txt", ("time", t), {"v(out)": step_response(t, 0.9, 0.5)})
    write_wrdata(folder / "step_low.txt", ("time", t), {"v(out)": step_response(t, 0.9, 0.8)})
    overshoot = 100 * np.exp(-np.pi * 0.6 / np.sqrt(1 - 0.6 ** 2))
    return {"overshoot_high_pct": overshoot, "overshoot_low_pct": overshoot}


def write_loop(folder):
    for name in ("high", "low"):
        for run in ("v", "i"):
            shutil.copy(CASES / f"loop_ideal_{run}.txt", folder / f"loop_{name}_{run}.txt")
    margin = ideal_phase_margin()
    return {"pm_high_deg": margin, "pm_low_deg": margin}


def write_startup(folder):
    t = np.arange(0, 500e-9, 0.1e-9)
    for name, iref in (("slow", 20e-6), ("fast", 25e-6), ("pd", 22e-6)):
        isink = exponential(t, 100e-9, 4.2e-3, -4.2e-3, 20e-9, before=0.0)
        write_wrdata(folder / f"startup_{name}.txt", ("time", t),
                     {"iref": exponential(t, 50e-9, iref, -iref, 5e-9, before=0.0), "isink": isink})
    return {"iref_ua": 20.0, "sink_settle_ns": 20 * np.log(50)}


def write_dc(folder, isink=4.2e-3):
    t = np.linspace(0, 1e-6, 20)
    levels = {"v(out)": 0.912, "v(vterm)": 0.9, "v(amp_out)": 1.2, "s2": 0.4,
              "ifollower": 2.5e-3, "isink": isink}
    write_wrdata(folder / "dc.txt", ("time", t), {name: np.full(len(t), value) for name, value in levels.items()})
    return {"out_offset_mv": 12.0, "pin_mv": 912.0, "m2_vds_mv": 800.0, "sink_ma": isink * 1e3,
            "follower_pct": 100 * 2.5e-3 / isink}


def write_supply(folder, current=-5.5e-3, name="supply.txt"):
    t = np.linspace(0, 1e-6, 50)
    write_wrdata(folder / name, ("time", t), {"i(vdd)": current * (1 + 1e-3 * np.sin(t * 1e8))})
    return {"idd_ma": 5.5}


def write_powerdown(folder):
    write_supply(folder, -1.2e-6, "powerdown.txt")
    return {"idd_ua": 1.2}


def write_auto_supply(folder):
    write_supply(folder, -6.8e-3, "auto_waiting.txt")
    write_supply(folder, -0.3e-6, "auto_asleep.txt")
    return {"auto_idd_ma": 6.8, "auto_pd_ua": 0.3}


def write_detector_off(folder):
    t = np.linspace(0, 100e-9, 50)
    write_wrdata(folder / "detector_off.txt", ("time", t), {"i(vdetect)": np.full(len(t), -1.4e-9)})
    return {"detector_off_na": 1.4}


def write_burst(folder):
    bits = prbs7()
    for name, offset in (("high", 0.0), ("low", 0.3)):
        t, v = received(bits)
        write_wrdata(folder / f"burst_{name}.txt", ("time", t), {"v(out)": v + offset})
    return {"errors": 0}


def high_pass(freq, gain, corner):
    s = 1j * freq / corner
    return gain * s / (1 + s)


def write_psrr(folder):
    freq = log_sweep(1e5, 1e9, per_decade=40)
    supply = {"high": 0.1, "low": 0.3}
    expected = {}
    for name, zt in (("high", 2000), ("low", 500)):
        write_wrdata(folder / f"psrr_supply_{name}.txt", ("frequency", freq),
                     {"v(out)": 0.5 * high_pass(freq, supply[name], 100e6), "v(vdd)": np.full(len(freq), 0.5 + 0j)})
        write_wrdata(folder / f"psrr_signal_{name}.txt", ("frequency", freq), {"v(out)": np.full(len(freq), zt + 0j)})
        gain = supply[name] * 2.5 / np.sqrt(1 + 2.5 ** 2)
        expected[f"supply_gain_{name}_db"] = db20(gain)
        expected[f"psrr_{name}_db"] = db20(zt / gain)
    return expected


def write_overload(folder, sink=4.7e-3):
    # in rises 5 kohm a uA from 0.57 V, so M1's Vgs reaches 1.95 V at 276 uA (high) or 1104 uA (low)
    current = np.arange(0, 2e-3, 10e-6)
    expected = {}
    for name, slope in (("high", 5000), ("low", 1250)):
        columns = {column: np.full(len(current), 0.9) for column in terminal_columns(overload_devices())}
        columns["v(in)"] = 0.57 + slope * current
        columns["i(vsink)"] = np.full(len(current), sink)
        write_wrdata(folder / f"overload_{name}.txt", ("i-sweep", current), columns)
        expected[f"overload_{name}_ua"] = 1.38 / slope * 1e6
    return expected


def write_recovery(folder):
    t = np.arange(0, 400e-9, 20e-12)
    expected = {}
    for name, tau in (("high", 3e-9), ("low", 1e-9)):
        v = np.where((t > 50e-9) & (t < 150e-9), 0.78, 0.57)
        v = np.where(t >= 150e-9, 0.57 + 0.2 * np.exp(-(t - 150e-9) / tau), v)
        write_wrdata(folder / f"recovery_{name}.txt", ("time", t), {"v(out)": v})
        expected[f"recovery_{name}_ns"] = tau * np.log(100) * 1e9
    return expected


def write_trip(folder):
    # out compresses as i / sqrt(1 + (i / knee)^2), so 1 dB lies at knee sqrt(10^0.1 - 1)
    factor = np.sqrt(10 ** 0.1 - 1)
    sweeps = {"trip_high.txt": (300e-6, 0.5e-6, 200e-6, 1200),
              "trip_high_clamp.txt": (1e-3, 20e-6, 200e-6, 1200),
              "trip_low.txt": (1e-3, 2e-6, 800e-6, 800)}
    for name, (stop, step, knee, slope) in sweeps.items():
        current = np.arange(0, stop + step / 2, step)
        columns = {
            "v(out)": 0.58 + 2000 * current / np.sqrt(1 + (current / knee) ** 2),
            "v(in)": 0.57 + slope * current,
            "v(light)": 1.8 * np.clip((current - 19.5e-6) / 1e-6, 0, 1),
            "v(over)": 1.8 * np.clip((current - 39.5e-6) / 1e-6, 0, 1),
            "v(vdd)": np.full(len(current), 1.8),
            "i(vclamp)": 1e-3 * current}
        write_wrdata(folder / name, ("i-sweep", current), columns)
    high = 200e-6 * factor
    return {"i1db_high_ua": high * 1e6, "in_1ma_high_v": 0.57 + 1.2, "i1db_low_ua": 800 * factor,
            "in_1ma_low_v": 0.57 + 0.8, "clamp_ua": high * 1e3, "trip_ua": 40, "light_ua": 20,
            "trip_gap_ua": 20, "trip_ratio": 40e-6 / high}


def write_threshold(folder):
    current = np.arange(0, 120e-6 + 0.25e-6, 0.5e-6)
    write_wrdata(folder / "threshold.txt", ("i-sweep", current), {
        "v(light)": 1.8 * np.clip((current - 19.5e-6) / 1e-6, 0, 1),
        "v(over)": 1.8 * np.clip((current - 39.5e-6) / 1e-6, 0, 1),
        "v(vdd)": np.full(len(current), 1.8)})
    return {"trip_ua": 40, "light_ua": 20, "trip_gap_ua": 20}


def write_auto_burst(folder):
    t, out, v_in, state, i_vdd, _ = auto_burst_record("auto_burst_fast")
    write_wrdata(folder / "auto_burst_fast.txt", ("time", t),
                 {"v(out)": out, "v(in)": v_in, "v(range_state)": state, "amp_out": out + 0.7, "i(vdd)": i_vdd})
    return {"errors": 0, "wrong_range": 0, "in_max_v": 1.6, "detect_ma": 0.2}


# bench: writer, options, and the figures each file feeds
BENCHES = {
    "ac": (write_ac, [], {
        "ac_high.txt": ["zt_high_dbohm", "bw_high_mhz", "zt_step_db"],
        "ac_low.txt": ["zt_low_dbohm", "bw_low_mhz", "zt_step_db"]}),
    "amp": (write_amp, [], {"amp_high.txt": ["zt_amp_dbohm"]}),
    "noise": (write_noise, [], {"noise_high.txt": ["in_rms_na"], "zt_noise.txt": ["in_rms_na"]}),
    "noise_shares": (write_noise_shares, [], {
        "noise_devices.txt": ["rf1_na", "total_na"], "zt_noise.txt": ["rf1_na", "total_na"]}),
    "s22": (write_s22, [], {"s22_high.txt": ["s22_high_db"], "s22_low.txt": ["s22_low_db"]}),
    "wake": (write_wake, ["--release", "100e-9"], {
        "wake.txt": ["settle_ns"], "wake_ref.txt": ["settle_ns"]}),
    "step": (write_step, ["--at", "100e-9"], {
        "step_high.txt": ["overshoot_high_pct"], "step_low.txt": ["overshoot_low_pct"]}),
    "loop": (write_loop, [], {
        "loop_high_v.txt": ["pm_high_deg"], "loop_high_i.txt": ["pm_high_deg"],
        "loop_low_v.txt": ["pm_low_deg"], "loop_low_i.txt": ["pm_low_deg"]}),
    "startup": (write_startup, ["--release", "100e-9"], {
        "startup_slow.txt": ["iref_ua"], "startup_fast.txt": ["iref_ua"],
        "startup_pd.txt": ["iref_ua", "sink_settle_ns"]}),
    "dc": (write_dc, [], {"dc.txt": ["out_offset_mv", "pin_mv", "m2_vds_mv", "sink_ma", "follower_pct"]}),
    "supply": (write_supply, [], {"supply.txt": ["idd_ma"]}),
    "powerdown": (write_powerdown, [], {"powerdown.txt": ["idd_ua"]}),
    "burst": (write_burst, [], {"burst_high.txt": ["errors"], "burst_low.txt": ["errors"]}),
    "auto_supply": (write_auto_supply, [], {
        "auto_waiting.txt": ["auto_idd_ma"], "auto_asleep.txt": ["auto_pd_ua"]}),
    "detector_off": (write_detector_off, [], {"detector_off.txt": ["detector_off_na"]}),
    "trip": (write_trip, [], {
        "trip_high.txt": ["i1db_high_ua", "clamp_ua", "trip_ua", "light_ua", "trip_ratio", "trip_gap_ua"],
        "trip_high_clamp.txt": ["in_1ma_high_v"],
        "trip_low.txt": ["i1db_low_ua", "in_1ma_low_v"]}),
    "threshold": (write_threshold, [], {"threshold.txt": ["trip_ua", "light_ua", "trip_gap_ua"]}),
    "auto_burst": (write_auto_burst, ["--plan", "auto_burst_fast", "--vdd", "1.8"], {
        "auto_burst_fast.txt": ["errors", "wrong_range", "in_max_v", "detect_ma"]}),
    "psrr": (write_psrr, [], {
        "psrr_supply_high.txt": ["supply_gain_high_db", "psrr_high_db"],
        "psrr_signal_high.txt": ["supply_gain_high_db", "psrr_high_db"],
        "psrr_supply_low.txt": ["supply_gain_low_db", "psrr_low_db"],
        "psrr_signal_low.txt": ["supply_gain_low_db", "psrr_low_db"]}),
    "overload": (write_overload, [], {
        "overload_high.txt": ["overload_high_ua"], "overload_low.txt": ["overload_low_ua"]}),
    "recovery": (write_recovery, ["--start", "50e-9", "--fall", "150e-9"], {
        "recovery_high.txt": ["recovery_high_ns"], "recovery_low.txt": ["recovery_low_ns"]}),
}

TOLERANCE = {"i1db_high_ua": 2e-3, "i1db_low_ua": 2e-3, "clamp_ua": 2e-3, "trip_ratio": 2e-3,
             "bw_high_mhz": 0.01, "bw_low_mhz": 0.01, "pm_high_deg": 0.003, "pm_low_deg": 0.003}


@pytest.mark.parametrize("bench", BENCHES)
def test_good_run(tmp_path, bench):
    write, options, _ = BENCHES[bench]
    expected = write(tmp_path)
    result = run_post(bench, "--dir", tmp_path, *options)
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert printed[name] == pytest.approx(value, rel=TOLERANCE.get(name, 1e-3), abs=1e-9), name


def drop_file(path):
    path.unlink()


def rewrite(change):
    def apply(path):
        lines = path.read_text().split("\n")
        path.write_text("\n".join(change(lines)))
    return apply


def replace_token(row, column, token):
    def change(lines):
        values = lines[row].split()
        values[column] = token
        return lines[:row] + [" " + "  ".join(values)] + lines[row + 1:]
    return change


def rename_last_column(lines):
    last = lines[0].split()[-1]
    return [lines[0].replace(last, "v(elsewhere)")] + lines[1:]


FAULTS = {
    "missing": drop_file,
    "empty": rewrite(lambda lines: [""]),
    "truncated": rewrite(lambda lines: lines[:-2] + [lines[-2][:len(lines[-2]) // 2]]),
    "few rows": rewrite(lambda lines: lines[:6] + [""]),
    "letter": rewrite(lambda lines: lines[:5] + [lines[5][:-6] + "q" + lines[5][-5:]] + lines[6:]),
    "nan": rewrite(replace_token(5, 1, "nan")),
    "short row": rewrite(lambda lines: lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:]),
    "wrong column": rewrite(rename_last_column),
    "scale out of order": rewrite(lambda lines: lines[:3] + [lines[4], lines[3]] + lines[5:]),
}

CASES_BROKEN = [
    (bench, fault, list(BENCHES[bench][2])[index % len(BENCHES[bench][2])])
    for bench in BENCHES for index, fault in enumerate(FAULTS)]


@pytest.mark.parametrize("bench, fault, file_name", CASES_BROKEN)
def test_broken_file(tmp_path, bench, fault, file_name):
    write, options, feeds = BENCHES[bench]
    write(tmp_path)
    FAULTS[fault](tmp_path / file_name)
    result = run_post(bench, "--dir", tmp_path, *options)
    assert result.returncode != 0
    printed = figures(result.stdout)
    assert not set(printed) & set(feeds[file_name]), printed
    assert file_name in result.stderr


# special rules

def test_run_folder_from_environment(tmp_path):
    write_supply(tmp_path)
    result = run_post("supply", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0 and figures(result.stdout) == {"idd_ma": pytest.approx(5.5, rel=1e-3)}


def test_no_run_folder():
    result = run_post("supply")
    assert result.returncode != 0 and result.stdout == ""


def test_wake_never_settles(tmp_path):
    write_wake(tmp_path)
    t = np.arange(0, 600e-9, 0.1e-9)
    write_wrdata(tmp_path / "wake.txt", ("time", t),
                 {"v(out)": exponential(t, 100e-9, 0.905, 0.2, 10e-9, before=0.0)})
    result = run_post("wake", "--dir", tmp_path, "--release", "100e-9")
    assert result.returncode == 0
    assert figures(result.stdout) == {"settle_ns": pytest.approx(599.9 - 100, rel=1e-6)}
    assert "never settled" in result.stderr and "5 mV" in result.stderr


def test_wake_band_option(tmp_path):
    write_wake(tmp_path)
    result = run_post("wake", "--dir", tmp_path, "--release", "100e-9", "--band", "1e-3")
    assert figures(result.stdout)["settle_ns"] == pytest.approx(10 * np.log(200), rel=1e-3)


def test_wake_needs_release(tmp_path):
    write_wake(tmp_path)
    result = run_post("wake", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_startup_sink_never_settles(tmp_path):
    write_startup(tmp_path)
    t = np.arange(0, 500e-9, 0.1e-9)
    isink = 4.2e-3 * (1 + 0.1 * np.cos(2 * np.pi * t / 20e-9))
    write_wrdata(tmp_path / "startup_pd.txt", ("time", t), {"iref": np.full(len(t), 22e-6), "isink": isink})
    result = run_post("startup", "--dir", tmp_path, "--release", "100e-9")
    assert result.returncode == 0
    assert figures(result.stdout) == {"iref_ua": pytest.approx(20, rel=1e-3),
                                      "sink_settle_ns": pytest.approx(399.9, rel=1e-6)}
    assert "never settled" in result.stderr


@pytest.mark.parametrize("final", [0.0, -1e-9, 0.3e-3])
def test_startup_dead_sink_reports_window(tmp_path, final):
    write_startup(tmp_path)
    t = np.arange(0, 500e-9, 0.1e-9)
    write_wrdata(tmp_path / "startup_pd.txt", ("time", t),
                 {"iref": np.full(len(t), 1e-12), "isink": np.full(len(t), final)})
    result = run_post("startup", "--dir", tmp_path, "--release", "100e-9")
    assert result.returncode == 0
    assert figures(result.stdout)["sink_settle_ns"] == pytest.approx(399.9, rel=1e-6)
    assert figures(result.stdout)["iref_ua"] == pytest.approx(1e-6, rel=1e-3)
    assert "never woke" in result.stderr
    live = run_post("startup", "--dir", tmp_path, "--release", "100e-9", "--design-sink", "2e-3")
    if final > 0.2e-3:
        assert "never woke" not in live.stderr


def test_dc_dead_sink(tmp_path):
    write_dc(tmp_path, isink=0.3e-3)
    result = run_post("dc", "--dir", tmp_path)
    assert result.returncode == 1
    assert list(figures(result.stdout)) == ["out_offset_mv", "pin_mv", "m2_vds_mv", "sink_ma"]
    assert "dead" in result.stderr
    result = run_post("dc", "--dir", tmp_path, "--design-sink", "2e-3")
    assert result.returncode == 0
    assert figures(result.stdout)["follower_pct"] == pytest.approx(100 * 2.5 / 0.3, rel=1e-3)


@pytest.mark.parametrize("bench", ["supply", "powerdown"])
def test_supply_delivering_current(tmp_path, bench):
    write_supply(tmp_path, current=+1e-3, name=f"{bench}.txt")
    result = run_post(bench, "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_detector_delivering_current(tmp_path):
    t = np.linspace(0, 100e-9, 50)
    write_wrdata(tmp_path / "detector_off.txt", ("time", t), {"i(vdetect)": np.full(len(t), 1e-9)})
    result = run_post("detector_off", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == "" and "into the supply" in result.stderr


def test_burst_counts_both_runs(tmp_path):
    bits = prbs7()
    flipped = list(bits)
    flipped[30] ^= 1
    flipped[90] ^= 1
    write_burst(tmp_path)
    t, v = received(flipped)
    write_wrdata(tmp_path / "burst_low.txt", ("time", t), {"v(out)": v})
    t, v = received(bits)
    write_wrdata(tmp_path / "burst_high.txt", ("time", t), {"v(out)": 0.8 - v})
    result = run_post("burst", "--dir", tmp_path)
    assert result.returncode == 0
    errors = figures(result.stdout)["errors"]
    assert errors >= 52
    assert "burst_high: delay" in result.stderr and "burst_low: delay" in result.stderr
    assert "2 errors" in result.stderr


def test_burst_options(tmp_path):
    bits = prbs7()
    for name in ("high", "low"):
        t, v = received(bits)
        write_wrdata(tmp_path / f"burst_{name}.txt", ("time", t + 20e-9), {"v(out)": v})
    result = run_post("burst", "--dir", tmp_path, "--start", "150e-9")
    assert figures(result.stdout) == {"errors": 0}
    result = run_post("burst", "--dir", tmp_path, "--bit", "2.4e-9")
    assert figures(result.stdout)["errors"] > 10


def test_auto_burst_needs_the_supply(tmp_path):
    write_auto_burst(tmp_path)
    result = run_post("auto_burst", "--dir", tmp_path, "--plan", "auto_burst_fast")
    assert result.returncode != 0 and "SIGNOFF_VDD" in result.stderr
    result = run_post("auto_burst", "--dir", tmp_path, "--plan", "auto_burst_fast", env={"SIGNOFF_VDD": "1.8"})
    assert result.returncode == 0 and figures(result.stdout)["errors"] == 0


def test_auto_burst_plan_must_match(tmp_path):
    write_auto_burst(tmp_path)
    (tmp_path / "auto_burst_fast.txt").rename(tmp_path / "auto_burst.txt")
    result = run_post("auto_burst", "--dir", tmp_path, "--plan", "auto_burst", "--vdd", "1.8")
    assert result.returncode != 0 and figures(result.stdout) == {}


def test_trip_comparator_never_trips(tmp_path):
    write_trip(tmp_path)
    path = tmp_path / "trip_high.txt"
    lines = path.read_text().split("\n")
    header = lines[0].split()
    column = header.index("v(over)")
    rows = [" " + "  ".join(value if k != column else "0" for k, value in enumerate(line.split()))
            for line in lines[1:] if line.strip()]
    path.write_text("\n".join([lines[0]] + rows) + "\n")
    result = run_post("trip", "--dir", tmp_path)
    assert result.returncode != 0 and "never rises" in result.stderr
    printed = figures(result.stdout)
    assert "trip_ua" not in printed and "trip_ratio" not in printed and printed["light_ua"] == pytest.approx(20)


def test_overload_names_the_limiting_device(tmp_path):
    write_overload(tmp_path)
    result = run_post("overload", "--dir", tmp_path)
    assert result.returncode == 0
    assert "high range: xamp.xm1 |Vgs| reaches 1.95 V first" in result.stderr
    result = run_post("overload", "--dir", tmp_path, "--rating", "1.8")
    assert figures(result.stdout)["overload_high_ua"] == pytest.approx(1.23 / 5000 * 1e6, rel=1e-6)


def test_overload_dead_sink(tmp_path):
    write_overload(tmp_path, sink=0.2e-3)
    result = run_post("overload", "--dir", tmp_path)
    assert result.returncode == 1 and result.stdout == ""
    assert "sink is dead" in result.stderr


def test_recovery_never_settles(tmp_path):
    write_recovery(tmp_path)
    t = np.arange(0, 400e-9, 20e-12)
    v = np.where(t >= 150e-9, 0.575, 0.57)
    write_wrdata(tmp_path / "recovery_low.txt", ("time", t), {"v(out)": v})
    result = run_post("recovery", "--dir", tmp_path, "--start", "50e-9", "--fall", "150e-9")
    assert result.returncode == 0
    assert figures(result.stdout)["recovery_low_ns"] == pytest.approx(399.98 - 150, rel=1e-6)
    assert "never settled" in result.stderr


def test_recovery_needs_its_edges(tmp_path):
    write_recovery(tmp_path)
    result = run_post("recovery", "--dir", tmp_path, "--start", "50e-9")
    assert result.returncode != 0 and result.stdout == ""
