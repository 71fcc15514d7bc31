"""Datasheet measurements: supply rejection, overload limit and recovery."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .measure import (
    MeasurementError, _inside, _log_interp, _record, _sweep, _vector, _window_mean, settling_time)

# Highest |Vgs|, |Vgd| and |Vds| of the 1.8 V devices. The installed kit has no
# voltage limits for them (its model files carry SOA parameters for the 20 V
# devices only), so this is the range in which the SkyWater SKY130 PDK
# documentation, Device Details, gives the SPICE models of the 1.8 V NMOS and
# PMOS FETs (standard and low-VT) as valid: VDS and VGS from 0 to 1.95 V.
# The documentation gives no Vgd, and we hold it to the same 1.95 V.
RATING = 1.95

MOS_MODELS = (
    "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
    "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt")

PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"))

GROUND = ("0", "gnd")


class Mos(NamedTuple):
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


class Overload(NamedTuple):
    current: float
    device: str
    pair: str
    runner_up: tuple


class Subcircuit(NamedTuple):
    ports: list
    mos: list
    instances: list


# supply rejection

def _band(freq, magnitude, f_start, f_stop):
    """Magnitudes inside [f_start, f_stop], with both edges interpolated log-log."""
    _inside(f_start, freq[0], freq[-1], "band start", " Hz")
    _inside(f_stop, freq[0], freq[-1], "band stop", " Hz")
    if f_stop <= f_start:
        raise MeasurementError(f"band stop {f_stop:g} Hz is not above its start {f_start:g} Hz")
    if np.any(magnitude == 0):
        raise MeasurementError("the response is exactly zero at some frequency")
    inner = (freq > f_start) & (freq < f_stop)
    points = np.concatenate(([f_start], freq[inner], [f_stop]))
    log_magnitude = np.log(magnitude)
    edges = np.exp([_log_interp(f, freq, log_magnitude) for f in (f_start, f_stop)])
    return points, np.concatenate(([edges[0]], magnitude[inner], [edges[1]]))


def worst_supply_gain(freq, v_out, v_supply, f_start, f_stop):
    """Largest |v_out / v_supply| over the band, and its frequency."""
    freq, v_out = _sweep(freq, v_out, complex)
    _, v_supply = _sweep(freq, v_supply, complex)
    if np.any(v_supply == 0):
        raise MeasurementError("the supply source is zero at some frequency")
    points, gain = _band(freq, np.abs(v_out / v_supply), f_start, f_stop)
    index = int(np.argmax(gain))
    return float(gain[index]), float(points[index])


def worst_psrr(freq, v_out, v_supply, zt, f_start, f_stop):
    """Smallest ratio of transimpedance to supply gain over the band, in ohm.

    PSRR here is |Zt(f)| / |v_out(f) / v_supply(f)| at each frequency, with
    Zt in ohm taken to 1 ohm, so 20 log10 of it is the transimpedance in
    dBohm less the supply gain in dB. Its inverse is the supply ripple
    referred to the input as a photocurrent: at 60 dB, 1 mV on the supply
    moves the output as much as 1 uA of photocurrent.
    """
    freq, v_out = _sweep(freq, v_out, complex)
    _, v_supply = _sweep(freq, v_supply, complex)
    _, zt = _sweep(freq, zt, complex)
    if np.any(v_supply == 0):
        raise MeasurementError("the supply source is zero at some frequency")
    gain = np.abs(v_out / v_supply)
    if np.any(gain == 0):
        raise MeasurementError("the supply gain is exactly zero at some frequency")
    points, ratio = _band(freq, np.abs(zt) / gain, f_start, f_stop)
    index = int(np.argmin(ratio))
    return float(ratio[index]), float(points[index])


# device terminals

def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the file")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuits(paths):
    """Ports, MOS and subcircuit instances of every .subckt in the files."""
    cells = {}
    for path in paths:
        current = None
        for line in _logical_lines(Path(path).read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1]
                cells[current] = Subcircuit([w for w in words[2:] if "=" not in w], [], [])
            elif keyword == ".ends":
                current = None
            elif current and keyword.startswith("x"):
                nodes = [w for w in words[1:] if "=" not in w]
                cells[current].instances.append((words[0], nodes[-1], nodes[:-1]))
    for name, cell in cells.items():
        for instance, model, nodes in list(cell.instances):
            if model in MOS_MODELS:
                if len(nodes) != 4:
                    raise MeasurementError(f"{name}: {instance} has {len(nodes)} terminals, not 4")
                cell.mos.append((instance, model, nodes))
            elif "fet" in model and model.startswith("sky130_fd_pr__"):
                raise MeasurementError(f"{name}: {instance} is a {model}, which has no rating here")
    return cells


def read_bench_instances(path, cells):
    """Instances of the project's cells in a bench include: name, cell and nodes."""
    found = []
    for line in _logical_lines(Path(path).read_text()):
        words = line.split()
        if words[0].lower().startswith("x") and words[-1] in cells:
            found.append((words[0], words[-1], words[1:-1]))
    if not found:
        raise MeasurementError(f"{Path(path).name}: no instance of a project cell")
    return found


def flatten(cells, instances, prefix=""):
    """Every MOS under the instances, its terminals named as the bench probes them."""
    devices = []
    for instance, cell_name, nodes in instances:
        cell = cells[cell_name]
        if len(nodes) != len(cell.ports):
            raise MeasurementError(
                f"{instance}: {len(nodes)} nodes for the {len(cell.ports)} ports of {cell_name}")
        path = f"{prefix}{instance}"
        ports = dict(zip(cell.ports, nodes))

        def bench_net(net):
            if net in ports:
                return ports[net]
            return "0" if net.lower() in GROUND else f"{path}.{net}"

        for name, model, terminals in cell.mos:
            devices.append(Mos(f"{path}.{name}", model, *(bench_net(net) for net in terminals)))
        inner = [(name, child, [bench_net(net) for net in child_nodes])
                 for name, child, child_nodes in cell.instances if child in cells]
        devices.extend(flatten(cells, inner, f"{path}."))
    return devices


def node_column(node):
    return None if node.lower() in GROUND else f"v({node})"


def terminal_columns(devices):
    columns = []
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.body):
            column = node_column(node)
            if column and column not in columns:
                columns.append(column)
    return columns


# overload

def _node_voltage(voltages, node, length):
    column = node_column(node)
    if column is None:
        return np.zeros(length)
    if column not in voltages:
        raise MeasurementError(f"no column {column}")
    return _vector(voltages[column], column)


def overload_limit(current, voltages, devices, rating=RATING):
    """Largest photocurrent at which every |Vgs|, |Vgd| and |Vds| is within the rating.

    Each pair's first crossing of the rating is interpolated linearly between
    sweep points; the lowest crossing over every device and pair is the limit.
    """
    current = _vector(current, "photocurrent")
    if len(current) < 2:
        raise MeasurementError("a sweep needs at least two points")
    if np.any(np.diff(current) <= 0):
        raise MeasurementError("the photocurrent does not strictly increase")
    if not devices:
        raise MeasurementError("no devices to check")

    crossings = []
    for device in devices:
        for pair, first, second in PAIRS:
            a = _node_voltage(voltages, getattr(device, first), len(current))
            b = _node_voltage(voltages, getattr(device, second), len(current))
            if len(a) != len(current) or len(b) != len(current):
                raise MeasurementError(f"{device.name}: terminal record differs in length from the sweep")
            stress = np.abs(a - b)
            over = np.nonzero(stress > rating)[0]
            if len(over) == 0:
                continue
            index = over[0]
            if index == 0:
                raise MeasurementError(
                    f"{device.name} |V{pair}| is {stress[0]:.4g} V at the first point "
                    f"({current[0]:g} A), over the {rating:g} V rating")
            fraction = (rating - stress[index - 1]) / (stress[index] - stress[index - 1])
            crossing = current[index - 1] + fraction * (current[index] - current[index - 1])
            crossings.append((float(crossing), device.name, pair))

    if not crossings:
        raise MeasurementError(
            f"no terminal pair reaches the {rating:g} V rating up to {current[-1]:g} A; "
            f"the sweep must reach further")
    crossings.sort()
    limit = crossings[0]
    runner_up = crossings[1] if len(crossings) > 1 else ()
    return Overload(limit[0], limit[1], limit[2], runner_up)


# recovery

def recovery_time(t, v, pulse_start, fall, band):
    """Time from the pulse's falling edge until v stays within band of its level before the pulse.

    The level is the mean over the second half of the record before the
    pulse, which must itself lie within the band.
    """
    t, v = _record(t, v)
    _inside(pulse_start, t[0], t[-1], "pulse start", " s")
    _inside(fall, t[0], t[-1], "falling edge", " s")
    if fall <= pulse_start:
        raise MeasurementError(f"falling edge {fall:g} s is not after the pulse start {pulse_start:g} s")
    window_start = t[0] + 0.5 * (pulse_start - t[0])
    level = _window_mean(t, v, window_start, pulse_start)
    before = (t >= window_start) & (t < pulse_start)
    drift = np.max(np.abs(v[before] - level)) if np.any(before) else 0.0
    if drift > band:
        raise MeasurementError(
            f"the output moves {drift:.3g} V before the pulse, more than the {band:g} V band")
    return settling_time(t, v, level, band, fall) - fall, level
