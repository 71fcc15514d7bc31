import shutil

import pytest

from support import CASES, figures, run_post
from tia.wrdata import read_wrdata


def ramp_folder(tmp_path, swap=False):
    """The ramp case as a run folder; swap trades the light and over columns."""
    target = tmp_path / "detect.txt"
    shutil.copy(CASES / "detect_ramp.txt", target)
    if swap:
        header, *rows = target.read_text().splitlines()
        names = header.split()
        light, over = names.index("v(light)"), names.index("v(over)")
        names[light], names[over] = names[over], names[light]
        target.write_text(" " + " ".join(names) + "\n" + "\n".join(rows) + "\n")
    return tmp_path


# light crosses half of vdd midway between 0.3 and 0.4 us, over a third of
# the way from 0.6 to 0.7 us; amp_out rises 70 mV each 0.1 us from 1.1 V

def test_ramp_levels(tmp_path):
    result = run_post("detect", "--dir", ramp_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {
        "light_v": pytest.approx(1.345, abs=1e-5),
        "over_v": pytest.approx(1.1 + 0.07 * (6 + 1 / 3), abs=1e-5),
        "gap_mv": pytest.approx(70 * (6 + 1 / 3 - 3.5), abs=1e-2),
    }


def test_over_first_gives_negative_gap(tmp_path):
    result = run_post("detect", "--dir", ramp_folder(tmp_path, swap=True))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["light_v"] == pytest.approx(1.1 + 0.07 * (6 + 1 / 3), abs=1e-5)
    assert found["over_v"] == pytest.approx(1.345, abs=1e-5)
    assert found["gap_mv"] == pytest.approx(-70 * (6 + 1 / 3 - 3.5), abs=1e-2)


def test_case_file_reads():
    data = read_wrdata(CASES / "detect_ramp.txt", "time", real=["v(amp_out)", "v(light)", "v(over)", "v(vdd)"])
    assert len(data["time"]) == 11


def test_truncated_file(tmp_path):
    folder = ramp_folder(tmp_path)
    text = (folder / "detect.txt").read_text()
    (folder / "detect.txt").write_text(text[:-40])
    result = run_post("detect", "--dir", folder)
    assert result.returncode != 0 and result.stdout == ""


def test_missing_file(tmp_path):
    result = run_post("detect", "--dir", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_over_never_trips(tmp_path):
    folder = ramp_folder(tmp_path)
    header, *rows = (folder / "detect.txt").read_text().splitlines()
    over = header.split().index("v(over)")
    kept = []
    for row in rows:
        values = row.split()
        values[over] = "0.00000000e+00"
        kept.append(" " + " ".join(values))
    (folder / "detect.txt").write_text(header + "\n" + "\n".join(kept) + "\n")
    result = run_post("detect", "--dir", folder)
    assert result.returncode != 0
    assert "gap_mv" not in result.stdout
    assert "over on the amp_out ramp" in result.stderr
