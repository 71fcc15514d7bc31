import numpy as np
import pytest

from support import log_sweep, write_wrdata
from tia.measure import MeasurementError
from tia.wrdata import read_wrdata

NGSPICE_AC = """\
 frequency       v(x)            v(x)            i(vprobe)       i(vprobe)       mag(v(x))      
 1.00000000e+06  4.99995065e-01 -1.57078082e-03 -5.00004935e-04 -1.57078082e-06  4.99997533e-01 
 3.16227766e+06  4.99950657e-01 -4.96680393e-03 -5.00049343e-04 -4.96680393e-06  4.99975328e-01 
 1.00000000e+07  4.99507006e-01 -1.56924754e-02 -5.00492994e-04 -1.56924754e-05  4.99753442e-01 
"""


def test_ngspice_layout(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(NGSPICE_AC)
    data = read_wrdata(path, "frequency", real=["mag(v(x))"], cplx=["v(x)", "i(vprobe)"], min_rows=3)
    assert list(data) == ["frequency", "v(x)", "i(vprobe)", "mag(v(x))"]
    assert data["v(x)"][2] == pytest.approx(4.99507006e-01 - 1.56924754e-02j)
    assert data["i(vprobe)"][0] == pytest.approx(-5.00004935e-04 - 1.57078082e-06j)
    assert data["mag(v(x))"].dtype == float
    np.testing.assert_allclose(data["frequency"], [1e6, 3.16227766e6, 1e7])


def test_round_trip(tmp_path):
    freq = log_sweep(1e6, 1e9)
    z = 1e3 / (1 + 1j * freq / 3e8)
    data = read_wrdata(write_wrdata(tmp_path / "a.txt", ("frequency", freq), {"v(out)": z}))
    np.testing.assert_allclose(data["v(out)"], z, rtol=1e-8)


def good_time_file(tmp_path, rows=12):
    t = np.linspace(0, 1e-9, rows)
    return write_wrdata(tmp_path / "tran.txt", ("time", t), {"v(out)": 0.5 + t * 1e8})


def edit(path, change):
    lines = path.read_text().split("\n")
    path.write_text("\n".join(change(lines)))
    return path


BROKEN = {
    "empty": lambda lines: [""],
    "blank": lambda lines: ["  ", ""],
    "header only": lambda lines: lines[:1] + [""],
    "nine rows": lambda lines: lines[:10] + [""],
    "cut in the last row": lambda lines: lines[:-2] + [lines[-2][:20]],
    "cut in a number": lambda lines: lines[:-2] + [lines[-2][:-4]],
    "letter": lambda lines: lines[:5] + [lines[5].replace("e-", "x-", 1)] + lines[6:],
    "nan": lambda lines: lines[:5] + [" 5.0e-10  nan"] + lines[6:],
    "inf": lambda lines: lines[:5] + [" 5.0e-10  inf"] + lines[6:],
    "overflow": lambda lines: lines[:5] + [" 5.0e-10  1e999"] + lines[6:],
    "short row": lambda lines: lines[:5] + [lines[5].split()[0]] + lines[6:],
    "long row": lambda lines: lines[:5] + [lines[5] + " 1.0e+00"] + lines[6:],
    "no header": lambda lines: lines[1:],
    "second header": lambda lines: lines[:5] + [lines[0]] + lines[6:],
    "blank line inside": lambda lines: lines[:5] + [""] + lines[5:],
    "time backwards": lambda lines: lines[:4] + [lines[5], lines[4]] + lines[6:],
    "scale twice": lambda lines: [lines[0] + " time"] + [line + " 0.0" if line else line for line in lines[1:]],
    "wrong scale": lambda lines: [lines[0].replace("time", "v-sweep")] + lines[1:],
}


@pytest.mark.parametrize("fault", BROKEN)
def test_broken_file(tmp_path, fault):
    path = edit(good_time_file(tmp_path), BROKEN[fault])
    with pytest.raises(MeasurementError, match="tran.txt"):
        read_wrdata(path, "time", real=["v(out)"])


def test_repeated_scale(tmp_path):
    freq = log_sweep(1e6, 1e9)
    columns = {"frequency": freq, "onoise": np.full(len(freq), 1e-9)}
    path = write_wrdata(tmp_path / "all.txt", ("frequency", freq), columns)
    data = read_wrdata(path, "frequency", real=["onoise"], repeated_scale=True)
    assert list(data) == ["frequency", "onoise"]
    with pytest.raises(MeasurementError, match="scale appears twice"):
        read_wrdata(path)


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_wrdata(tmp_path / "gone.txt")


def test_missing_and_wrong_kind_columns(tmp_path):
    path = good_time_file(tmp_path)
    assert read_wrdata(path, "time", real=["v(out)"])
    with pytest.raises(MeasurementError, match="no column v\\(in\\)"):
        read_wrdata(path, real=["v(in)"])
    with pytest.raises(MeasurementError, match="not complex"):
        read_wrdata(path, cplx=["v(out)"])
    with pytest.raises(MeasurementError, match="scale is time"):
        read_wrdata(path, "frequency")


def test_complex_read_as_real_fails(tmp_path):
    freq = log_sweep(1e6, 1e9)
    path = write_wrdata(tmp_path / "a.txt", ("frequency", freq), {"v(out)": freq * (1 + 1j)})
    with pytest.raises(MeasurementError, match="not real"):
        read_wrdata(path, real=["v(out)"])


def test_frequency_must_strictly_increase(tmp_path):
    freq = log_sweep(1e6, 1e9)
    freq[5] = freq[4]
    path = write_wrdata(tmp_path / "a.txt", ("frequency", freq), {"v(out)": freq * (1 + 1j)})
    with pytest.raises(MeasurementError, match="strictly increase"):
        read_wrdata(path)


def test_time_may_repeat_a_point(tmp_path):
    t = np.array([0, 1, 2, 2, 3, 4, 5, 6, 7, 8, 9, 10]) * 1e-9
    path = write_wrdata(tmp_path / "a.txt", ("time", t), {"v(out)": t})
    assert len(read_wrdata(path)["time"]) == 12


def test_trailing_blank_lines_are_fine(tmp_path):
    path = good_time_file(tmp_path)
    path.write_text(path.read_text() + "\n\n")
    assert len(read_wrdata(path)["v(out)"]) == 12


def test_three_equal_columns(tmp_path):
    path = good_time_file(tmp_path)
    edit(path, lambda lines: [lines[0] + " v(out) v(out)"] + [
        line + " 1.0 2.0" if line else line for line in lines[1:]])
    with pytest.raises(MeasurementError, match="3 times"):
        read_wrdata(path)


def test_large_file_is_quick(tmp_path):
    import time
    t = np.linspace(0, 1e-6, 100_000)
    path = write_wrdata(tmp_path / "big.txt", ("time", t), {name: t for name in "abcdef"})
    began = time.perf_counter()
    assert len(read_wrdata(path)["a"]) == 100_000
    assert time.perf_counter() - began < 5


def test_current_sweep(tmp_path):
    current = np.arange(12) * 5e-6
    path = write_wrdata(tmp_path / "dc.txt", ("i-sweep", current), {"v(in)": 0.57 + 6.9e3 * current})
    data = read_wrdata(path, "i-sweep", real=["v(in)"])
    np.testing.assert_allclose(data["v(in)"][-1], 0.57 + 6.9e3 * 55e-6)
    with pytest.raises(MeasurementError, match="scale is i-sweep"):
        read_wrdata(path, "time")


def test_current_sweep_must_strictly_increase(tmp_path):
    current = np.arange(12) * 5e-6
    current[6] = current[5]
    path = write_wrdata(tmp_path / "dc.txt", ("i-sweep", current), {"v(in)": current})
    with pytest.raises(MeasurementError, match="i-sweep does not strictly increase"):
        read_wrdata(path)
