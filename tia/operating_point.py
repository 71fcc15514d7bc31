"""Node levels and device parameters from an operating_point bench run."""

from pathlib import Path

from . import measure
from .wrdata import read_wrdata

# file suffix, photocurrent (A) and range of each case
CASES = (("0u_high", 0.0, "high"), ("50u_high", 50e-6, "high"), ("200u_low", 200e-6, "low"))

NODES = {
    "in": "v(in)",
    "d1": "v(xdut.xamp.d1)",
    "s2": "v(xdut.xamp.s2)",
    "amp_out": "v(xdut.amp_out)",
    "out": "v(out)",
}

DEVICES = {
    "m1": "xdut.xamp.xm1.msky130_fd_pr__nfet_01v8_lvt",
    "m2": "xdut.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt",
    "follower": "xdut.xbuf.xmf.msky130_fd_pr__nfet_01v8_lvt",
    "sink": "xdut.xbuf.xs0.msky130_fd_pr__nfet_01v8",
    "h1": "xdut.xamp.xh1.msky130_fd_pr__pfet_01v8",
    "h2": "xdut.xamp.xh2.msky130_fd_pr__pfet_01v8",
}

SMALL_SIGNAL = ("vds", "vdsat", "id", "gm", "gmbs", "gds",
                "cgg", "cgs", "cgd", "cgb", "cgso", "cgdo", "cgbo", "capbd")
PARAMETERS = {"m1": SMALL_SIGNAL, "m2": SMALL_SIGNAL, "follower": SMALL_SIGNAL,
              "sink": ("vds", "vdsat", "id"), "h1": ("gds",), "h2": ("gds",)}

# the bench's lone unit and its ten sink copies
UNIT_VOLTAGE = 0.5
SINK_COPIES = 10


def read_case(folder, case):
    """Levels at the end of one case's transient, as a dict of floats.

    Keys are the node names, DEVICE.PARAMETER, unit_ohm, idd and sink_current.
    """
    columns = {name: vector for name, vector in NODES.items()}
    columns["idd"] = "i(vdd)"
    columns["unit_current"] = "i(vunit)"
    for device, parameters in PARAMETERS.items():
        for parameter in parameters:
            columns[f"{device}.{parameter}"] = f"@m.{DEVICES[device]}[{parameter}]"

    data = read_wrdata(Path(folder) / f"op_{case}.txt", "time", real=list(columns.values()))
    point = {name: measure.final_mean(data["time"], data[vector]) for name, vector in columns.items()}

    # source currents flow into the positive node, so both read negative
    for name in ("idd", "unit_current"):
        if not point[name] < 0:
            raise measure.MeasurementError(f"op_{case}.txt: {columns[name]} is {point[name]:.4g} A, not negative")
        point[name] = -point[name]
    point["unit_ohm"] = UNIT_VOLTAGE / point.pop("unit_current")
    point["sink_current"] = SINK_COPIES * point["sink.id"]
    return point


def margin(point, device):
    return point[f"{device}.vds"] - point[f"{device}.vdsat"]
