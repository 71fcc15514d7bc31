import shutil

import pytest

from support import CASES, figures, run_post


def run_case(folder):
    return run_post("bias", "--dir", folder)


def test_settled_unit_current(tmp_path):
    shutil.copy(CASES / "bias_unit.txt", tmp_path / "bias.txt")
    result = run_case(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"unit_ua": pytest.approx(470.0, rel=1e-6)}


def test_reads_the_end_not_the_start(tmp_path):
    # reversed in time, the record ends on the foot of the ramp: 235 and
    # 117.5 uA, then zero, over the last 40 ns
    lines = (CASES / "bias_unit.txt").read_text().splitlines()
    times = [row.split()[0] for row in lines[1:]]
    currents = [row.split()[1] for row in lines[1:]][::-1]
    rows = [f" {t} {i}" for t, i in zip(times, currents)]
    (tmp_path / "bias.txt").write_text("\n".join([lines[0]] + rows) + "\n")
    result = run_case(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["unit_ua"] == pytest.approx(58.75, rel=1e-6)


def test_missing_record_fails(tmp_path):
    result = run_case(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "missing" in result.stderr


@pytest.mark.parametrize("damage", ["cut", "word", "column"])
def test_damaged_record_fails(tmp_path, damage):
    text = (CASES / "bias_unit.txt").read_text()
    if damage == "cut":
        text = text[:-10]
    elif damage == "word":
        text = text.replace("4.70000000e-04", "garbage", 1)
    else:
        text = text.replace("iunit", "vunit", 1)
    (tmp_path / "bias.txt").write_text(text)
    result = run_case(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
