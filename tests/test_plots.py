import shutil
import sys

import numpy as np
import pytest
from PIL import Image

from support import ROOT, log_sweep, write_wrdata
from test_auto_burst import record as auto_burst_record

sys.path.append(str(ROOT / "doc"))
import plots  # noqa: E402
from tia.measure import MeasurementError  # noqa: E402

RUN = "signoff run signoff/tia.toml, synthetic"
PLOTS = ["zt.png", "noise.png", "s22.png", "wake.png", "burst.png"]


def response(freq, dc, pole):
    return dc / (1.0 + 1j * freq / pole)


def make_run(root):
    """A whole run of small synthetic bench folders: spec/BENCH/CORNER/ and netlists/."""
    spec = root / "spec"
    for step, corner in enumerate(plots.CORNERS):
        ac = spec / "ac" / corner
        ac.mkdir(parents=True)
        freq = log_sweep(1e4, 1e10, 10)
        write_wrdata(ac / "ac_high.txt", ("frequency", freq), {"v(out)": response(freq, 2200 + 20 * step, 5e8)})
        write_wrdata(ac / "ac_low.txt", ("frequency", freq), {"v(out)": response(freq, 550 + 5 * step, 1e9)})

        noise = spec / "noise" / corner
        noise.mkdir(parents=True)
        freq = log_sweep(1e3, 300e6, 10)
        density = 5e-9 * (1.0 + 1e5 / freq) ** 0.5
        write_wrdata(noise / "noise_high.txt", ("frequency", freq), {"onoise_spectrum": density})
        freq = log_sweep(1e6, 1e8, 10)
        write_wrdata(noise / "zt_noise.txt", ("frequency", freq), {"v(out)": response(freq, 2200, 5e8)})

        s22 = spec / "s22" / corner
        s22.mkdir(parents=True)
        freq = log_sweep(1e6, 1e9, 10)
        for name in ("high", "low"):
            write_wrdata(s22 / f"s22_{name}.txt", ("frequency", freq),
                         {"v(out)": 0.45 + 0.02 * step + 0.01j * freq / 1e9})

        wake = spec / "wake" / corner
        wake.mkdir(parents=True)
        time = np.linspace(0.0, 100e-9, 201)
        level = 0.65 + 0.01 * step
        rise = np.where(time > 20e-9, 1.0 - np.exp(-(time - 20e-9) / 2e-9), 0.0)
        write_wrdata(wake / "wake.txt", ("time", time), {"v(out)": 0.57 + (level - 0.57) * rise})
        write_wrdata(wake / "wake_ref.txt", ("time", time), {"v(out)": np.full_like(time, level)})
        (wake / "post.log.cmd").write_text(
            "cd /project && bash -e -o pipefail -c 'python3 -m tia.post wake --release 20e-9'\n")

    burst = spec / "auto_burst" / "tt"
    burst.mkdir(parents=True)
    t, out, v_in, state, i_vdd, _ = auto_burst_record("auto_burst", step=500e-12)
    write_wrdata(burst / "auto_burst.txt", ("time", t),
                 {"v(out)": out, "v(in)": v_in, "v(range_state)": state, "amp_out": out + 0.7, "i(vdd)": i_vdd})

    netlists = root / "netlists"
    netlists.mkdir()
    (netlists / "tia_amp.spice").write_text("* tia_amp, extracted\n")
    (netlists / "tia_buffer.schematic.spice").write_text("* tia_buffer\n")
    return spec


def run_plots(spec, out):
    plots.main(["--dir", str(spec), "--run", RUN, "--out", str(out)])


def test_run_gives_the_plots(tmp_path):
    spec = make_run(tmp_path)
    run_plots(spec, tmp_path / "doc")

    for name in PLOTS:
        path = tmp_path / "doc" / name
        assert path.stat().st_size < 100_000
        image = Image.open(path)
        assert image.size == ((800, 700) if name == "burst.png" else (800, 500))
        stamp = image.info["Comment"]
        assert stamp.startswith("doc/plots.py at commit ")
        assert RUN in stamp
        assert "tia_amp extracted; tia_buffer schematic" in stamp


def failure(spec, out, capsys):
    with pytest.raises(SystemExit) as exit_info:
        run_plots(spec, out)
    assert exit_info.value.code == 1
    assert not out.exists()
    return capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    spec = make_run(tmp_path)
    shutil.rmtree(spec / "s22" / "ss_hot")
    assert "s22/ss_hot/: corner folder missing" in failure(spec, tmp_path / "doc", capsys)


def test_missing_bench_and_file_fail_together(tmp_path, capsys):
    spec = make_run(tmp_path)
    shutil.rmtree(spec / "noise")
    (spec / "ac" / "tt" / "ac_low.txt").unlink()
    error = failure(spec, tmp_path / "doc", capsys)
    assert "noise/: bench folder missing" in error
    assert "ac/tt/ac_low.txt: missing" in error


def test_garbled_file_fails(tmp_path, capsys):
    spec = make_run(tmp_path)
    path = spec / "ac" / "ff_cold" / "ac_high.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("".join(lines))
    assert "ac/ff_cold/ac_high.txt: line 6" in failure(spec, tmp_path / "doc", capsys)


def test_short_sweep_fails(tmp_path, capsys):
    spec = make_run(tmp_path)
    freq = log_sweep(1e4, 1e9, 10)
    write_wrdata(spec / "ac" / "tt" / "ac_high.txt", ("frequency", freq), {"v(out)": response(freq, 2200, 5e8)})
    assert "ac/tt/ac_high.txt: the record runs from 10000 to 1e+09 Hz" in failure(spec, tmp_path / "doc", capsys)


def test_unknown_release_fails(tmp_path, capsys):
    spec = make_run(tmp_path)
    (spec / "wake" / "tt" / "post.log.cmd").write_text("python3 -m tia.post wake\n")
    assert "wake/tt/post.log.cmd: no --release" in failure(spec, tmp_path / "doc", capsys)


def synthetic_eye(bits, per_bit, seed=1):
    """NRZ through one pole of a third of a bit, with a little noise."""
    rng = np.random.default_rng(seed)
    levels = np.repeat(rng.integers(0, 2, bits) * 0.2 + 0.5, per_bit)
    alpha = 1.0 - np.exp(-3.0 / per_bit)
    out = np.empty_like(levels)
    state = levels[0]
    for index, level in enumerate(levels):
        state += alpha * (level - state)
        out[index] = state
    return out + rng.normal(0.0, 2e-3, len(out))


def test_eye_of_a_synthetic_record(tmp_path):
    per_bit = 16
    samples = synthetic_eye(2000, per_bit)
    path = tmp_path / "eye.png"
    plots.plot_eye(samples, per_bit, "Synthetic eye", "stamp", path, offset=per_bit // 2)

    image = Image.open(path)
    assert image.size == (800, 500)
    assert path.stat().st_size < 100_000
    assert image.info["Comment"] == "stamp"


@pytest.mark.parametrize("samples, per_bit, message", [
    (np.zeros((4, 40)), 8, "one-dimensional"),
    (np.array([0.5, np.nan] * 40), 8, "NaN"),
    (np.zeros(80), 1, "at least 2"),
    (np.zeros(80), 7.5, "whole number"),
    (np.zeros(20), 8, "too few bits"),
])
def test_eye_refuses_bad_records(tmp_path, samples, per_bit, message):
    with pytest.raises(ValueError, match=message):
        plots.plot_eye(samples, per_bit, "bad", "stamp", tmp_path / "eye.png")


def test_eye_refuses_a_negative_offset(tmp_path):
    with pytest.raises(ValueError, match="offset"):
        plots.plot_eye(np.zeros(80), 8, "bad", "stamp", tmp_path / "eye.png", offset=-1)


def test_model_eye(tmp_path):
    from test_model import model

    model(corner="tt", range="high").to_json(tmp_path / "model_high.json")
    plots.draw_model_eye(tmp_path / "model_high.json", "stamp of the test", tmp_path / "eye.png")
    assert (tmp_path / "eye.png").stat().st_size < 100_000


def test_model_eye_needs_a_model(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        plots.draw_model_eye(tmp_path / "model_high.json", "stamp", tmp_path / "eye.png")
