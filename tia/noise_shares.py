"""Input-referred noise of the TIA's blocks, from the device densities of .noise."""

import fnmatch
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import measure
from .measure import MeasurementError
from .wrdata import read_wrdata

F_REF = 10e6
F_STOP = 250e6

# Device names as ngspice gives them in the rig, where xdut is the TIA. A
# device goes to the first group with a matching pattern, so the catch-all
# of tia_bias comes after the sink's line.
GROUPS = (
    ("rf1", "RF1", ["xdut.xamp.xrf1?.*", "xdut.xamp.xrf1t?.*"]),
    ("m1", "M1", ["xdut.xamp.xm1.*"]),
    ("stage2", "stage 2 (M2, RL1, RL2, RE2, RF2, headers)", [
        "xdut.xamp.xm2.*", "xdut.xamp.xrl1?.*", "xdut.xamp.xrl2?.*", "xdut.xamp.xre2??.*",
        "xdut.xamp.xrf2?.*", "xdut.xamp.xh1.*", "xdut.xamp.xh2.*"]),
    ("follower", "follower and series resistor", ["xdut.xbuf.xmf.*", "xdut.xbuf.xrs?.*"]),
    ("sink", "sink and its line (sink, diode, mirror and cascode)", [
        "xdut.xbuf.xs?.*", "xdut.xbias.xm20.*", "xdut.xbias.xm14.*", "xdut.xbias.xm15?.*",
        "xdut.xbias.xm16?.*"]),
    ("bias", "rest of tia_bias", ["xdut.xbias.*"]),
    ("other", "other (range switch and branch, clamp, photodiode, pins)", [
        "xdut.xamp.xswitch.*", "xdut.xamp.xinv?.*", "xdut.xamp.xrb.*", "xdut.xbuf.xmc.*",
        "xpd.*", "rrange", "rpd"]),
)

# parts of one device's noise, written next to its total
MOS_PARTS = {"id", "1overf", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbdb", "rbsb"}
RESISTOR_PARTS = {"thermal", "1overf"}

DEVICE_RE = re.compile(r"onoise[._](?:[a-z]\.)?(.+)")

# the device powers must add up to the total at every frequency
SUM_TOLERANCE = 1e-6
# and their integrals to the integral of the total
INTEGRAL_TOLERANCE = 0.01


class Share(NamedTuple):
    key: str
    label: str
    rms: float
    fraction: float


class Shares(NamedTuple):
    groups: list
    total: float


def device_densities(data):
    """Each device's output noise density, by name, from a noise1 plot."""
    if "onoise_spectrum" not in data:
        raise MeasurementError("no onoise_spectrum in the noise plot")
    names = [name for name in data if name.startswith("onoise") and name != "onoise_spectrum"]
    parts = {name for name in names if _is_part(name, data)}
    devices = {}
    for vector in names:
        if vector in parts:
            continue
        match = DEVICE_RE.fullmatch(vector)
        if not match:
            raise MeasurementError(f"{vector} is not a device's noise vector")
        devices[match.group(1)] = np.asarray(data[vector], dtype=float)
    if not devices:
        raise MeasurementError("the noise plot holds no device densities (no summary asked for?)")

    total = np.asarray(data["onoise_spectrum"], dtype=float)
    summed = sum(density ** 2 for density in devices.values())
    with np.errstate(divide="ignore", invalid="ignore"):
        error = np.abs(summed - total ** 2) / total ** 2
    if not np.all(error <= SUM_TOLERANCE):
        index = int(np.argmax(~(error <= SUM_TOLERANCE)))
        raise MeasurementError(
            f"the device densities do not add up to onoise_spectrum at point {index + 1} "
            f"({np.sqrt(summed[index]):.4g} against {total[index]:.4g} V/sqrt(Hz))")
    return devices


def _is_part(name, data):
    for separator, parts in ((".", MOS_PARTS), ("_", RESISTOR_PARTS)):
        device, found, part = name.rpartition(separator)
        if found and part in parts and device in data:
            return True
    return False


def group_of(device, groups=GROUPS):
    for key, _, patterns in groups:
        if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns):
            return key
    raise MeasurementError(f"device {device} belongs to no group")


def shares(freq, devices, total, zt, f_stop=F_STOP, groups=GROUPS):
    """Input-referred rms noise of each group and of the whole, in A.

    Output noise powers are integrated device by device to f_stop, added by
    group and referred to the input through the transimpedance zt, as the
    noise bench does for its total.
    """
    if not zt > 0:
        raise MeasurementError(f"transimpedance {zt:g} ohm must be positive")
    power = {key: 0.0 for key, _, _ in groups}
    for device, density in devices.items():
        power[group_of(device, groups)] += measure.integrated_noise(freq, density, f_stop) ** 2
    whole = measure.integrated_noise(freq, total, f_stop) ** 2
    if whole <= 0:
        raise MeasurementError("the total output noise is zero")
    added = sum(power.values())
    if abs(added / whole - 1) > INTEGRAL_TOLERANCE:
        raise MeasurementError(
            f"the groups add up to {100 * added / whole:.3g} % of the total output noise power")

    rows = [Share(key, label, np.sqrt(power[key]) / zt, power[key] / whole) for key, label, _ in groups]
    return Shares(rows, np.sqrt(whole) / zt)


def read_run(folder):
    """Shares from a run folder of the noise_shares bench."""
    folder = Path(folder)
    data = read_wrdata(folder / "noise_devices.txt", "frequency", real=["onoise_spectrum"],
                       repeated_scale=True)
    gain = read_wrdata(folder / "zt_noise.txt", "frequency", cplx=["v(out)"])
    try:
        zt = measure.zt_at(gain["frequency"], gain["v(out)"], F_REF)
    except MeasurementError as error:
        raise MeasurementError(f"zt_noise.txt: {error}") from None
    try:
        devices = device_densities(data)
        return shares(data["frequency"], devices, data["onoise_spectrum"], zt)
    except MeasurementError as error:
        raise MeasurementError(f"noise_devices.txt: {error}") from None
