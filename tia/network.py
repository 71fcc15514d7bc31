"""The feedback network of tia_amp, cut out of its netlist for the model's beta(s)."""

import re

from .measure import MeasurementError

# the network's two ends, and the nets where it stops
ENDS = ("s2", "feedback")
STOPS = {"vss", "vdd", "in", "d1", "amp_out", "h1", "h2", "power_down", "range_low", "range_high"}
GATES = ("range_low", "range_high")
PORTS = ("s2", "feedback", "range_low", "range_high", "vss")

RESISTOR = re.compile(r"sky130_fd_pr__res_high_po")
CAPACITOR = re.compile(r"sky130_fd_pr__cap_mim_m3_1")
SWITCH = re.compile(r"sky130_fd_pr__nfet_01v8$")
SWITCH_CELL = "tia_range_switch"


class Device:
    def __init__(self, line, name, nodes, model):
        self.line = line
        self.name = name
        self.nodes = nodes
        self.model = model

    def channel(self):
        """The nets that carry the network's current."""
        if self.model.startswith("c"):
            return self.nodes[:2]
        if RESISTOR.match(self.model):
            return self.nodes[:2]
        if CAPACITOR.match(self.model):
            return self.nodes[:2]
        if SWITCH.match(self.model):
            return [self.nodes[0], self.nodes[2]]
        if self.model == SWITCH_CELL:
            return self.nodes[:3]
        return None


def subcircuit(text, name):
    """Element lines of one .subckt, continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if inside and lines:
                lines[-1] += " " + line[1:].strip()
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            if inside:
                raise MeasurementError(f"subcircuit {name} is defined twice")
            inside, ports = True, words[2:]
            continue
        if inside and words[0].lower() == ".ends":
            return ports, lines
        if inside:
            lines.append(line)
    raise MeasurementError(f"subcircuit {name} not found, or has no .ends")


def parse_device(line):
    words = line.split()
    kind = words[0][0].lower()
    if kind == "c":
        if len(words) < 4:
            raise MeasurementError(f"capacitor line not understood: {line}")
        return Device(line, words[0], [node.lower() for node in words[1:3]], "c")
    if kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise MeasurementError(f"instance line not understood: {line}")
        return Device(line, words[0], [node.lower() for node in plain[:-1]], plain[-1])
    return Device(line, words[0], [], kind)


def network_devices(lines):
    """Devices of the net cluster that holds s2 and feedback.

    The cluster grows from s2 and feedback through resistors, MIM capacitors
    and the range switch channels, and stops at the amplifier's and the
    supply's nets. Wire capacitance between two cluster nets, or from one to
    vss, is kept; coupling to the amplifier's nets belongs to the amplifier.
    The input pin is the same net as feedback once the loop is closed.
    """
    devices = [parse_device(line) for line in lines]
    for device in devices:
        device.nodes = ["feedback" if node == "in" else node for node in device.nodes]

    branches = [device for device in devices if device.model != "c" and device.channel()]
    nets = set(ENDS)
    grown = True
    while grown:
        grown = False
        for device in branches:
            channel = set(device.channel())
            if channel & nets:
                new = channel - nets - STOPS
                if new:
                    nets |= new
                    grown = True

    if STOPS & {"amp_out", "d1"} & nets:
        raise MeasurementError("the feedback network reaches the amplifier's nets")
    inside = nets | {"vss"}
    kept = []
    for device in devices:
        channel = device.channel()
        if channel is None:
            continue
        if not set(channel) <= inside or not set(channel) & nets:
            continue
        if device.model == "c" and len(set(channel)) < 2:
            continue
        kept.append(device)

    models = {device.model for device in kept}
    for wanted, what in ((RESISTOR, "resistor"), (CAPACITOR, "MIM capacitor")):
        if not any(wanted.match(model) for model in models):
            raise MeasurementError(f"the feedback network has no {what}")
    if not any(SWITCH.match(model) or model == SWITCH_CELL for model in models):
        raise MeasurementError("the feedback network has no range switch")
    return kept


def write_network(cells_text, cell="tia_amp"):
    """A .subckt feedback_network with the network devices of the cell."""
    _, lines = subcircuit(cells_text, cell)
    devices = network_devices(lines)
    body = []
    for device in devices:
        words = device.line.split()
        renamed = [words[0]]
        for word in words[1:]:
            renamed.append("feedback" if word.lower() == "in" else word)
        body.append(" ".join(renamed))
    text = [f"* feedback network of {cell}, {len(devices)} devices, cut out by tia.network",
            f".subckt feedback_network {' '.join(PORTS)}"]
    text += body
    text.append(".ends feedback_network")
    return "\n".join(text) + "\n", devices
