import shutil

import numpy as np
import pytest

from support import CASES, figures, run_post, write_wrdata


def post(bench, folder):
    result = run_post(bench, "--dir", folder)
    return result, (figures(result.stdout) if result.returncode == 0 else None)


def test_buffer_reads_output_resistance(tmp_path):
    shutil.copy(CASES / "buffer_40ohm.txt", tmp_path / "buffer.txt")
    result, values = post("buffer", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values == {"rout_ohm": pytest.approx(40.0, abs=0.01)}


# 1.5 V plus 300 ohm reaches 1.83 V at 1.1 mA
def test_clamp_reads_current_at_level(tmp_path):
    shutil.copy(CASES / "clamp_300ohm.txt", tmp_path / "clamp.txt")
    result, values = post("clamp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert values == {"clamp_ma": pytest.approx(1.1, abs=1e-6)}


# the port voltage is Z/(Z + 50), so a follower twice as strong reads half
def test_buffer_tells_resistances_apart(tmp_path):
    freq = np.logspace(6, 8, 21)
    for z_out in (20.0, 80.0):
        write_wrdata(tmp_path / "buffer.txt", ("frequency", freq), {"v(out)": np.full(21, z_out / (z_out + 50) + 0j)})
        result, values = post("buffer", tmp_path)
        assert result.returncode == 0, result.stderr
        assert values["rout_ohm"] == pytest.approx(z_out, rel=1e-6)


@pytest.mark.parametrize("bench, case, file_name", [
    ("buffer", "buffer_40ohm.txt", "buffer.txt"),
    ("clamp", "clamp_300ohm.txt", "clamp.txt"),
])
@pytest.mark.parametrize("fault", ["missing", "truncated", "garbled"])
def test_broken_file_fails(tmp_path, bench, case, file_name, fault):
    text = (CASES / case).read_text()
    if fault == "truncated":
        (tmp_path / file_name).write_text(text[:len(text) // 2])
    elif fault == "garbled":
        (tmp_path / file_name).write_text(text.replace("e-0", "x-0", 3))
    result, _ = post(bench, tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_buffer_open_follower_fails(tmp_path):
    freq = np.logspace(6, 8, 21)
    write_wrdata(tmp_path / "buffer.txt", ("frequency", freq), {"v(out)": np.ones(21) + 0j})
    result, _ = post("buffer", tmp_path)
    assert result.returncode != 0
    assert "open" in result.stderr


def test_clamp_sweep_short_of_level_fails(tmp_path):
    current = np.arange(40) * 20e-6
    write_wrdata(tmp_path / "clamp.txt", ("i-sweep", current), {"v(in)": 1.5 + 300 * current})
    result, _ = post("clamp", tmp_path)
    assert result.returncode != 0
    assert "never reaches" in result.stderr


def test_clamp_falling_voltage_fails(tmp_path):
    current = np.arange(61) * 20e-6
    write_wrdata(tmp_path / "clamp.txt", ("i-sweep", current), {"v(in)": 2.0 - 300 * current})
    result, _ = post("clamp", tmp_path)
    assert result.returncode != 0
