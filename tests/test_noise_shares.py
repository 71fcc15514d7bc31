import re

import numpy as np
import pytest

from support import ROOT, log_sweep, write_wrdata
from tia import noise_shares
from tia.measure import MeasurementError
from tia.noise_shares import GROUPS, group_of, read_run

ZT = 2000.0
BAND = 250e6 - 1e3
FLICKER = 1e-10

MOS = "msky130_fd_pr__nfet_01v8"

# white output densities in nV/sqrt(Hz), each device with the parts ngspice writes beside it
WHITE = {
    "onoise_r.xdut.xamp.xrf1a.rbody": ("rf1", 30),
    "onoise_r.xdut.xamp.xrf1a.rhead": ("rf1", 10),
    "onoise_r.xdut.xamp.xrf1g.rbody": ("rf1", 20),
    f"onoise.m.xdut.xamp.xm1.{MOS}_lvt": ("m1", 20),
    f"onoise.m.xdut.xamp.xm2.{MOS}_lvt": ("stage2", 10),
    "onoise_r.xdut.xamp.xre2b2.rbody": ("stage2", 10),
    "onoise.m.xdut.xamp.xh2.msky130_fd_pr__pfet_01v8": ("stage2", 10),
    f"onoise.m.xdut.xbuf.xmf.{MOS}_lvt": ("follower", 10),
    "onoise_r.xdut.xbuf.xrs3.rbody": ("follower", 10),
    f"onoise.m.xdut.xbuf.xs7.{MOS}": ("sink", 20),
    f"onoise.m.xdut.xbias.xm20.{MOS}": ("sink", 20),
    "onoise.m.xdut.xbias.xm15c.msky130_fd_pr__pfet_01v8_lvt": ("sink", 10),
    "onoise_r.xdut.xbias.xr4.rbody": ("bias", 10),
    "onoise_rrange": ("other", 10),
    "onoise_r.xpd.rs": ("other", 10),
}
# a pure 1/f device: FLICKER / f in V^2/Hz
FLICKER_DEVICE = (f"onoise.m.xdut.xbias.xm1.{MOS}", "bias")


def parts_of(name):
    if name.startswith("onoise.m."):
        return [f"{name}.id", f"{name}.1overf", f"{name}.rg"]
    return [f"{name}_thermal", f"{name}_1overf"]


def noise_plot(freq):
    """Vectors of a noise1 plot with its device summary, and the expected group powers."""
    vectors = {}
    expected = {key: 0.0 for key, _, _ in GROUPS}
    for name, (group, nv) in WHITE.items():
        density = np.full(len(freq), nv * 1e-9)
        vectors[name] = density
        vectors[parts_of(name)[0]] = density
        for part in parts_of(name)[1:]:
            vectors[part] = np.zeros(len(freq))
        expected[group] += (nv * 1e-9) ** 2 * BAND
    name, group = FLICKER_DEVICE
    vectors[name] = np.sqrt(FLICKER / freq)
    vectors[f"{name}.1overf"] = vectors[name]
    expected[group] += FLICKER * np.log(250e6 / 1e3)

    devices = [vector for vector in vectors if not noise_shares._is_part(vector, vectors)]
    total = np.sqrt(sum(vectors[device] ** 2 for device in devices))
    return {"inoise_spectrum": total / ZT, **vectors, "onoise_spectrum": total}, expected


def write_noise_shares(folder, vectors=None):
    freq = log_sweep(1e3, 3e8, 40)
    if vectors is None:
        vectors, expected = noise_plot(freq)
    else:
        expected = None
    write_wrdata(folder / "noise_devices.txt", ("frequency", freq), {"frequency": freq, **vectors})
    write_wrdata(folder / "zt_noise.txt", ("frequency", freq), {"v(out)": np.full(len(freq), ZT + 0j)})
    if expected is None:
        return None
    figures = {f"{key}_na": np.sqrt(power) / ZT * 1e9 for key, power in expected.items()}
    figures["total_na"] = np.sqrt(sum(expected.values())) / ZT * 1e9
    return figures


# known answer

def test_grouped_integrals(tmp_path):
    expected = write_noise_shares(tmp_path)
    result = read_run(tmp_path)
    assert [share.key for share in result.groups] == [key for key, _, _ in GROUPS]
    for share in result.groups:
        assert share.rms * 1e9 == pytest.approx(expected[f"{share.key}_na"], rel=1e-6), share.key
    assert result.total * 1e9 == pytest.approx(expected["total_na"], rel=1e-4)
    assert sum(share.fraction for share in result.groups) == pytest.approx(1, abs=1e-4)
    rf1 = next(share for share in result.groups if share.key == "rf1")
    assert rf1.fraction == pytest.approx(1400e-18 * BAND / (ZT * result.total) ** 2, rel=1e-4)


@pytest.mark.parametrize("device, group", [
    ("xdut.xamp.xrf1c.rhead", "rf1"),
    ("xdut.xamp.xrf1t2.rbody", "rf1"),
    ("xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt", "m1"),
    ("xdut.xamp.xrf2b.rbody", "stage2"),
    ("xdut.xamp.xrl1b.rbody", "stage2"),
    ("xdut.xamp.xh1.msky130_fd_pr__pfet_01v8", "stage2"),
    ("xdut.xbuf.xrs0.rbody", "follower"),
    ("xdut.xbuf.xs9.msky130_fd_pr__nfet_01v8", "sink"),
    ("xdut.xbias.xm14.msky130_fd_pr__pfet_01v8_lvt", "sink"),
    ("xdut.xbias.xm16h.msky130_fd_pr__pfet_01v8_lvt", "sink"),
    ("xdut.xbias.xm1.msky130_fd_pr__nfet_01v8", "bias"),
    ("xdut.xbias.xm19.msky130_fd_pr__nfet_01v8", "bias"),
    ("xdut.xbias.xr13.rbody", "bias"),
    ("xdut.xamp.xrb.rbody", "other"),
    ("xdut.xamp.xswitch.xm_ce.msky130_fd_pr__nfet_01v8", "other"),
    ("xdut.xbuf.xmc.msky130_fd_pr__nfet_01v8", "other"),
    ("xpd.rloss", "other"),
    ("rpd", "other"),
])
def test_group_of(device, group):
    assert group_of(device) == group


def test_every_cell_device_has_a_group():
    instances = {"tia_amp": "xdut.xamp", "tia_buffer": "xdut.xbuf", "tia_bias": "xdut.xbias",
                 "tia_range_switch": "xdut.xamp.xswitch"}
    count = 0
    for cell, path in instances.items():
        for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
            match = re.match(r"(x\w+) .*sky130_fd_pr__(?!cap_)", line)
            if match:
                group_of(f"{path}.{match.group(1)}.device")
                count += 1
    assert count > 100


# garbled input

def test_missing_device_fails(tmp_path):
    vectors, _ = noise_plot(log_sweep(1e3, 3e8, 40))
    lost = f"onoise.m.xdut.xbias.xm20.{MOS}"
    vectors = {name: values for name, values in vectors.items() if not name.startswith(lost)}
    write_noise_shares(tmp_path, vectors)
    with pytest.raises(MeasurementError, match="do not add up"):
        read_run(tmp_path)


def test_device_of_no_group_fails(tmp_path):
    freq = log_sweep(1e3, 3e8, 40)
    vectors, _ = noise_plot(freq)
    stray = np.full(len(freq), 5e-9)
    vectors["onoise_r.xdut.xspare.r1"] = stray
    vectors["onoise_spectrum"] = np.sqrt(vectors["onoise_spectrum"] ** 2 + stray ** 2)
    write_noise_shares(tmp_path, vectors)
    with pytest.raises(MeasurementError, match="xdut.xspare.r1 belongs to no group"):
        read_run(tmp_path)


def test_no_summary_fails(tmp_path):
    freq = log_sweep(1e3, 3e8, 40)
    write_noise_shares(tmp_path, {"inoise_spectrum": np.full(len(freq), 1e-11),
                                  "onoise_spectrum": np.full(len(freq), 2e-8)})
    with pytest.raises(MeasurementError, match="no device densities"):
        read_run(tmp_path)


def test_scale_not_repeated_fails(tmp_path):
    write_noise_shares(tmp_path)
    path = tmp_path / "noise_devices.txt"
    lines = path.read_text().split("\n")
    header = lines[0].split()
    rows = [" ".join(row.split()[:1] + row.split()[2:]) for row in lines[1:] if row]
    path.write_text("\n".join([" ".join(header[:1] + header[2:])] + rows) + "\n")
    with pytest.raises(MeasurementError, match="not repeated"):
        read_run(tmp_path)


def test_repeated_scale_differs_fails(tmp_path):
    write_noise_shares(tmp_path)
    path = tmp_path / "noise_devices.txt"
    lines = path.read_text().split("\n")
    values = lines[4].split()
    values[1] = f"{float(values[1]) * 1.01:.8e}"
    lines[4] = " " + "  ".join(values)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="differs from the scale"):
        read_run(tmp_path)


def test_negative_transimpedance_fails():
    freq = log_sweep(1e3, 3e8, 40)
    vectors, _ = noise_plot(freq)
    devices = noise_shares.device_densities(vectors)
    with pytest.raises(MeasurementError, match="must be positive"):
        noise_shares.shares(freq, devices, vectors["onoise_spectrum"], 0.0)
